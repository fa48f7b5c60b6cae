* BEARD converter testbench body

* converter
* ngspice draws mismatch in netlist order. Xafe stays the first instance, as in the threshold and trim
* solves, so that a mismatch sample is the same circuit in all of them. The kit buffers draw after it.
Xafe vdda 0 sense ramp_en resetsw share sharereset hold precharge drive clear t0 t1 t2 t3 t4 t5 comp_raw short_raw beard_afe

* supplies through their source resistance
Vsupply supply 0 {vdd}
Rsupply supply vdda 10
Vdigital digital 0 {vdd}
Rdigital digital vddd 10
Cdecouple vddd 0 20p

* sensor with pad and cable
Rsense sense 0 {rsense}
Csense sense 0 20p

* 4 MHz clock into the controller
* The clock reaches no analog node, so it is a digital source. Through a kit buffer its edges cost the
* solver about 50 time points a period and took most of the CPU time of a conversion. The bridge copy
* gives the solver a time point on every edge, so the controller's outputs leave on time and d_cosim
* never has to truncate a step that may then fail behind the controller's own time.
aclock [clock_d] clock_source
.model clock_source d_source input_file="clock.txt"
aclock_copy [clock_d] [clock] bridge_out
Rclock clock 0 1meg

* reset through a kit buffer
Vreset reset_source 0 pwl(0 0 1u 0 1.002u {vdd})
Rreset reset_source reset_in 200
Xresetbuf reset_n reset_in vddd 0 sg13g2_buf_1
Rstart start 0 1k

* comparator and short detector into the controller
Xcompbuf comp comp_raw vddd 0 sg13g2_buf_1
Xshortbuf short short_raw vddd 0 sg13g2_buf_1
acontrol_in [reset_n start comp short] [reset_d start_d comp_d short_d] bridge_in
.model bridge_in adc_bridge in_low={half_vdd} in_high={half_vdd}

* controller in Icarus
acontrol [clock_d reset_d start_d comp_d short_d]
+ [ramp_d resetsw_d share_d sharereset_d hold_d precharge_d drive_d clear_d
+ code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ done_d ovr_d undr_d err_d] controller
.model controller d_cosim simulation="ivlng" sim_args=["{controller}"]

* switch controls through kit buffers
acontrol_out [ramp_d resetsw_d share_d sharereset_d hold_d precharge_d drive_d clear_d]
+ [ramp_x resetsw_x share_x sharereset_x hold_x precharge_x drive_x clear_x] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
Xramp_buf ramp_en ramp_x vddd 0 sg13g2_buf_2
Xreset_buf resetsw resetsw_x vddd 0 sg13g2_buf_2
Xshare_buf share share_x vddd 0 sg13g2_buf_2
Xsharereset_buf sharereset sharereset_x vddd 0 sg13g2_buf_2
Xhold_buf hold hold_x vddd 0 sg13g2_buf_2
Xprecharge_buf precharge precharge_x vddd 0 sg13g2_buf_2
Xdrive_buf drive drive_x vddd 0 sg13g2_buf_2
Xclear_buf clear_out clear_x vddd 0 sg13g2_buf_2
{clear}

* DONE rises slowly so that the run stops only after CODE has settled
adone [done_d] [done] bridge_done
.model bridge_done dac_bridge out_low=0 out_high={vdd} t_rise=20n t_fall=0.5n

* trim pins
Rtrim0 trim0 t0 1k
Rtrim1 trim1 t1 1k
Rtrim2 trim2 t2 1k
Rtrim3 trim3 t3 1k
Rtrim4 trim4 t4 1k
Rtrim5 trim5 t5 1k
Vtrim0 trim0 0 {vdd*trim_bit0}
Vtrim1 trim1 0 {vdd*trim_bit1}
Vtrim2 trim2 0 {vdd*trim_bit2}
Vtrim3 trim3 0 {vdd*trim_bit3}
Vtrim4 trim4 0 {vdd*trim_bit4}
Vtrim5 trim5 0 {vdd*trim_bit5}

* start from the state a previous conversion leaves
* C_h and the divider string hold the threshold solve of the front end in TRACK, because the tap lags
* VREF by milliseconds and the shortened WAKE cannot settle them from power-up. Holding the string
* through the operating point also keeps Newton off its picoamp nodes, which it cannot solve at
* reltol 1e-4 at slow_cold.
{initial}

.control
* solve and run at low gmin
* ngspice puts its gmin across each junction of the divider's well diodes. At the default 1e-12 S
* they would draw picoamperes from a string that carries about 44 pA at 0 C.
option gmin=1e-16

save v(ramp_en) v(comp_raw) v(hold) v(done) i(Vsupply) v(vdda) v(sense) v(xafe.ramp) v(xafe.vth) v(xafe.vref)
stop when v(done) > {half_vdd}
tran 200n {tstop} 0 50n
wrdata record.txt v(ramp_en) v(comp_raw) v(hold) v(done) i(Vsupply) v(vdda)
+ v(xafe.ramp) v(xafe.vth) v(xafe.vref) v(sense)

* CODE and the flags straight from the controller
eprvcd code11_d code10_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d
+ done_d err_d ovr_d undr_d > result.vcd
rusage time
.endc
