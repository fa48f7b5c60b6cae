"""Front-end model: figures from block runs at the corner, then the controller around the model."""
import concurrent.futures
import math
import pathlib
import re
import resource
import subprocess
import sys

from beard import convert, gain_stage, spice, transfer

TABLE_OHMS = (50e3, 100e3, 200e3, 500e3, 1e6)
TRIM_CODE = 32
CLOCK_PERIOD = 250e-9
AC_HERTZ = 1e3
LEVELS = 64
SWEEP = 24
BLOCK_WORKERS = 2
VOID_INL = 100.0
COLD_OPTIONS = gain_stage.COLD_OPTIONS

# Comparator stimulus: start below the threshold, ramp through it, precharge, share
RAMP_START_BELOW = 0.03
PRECHARGE_ABOVE = 1e-3
SHARE_FRACTION = 0.899


class ModelError(RuntimeError):
    pass


def figures_of(text, names):
    try:
        return gain_stage.parse_figures(text, names)
    except gain_stage.SolveError as error:
        raise ModelError(str(error)) from error


def run(folder, name, text, names):
    """Run one deck and read its figures; a transient operating point or an error fails it."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)", log, re.IGNORECASE | re.MULTILINE):
        raise ModelError(f"ngspice failed on {deck}, see {name}.log")
    if "transient op started" in log.lower() or "timestep too small" in log.lower():
        raise gain_stage.OperatingPointError(f"operating point did not converge on {deck}")
    return figures_of(result.stdout, names)


def front_end_deck(resistance, vdd, threshold, nodes, relaxed, held):
    """The whole front end with RAMP and C_h held by sources, for currents and capacitances."""
    levels = {"ramp_en": vdd, "resetsw": 0.0, "share": 0.0, "sharereset": vdd, "hold": 0.0,
              "precharge": 0.0, "drive": 0.0, "clear": 0.0}
    controls = "\n".join(f"V{name} {name} 0 {level}" for name, level in levels.items())
    pins = "\n".join(f"Vtrim{bit} trim{bit} 0 {level}\nRtrim{bit} trim{bit} t{bit} 1k"
                     for bit, level in enumerate(gain_stage.code_bits(TRIM_CODE, vdd)))
    boosts = "\n".join(f"Vboost_{switch} boost_{switch} xafe.{node} {0.93 * vdd:.4f}\n"
                       f"Rboost_{switch} boost_{switch} xafe.{switch}.gate 1e12"
                       for switch, node in (("xshare", "ramp"), ("xcsreset", "cs"), ("xpre", "bufout")))
    nodesets = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in nodes.items()
                         if node not in ("xafe.ramp", "xafe.vth", "xafe.cs"))
    options = f".option {COLD_OPTIONS}" if relaxed else ""
    # The divider string carries picoamps, and at slow_cold the operating point with the gain loop
    # closed can fail even with the relaxed tolerances. The last retry holds VREF at the gain stage's
    # own solve, which breaks the loop.
    reference = (f"Vref_force ref_force 0 dc {threshold:.6f}\nRref_force ref_force xafe.vref 1\n" if held else "")
    two_pi_f = 2 * math.pi * AC_HERTZ
    return f"""* front end figures at {resistance:.0f} ohm
.include {spice.environment("SIGNOFF_HEADER")}
.include {spice.environment("SIGNOFF_NETLIST")}
.include {spice.ROOT / "spice/beard_afe.sp"}

* front end, first instance as in the conversion deck
Xafe vdda 0 sense ramp_en resetsw share sharereset hold precharge drive clear t0 t1 t2 t3 t4 t5 comp_raw short beard_afe

* supply and sensor
Vsupply supply 0 {vdd}
Rsupply supply vdda 10
Rsense sense 0 {resistance:.6g}
Csense sense 0 20p

* switches as in RAMP1
{controls}

* trim pins
{pins}

* RAMP held at half the threshold and C_h at the threshold
{reference}Vramp_force ramp_force 0 dc {threshold / 2:.6f} ac 1
Rramp_force ramp_force xafe.ramp 1
Vhold_force hold_force 0 dc {threshold:.6f} ac 0
Rhold_force hold_force xafe.vth 1

* boost nodes of the switches closed below
* A closed bootswitch leaves its gate with no DC path, so each gate is tied through 1 Tohm to 0.93 VDDA
* above its switched node, where the recharge leaves it. An open switch holds its gate low.
{boosts}

* start from the gain stage's own solve
.option gmin=1e-16 abstol=1e-14 itl1=500
{options}
.nodeset v(xafe.vbp)=0.68 v(xafe.vbpc)=0.36 v(xafe.foldp)=0.16 v(xafe.foldn)=0.16
{nodesets}

.control
set num_threads=1

* mirror and leakage currents into RAMP
op
let ramp_on = i(vramp_force)
let hold_leak = i(vhold_force)
let sense_v = v(sense)
echo "ramp_on = $&ramp_on"
echo "hold_leak = $&hold_leak"
echo "sense_v = $&sense_v"
alter vramp_en dc=0
op
let ramp_off = i(vramp_force)
echo "ramp_off = $&ramp_off"

* capacitance of RAMP, of RAMP with C_s, and of C_h
ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}
let ramp_c = -imag(i(vramp_force)) / {two_pi_f:.9g}
echo "ramp_c = $&ramp_c"
alter vshare dc={vdd}
alter vsharereset dc=0
ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}
let shared_c = -imag(i(vramp_force)) / {two_pi_f:.9g}
echo "shared_c = $&shared_c"
alter vshare dc=0
alter vsharereset dc={vdd}
alter @vramp_force[acmag]=0
alter @vhold_force[acmag]=1
ac lin 1 {AC_HERTZ:g} {AC_HERTZ:g}
let hold_c = -imag(i(vhold_force)) / {two_pi_f:.9g}
echo "hold_c = $&hold_c"
.endc
.end
"""


FRONT_END_FIGURES = ["ramp_on", "ramp_off", "hold_leak", "sense_v", "ramp_c", "shared_c", "hold_c"]


def bias_lines(resistance, vdd, threshold):
    """A beta multiplier with its sensor, whose bias feeds a block under test."""
    return f"""* bias from the beta multiplier at this sensor
Vsupply supply 0 {vdd}
Rsupply supply vdda 10
Xbias vdda 0 sense iramp vbp vbpc betamult
Rsense sense 0 {resistance:.6g}
Csense sense 0 20p
Vmirror iramp 0 {threshold / 2:.6f}"""


def comparator_deck(resistance, vdd, threshold, slope):
    """Comparator on its own bias at this sensor: trip point, delay on the ramp and recovery from sharing."""
    start = threshold - RAMP_START_BELOW
    rise_at = 1e-6
    top_at = rise_at + (RAMP_START_BELOW + 4 * CLOCK_PERIOD * slope) / slope
    top = start + slope * (top_at - rise_at)
    precharged_at = top_at + 1e-6
    share_at = precharged_at + 64 * CLOCK_PERIOD
    stop = share_at + 10e-6
    high = threshold + PRECHARGE_ABOVE
    low = SHARE_FRACTION * threshold
    stdcells = spice.kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return f"""* comparator figures at {resistance:.0f} ohm
.include {spice.environment("SIGNOFF_HEADER")}
.include {spice.environment("SIGNOFF_NETLIST")}
.include {stdcells}

{bias_lines(resistance, vdd, threshold)}

* comparator loaded by the controller's input buffer
Xcomparator vdda 0 inp inn comp vbp vbpc comparator
Vdigital vddd 0 {vdd}
Xload comp_buffered comp vddd 0 sg13g2_buf_1

* threshold, and a ramp through it, precharge and share
Vinn inn 0 {threshold:.6f}
Vinp inp 0 dc {start:.6f} pwl(0 {start:.6f} {rise_at:.6e} {start:.6f} {top_at:.6e} {top:.6f}
+ {precharged_at:.6e} {high:.6f} {share_at:.6e} {high:.6f} {share_at + 10e-9:.6e} {low:.6f} {stop:.6e} {low:.6f})

.control
set num_threads=1

* trip point
dc vinp {threshold - 5e-3:.6f} {threshold + 5e-3:.6f} 2e-6
meas dc trip when v(comp)={vdd / 2:.4f} rise=1
let comparator_offset = trip - {threshold:.6f}
echo "comparator_offset = $&comparator_offset"
set trip_volts = "$&trip"

* delay on the ramp and recovery after the share step
tran 2n {stop:.6e} 0 20n
meas tran out_rise when v(comp)={vdd / 2:.4f} rise=1
meas tran out_fall when v(comp)={vdd / 2:.4f} fall=1 from={share_at:.6e}
let crossing = {rise_at:.6e} + ($trip_volts - {start:.6f}) / {slope:.9g}
let comparator_delay = out_rise - crossing
let comparator_recovery = out_fall - {share_at + 5e-9:.6e}
echo "comparator_delay = $&comparator_delay"
echo "comparator_recovery = $&comparator_recovery"
.endc
.end
"""


def buffer_deck(resistance, vdd, threshold, relaxed):
    """Buffer in its drive mode on its own bias at this sensor, precharging C_r through the closed switch."""
    units = "\n".join(f"XCR{unit} ramp 0 cap_cmim w=19.3u l=19.3u" for unit in range(1, 10))
    options = f".option {COLD_OPTIONS}" if relaxed else ""
    return f"""* buffer figures at {resistance:.0f} ohm
.include {spice.environment("SIGNOFF_HEADER")}
.include {spice.environment("SIGNOFF_NETLIST")}

{bias_lines(resistance, vdd, threshold)}

* buffer in its drive mode onto C_r
Vthreshold threshold 0 {threshold:.6f}
Xbuffer vdda 0 threshold bufout bufout vdda vbp vbpc buffer
Xprecharge vdda 0 vdda bufout preb bootswitch
Xisolation preb ramp 0 rppd w=0.5u l=23u
{units}

* gate of the closed switch and the plate behind the open Miller switch
* Neither has a DC path, so each is tied through 1 Tohm: the gate to 0.93 VDDA above the buffer's
* output, where the recharge leaves it, and the Miller plate to ground.
Vboost boost bufout {0.93 * vdd:.4f}
Rboost boost xprecharge.gate 1e12
Rmiller xbuffer.miller 0 1e12

.option gmin=1e-14 abstol=1e-14 itl1=500
{options}

.control
set num_threads=1
op
let buffer_v = v(ramp) - {threshold:.6f}
echo "buffer_v = $&buffer_v"
.endc
.end
"""


def block_figures(folder, resistance, vdd, temperature):
    """Figures of the front end at one sensor: gain stage, mirror, leakage, capacitors, buffer, comparator."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)

    # gain stage alone, for a starting point
    solved, raw = gain_stage.solve_threshold(folder, resistance, TRIM_CODE, vdd, temperature)
    nodes = gain_stage.start_voltages(solved["threshold"], spice.read_raw(raw))

    # whole front end: tight, relaxed, then relaxed with VREF held; relaxed first where the gain stage needed it
    attempts = [("front_end", False, False), ("front_end_relaxed", True, False), ("front_end_held", True, True)]
    if raw.name.startswith("threshold_relaxed"):
        attempts = attempts[1:]
    front = None
    for name, relaxed, held in attempts:
        try:
            front = run(folder, name, front_end_deck(resistance, vdd, solved["threshold"], nodes, relaxed, held),
                        FRONT_END_FIGURES)
            solve = name
            break
        except gain_stage.OperatingPointError as error:
            print(f"{folder.name}: {error}", flush=True)
    if front is None:
        raise ModelError(f"{folder.name}: no operating point of the front end converged")

    # comparator on the ramp of this sensor
    mirror = front["ramp_on"] - front["ramp_off"]
    threshold = solved["threshold"]
    slope = mirror / front["ramp_c"]
    if not (mirror > 0.0 and slope > 0.0):
        raise ModelError(f"{folder.name}: no mirror current into RAMP ({mirror:.4g} A)")
    comparator = run(folder, "comparator", comparator_deck(resistance, vdd, threshold, slope),
                     ["comparator_offset", "comparator_delay", "comparator_recovery"])

    # buffer precharging C_r, retried with looser tolerances
    try:
        buffer = run(folder, "buffer", buffer_deck(resistance, vdd, threshold, False), ["buffer_v"])
    except gain_stage.OperatingPointError as error:
        print(f"{folder.name}: {error}", flush=True)
        buffer = run(folder, "buffer_relaxed", buffer_deck(resistance, vdd, threshold, True), ["buffer_v"])

    sensor_current = front["sense_v"] / resistance
    gain = spice.read_raw(raw)
    out, tap, sense = (gain[f"v({gain_stage.GAIN_NODES[name].lower()})"] for name in ("out", "tap", "sense"))
    figures = {
        "sense_volts": front["sense_v"],
        "divider_gain": out / tap,
        "gain_offset_volts": tap - sense,
        "ratio_error": mirror / sensor_current / 0.2 - 1.0,
        "buffer_offset_volts": buffer["buffer_v"],
        "comparator_offset_volts": comparator["comparator_offset"],
        "comparator_delay_s": comparator["comparator_delay"],
        "comparator_recovery_s": comparator["comparator_recovery"],
    }
    corner = {"ramp_farads": front["ramp_c"], "share_farads": front["shared_c"] - front["ramp_c"],
              "hold_farads": front["hold_c"], "ramp_leakage_amps": front["ramp_off"],
              "hold_leakage_amps": front["hold_leak"]}
    for name, value in list(figures.items()) + list(corner.items()):
        if not math.isfinite(value):
            raise ModelError(f"{folder.name}: {name} is {value}")
    # Say when the mirror and leakage figures come from the fallback whose VREF is an ideal source
    held_note = (", front end solved with VREF held by an ideal source at the gain stage's own solve"
                 if solve == "front_end_held" else "")
    print(f"{folder.name}: V(SENSE) {figures['sense_volts'] * 1e3:.3f} mV ({sense * 1e3:.3f} mV in the gain stage's solve), VREF/TAP {figures['divider_gain']:.5f}, "
          f"offset {figures['gain_offset_volts'] * 1e3:+.4f} mV, ratio error {figures['ratio_error'] * 100:+.4f} %, "
          f"buffer {figures['buffer_offset_volts'] * 1e3:+.4f} mV, comparator {figures['comparator_offset_volts'] * 1e3:+.3f} mV "
          f"and {figures['comparator_delay_s'] * 1e9:.1f} ns, recovery {figures['comparator_recovery_s'] * 1e9:.1f} ns, "
          f"RAMP leakage {corner['ramp_leakage_amps'] * 1e12:+.2f} pA, C_h leakage {corner['hold_leakage_amps'] * 1e12:+.2f} pA"
          f"{held_note}", flush=True)
    return figures, corner


def figures_text(tables, corner):
    """Lines 'name ohms value' for the model."""
    lines = []
    for resistance in TABLE_OHMS:
        for name, value in tables[resistance].items():
            lines.append(f"{name} {resistance:.6e} {value:.9e}")
    lines += [f"{name} 0 {value:.9e}" for name, value in corner.items()]
    return "\n".join(lines) + "\n"


def run_model(folder, figures_path, levels=LEVELS, sweep=SWEEP, reversal_steps=None):
    """Build the controller and the model in Icarus and run the transfer sweep."""
    executable = folder / "tb_model.vvp"
    sources = [spice.ROOT / "rtl/beard_ctrl.sv", spice.ROOT / "model/beard_afe.sv", spice.ROOT / "model/tb_model.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(executable)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"iverilog failed: {build.stderr.strip()[-400:]}")
    result = subprocess.run(["vvp", "-n", str(executable), f"+figures={figures_path}", f"+levels={levels}",
                             f"+sweep={sweep}"] + ([f"+reversal_steps={reversal_steps}"] if reversal_steps else []),
                            cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"the model run failed, see {folder / 'model.log'}")
    return result.stdout


def main():
    vdd = float(spice.environment("SIGNOFF_VDD"))
    temperature = float(spice.environment("SIGNOFF_TEMP"))
    folder = pathlib.Path(spice.environment("SIGNOFF_DIR"))
    corner_name = spice.environment("SIGNOFF_CORNER")
    print(f"model bench at {corner_name}: {vdd} V, {temperature:g} C", flush=True)

    # Start the transistors' 50k conversion
    print("starting the 50k conversion on transistors", flush=True)
    conversion = convert.start_conversion(folder / "conversion_50k", 50e3, TRIM_CODE, vdd, temperature)

    # Block runs at each sensor of the table, two sensors at a time beside the conversion
    # A circuit whose blocks cannot be solved leaves no model, so the bench prints a failing figure.
    try:
        with spice.stop_on_failure({"50k": conversion}):
            with concurrent.futures.ThreadPoolExecutor(max_workers=BLOCK_WORKERS) as pool:
                runs = {resistance: pool.submit(block_figures, folder / f"blocks_{resistance / 1e3:.0f}k",
                                                resistance, vdd, temperature) for resistance in TABLE_OHMS}
                results = {resistance: run.result() for resistance, run in runs.items()}
            tables = {resistance: result[0] for resistance, result in results.items()}
            corners = {resistance: result[1] for resistance, result in results.items()}
            log = spice.finish(folder / "conversion_50k", conversion)
    except (ModelError, spice.SimulationError, gain_stage.SolveError) as error:
        print(f"FAIL no model: the block runs or the 50k conversion could not be simulated: {error}", flush=True)
        print(f"inl_pct_fs = {VOID_INL:g}")
        return 0

    # The capacitors from the 50k run, the leakages where they matter most, at 1M
    corner = {"ramp_farads": corners[50e3]["ramp_farads"], "share_farads": corners[50e3]["share_farads"],
              "hold_farads": corners[50e3]["hold_farads"], "ramp_leakage_amps": corners[1e6]["ramp_leakage_amps"],
              "hold_leakage_amps": corners[1e6]["hold_leakage_amps"]}
    print("model figures: " + ", ".join(f"{name} {value:.5g}" for name, value in corner.items()), flush=True)
    figures_path = folder / "model_figures.txt"
    figures_path.write_text(figures_text(tables, corner))

    # Run the controller around the model
    points, levels, counts = transfer.read_model_log(run_model(folder, figures_path))
    for point in points:
        print(f"model {point['ohms'] / 1e3:8.2f}k: width {(point['t1'] - point['t2']) * 1e6:.4f} us, "
              f"CODE {point['code']}, flags {point['flags']}", flush=True)
    print(f"CODE stepped back {counts['reversals']} times in {counts['conversions']} conversions a quarter "
          f"of a code apart; {counts['flagged']} conversions of the model run raised a flag", flush=True)
    # A flagged conversion voids the INL, so the bench prints a failing figure that the row refuses
    try:
        transfer.refuse_flags(points, counts)
    except transfer.TransferError as error:
        print(f"FAIL {error}", flush=True)
        print(f"inl_pct_fs = {VOID_INL:g}")
        return 0
    inl, worst_code, deviations = transfer.inl_pct_fs(levels)
    level_ohms = dict(levels)
    for code, deviation in deviations:
        print(f"transition {code} at {level_ohms[code]:.1f} ohm: {deviation:+.4f} % FS", flush=True)
    print(f"largest INL at code {worst_code}", flush=True)

    # Compare the 50k width with the transistors
    measured = convert.evaluate(folder / "conversion_50k", vdd)
    transistor_width = measured["t1"] - measured["t2"]
    model_point = next((point for point in points if abs(point["ohms"] / 50e3 - 1.0) < 1e-6), None)
    if model_point is None:
        raise ModelError("the model run has no 50k point")
    model_width = model_point["t1"] - model_point["t2"]
    print(f"50k width: transistors {transistor_width * 1e6:.4f} us (CODE {measured['code']}), "
          f"model {model_width * 1e6:.4f} us (CODE {model_point['code']}), "
          f"{spice.cpu_seconds(log):.1f} CPU seconds for the transistors", flush=True)
    print(f"inl_pct_fs = {inl:.5f}")
    print(f"code_reversals = {counts['reversals']}")
    print(f"width_50k_error_pct = {transfer.width_error_pct(model_width, transistor_width):.5f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, transfer.TransferError, spice.SimulationError, gain_stage.SolveError, OSError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
