* BEARD comparator input noise at the trip point

* supply
VSUPPLY supply 0 {vdd}
VGROUND vss 0 0
VMID mid 0 {vdd/2}

* comparator at 50k
* INN sits on an ideal source, because during both ramps it is the held C_h, whose sampled
* noise is common to both crossings. INP is INN plus VOFFSET, which the control block moves
* until OUT sits at mid-supply. VSIG carries the input of the .noise run, and VRAMP meters I/5
* at the trip level.
RSUPPLY50K supply vdda50k 50
X50K vdda50k vss sense50k iramp50k vbp50k vbpc50k betamult
RSENSE50K sense50k vss 50k
CSENSE50K sense50k vss 20p
VRAMP50K iramp50k inp50k 0
XCMP50K vdda50k vss inp50k inn50k out50k vbp50k vbpc50k comparator
VINN50K inn50k vss 0.4
VOFFSET50K shift50k inn50k 0
VSIG50K inp50k shift50k dc 0 ac 1

* comparator at 1M
RSUPPLY1M supply vdda1m 50
X1M vdda1m vss sense1m iramp1m vbp1m vbpc1m betamult
RSENSE1M sense1m vss 1meg
CSENSE1M sense1m vss 20p
VRAMP1M iramp1m inp1m 0
XCMP1M vdda1m vss inp1m inn1m out1m vbp1m vbpc1m comparator
VINN1M inn1m vss 0.4
VOFFSET1M shift1m inn1m 0
VSIG1M inp1m shift1m dc 0 ac 1

* ramp capacitor, nine units and the RAMP wire load
VCR cr vss dc 0 ac 0
XCR1 cr vss cap_cmim w=19.3u l=19.3u
XCR2 cr vss cap_cmim w=19.3u l=19.3u
XCR3 cr vss cap_cmim w=19.3u l=19.3u
XCR4 cr vss cap_cmim w=19.3u l=19.3u
XCR5 cr vss cap_cmim w=19.3u l=19.3u
XCR6 cr vss cap_cmim w=19.3u l=19.3u
XCR7 cr vss cap_cmim w=19.3u l=19.3u
XCR8 cr vss cap_cmim w=19.3u l=19.3u
XCR9 cr vss cap_cmim w=19.3u l=19.3u
CWRAMP cr vss 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* KLU gives wrong .noise results, so this deck uses Sparse
option sparse

* set each threshold to 10 V(SENSE)
op
let threshold50k = 10*v(sense50k)
let threshold1m = 10*v(sense1m)
alter vinn50k dc = $&threshold50k
alter vinn1m dc = $&threshold1m

* bisect for the trip point
* A DC servo around the comparator stopped Newton at slow_cold, so the offset is found by
* bisection over +-30 mV, each step a plain operating point. The bounds live in control
* variables, because vectors stay behind in the plot of the operating point that made them.
set low50k = -0.03
set high50k = 0.03
set low1m = -0.03
set high1m = 0.03
repeat 30
  let offset50k = ($low50k + $high50k)/2
  let offset1m = ($low1m + $high1m)/2
  alter voffset50k dc = $&offset50k
  alter voffset1m dc = $&offset1m
  op
  let offset50k = ($low50k + $high50k)/2
  let offset1m = ($low1m + $high1m)/2
  if v(out50k) > v(mid)
    set high50k = $&offset50k
  else
    set low50k = $&offset50k
  end
  if v(out1m) > v(mid)
    set high1m = $&offset1m
  else
    set low1m = $&offset1m
  end
end

* solve the trip point
let offset50k = ($low50k + $high50k)/2
let offset1m = ($low1m + $high1m)/2
alter voffset50k dc = $&offset50k
alter voffset1m dc = $&offset1m
op
let threshold_50k_mv = 1000*v(inn50k)
let threshold_1m_mv = 1000*v(inn1m)
let trip_offset_50k_mv = 1000*(v(inp50k) - v(inn50k))
let trip_offset_1m_mv = 1000*(v(inp1m) - v(inn1m))
let output_50k_v = v(out50k)
let output_1m_v = v(out1m)
let ramp_current_50k_na = 1e9*i(vramp50k)
let ramp_current_1m_na = 1e9*i(vramp1m)
print threshold_50k_mv threshold_1m_mv trip_offset_50k_mv trip_offset_1m_mv
print output_50k_v output_1m_v ramp_current_50k_na ramp_current_1m_na

* sweep the noise at 50k
* The post integrates the output noise over the sweep and divides it by the gain at 1 Hz. That
* is the input noise within the comparator's own noise bandwidth, which is what moves a crossing
* while the comparator follows the ramp. Flicker slower than the spacing of the two crossings is
* common to both and cancels in t1 - t2, so the sweep from 1 Hz errs high.
* The last argument keeps each device's share of the output noise. The input pair's thermal and
* flicker shares are printed, because a silent device would pass unseen.
noise v(out50k) vsig50k dec 20 1 1g 1
let pair_thermal_50k_pct = 100*(onoise_total_n.xcmp50k.xm1.nsg13_lv_pmos_idid^2 + onoise_total_n.xcmp50k.xm2.nsg13_lv_pmos_idid^2)/onoise_total^2
let pair_flicker_50k_pct = 100*(onoise_total_n.xcmp50k.xm1.nsg13_lv_pmos_flicker^2 + onoise_total_n.xcmp50k.xm2.nsg13_lv_pmos_flicker^2)/onoise_total^2
print pair_thermal_50k_pct pair_flicker_50k_pct
setplot previous
wrdata noise_50k.txt onoise_spectrum inoise_spectrum

* sweep the noise at 1M
noise v(out1m) vsig1m dec 20 1 1g 1
let pair_thermal_1m_pct = 100*(onoise_total_n.xcmp1m.xm1.nsg13_lv_pmos_idid^2 + onoise_total_n.xcmp1m.xm2.nsg13_lv_pmos_idid^2)/onoise_total^2
let pair_flicker_1m_pct = 100*(onoise_total_n.xcmp1m.xm1.nsg13_lv_pmos_flicker^2 + onoise_total_n.xcmp1m.xm2.nsg13_lv_pmos_flicker^2)/onoise_total^2
print pair_thermal_1m_pct pair_flicker_1m_pct
setplot previous
wrdata noise_1m.txt onoise_spectrum inoise_spectrum

* measure C_r
alter vcr acmag = 1
ac lin 1 1k 1k
let ramp_cap_pf = 1e12*abs(i(vcr))/(2*pi*1k)
print ramp_cap_pf
rusage time
.endc
.end
