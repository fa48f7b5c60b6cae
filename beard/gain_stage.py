"""Gain-stage solves shared by the conversion, drift, offset and model benches."""
import math
import pathlib
import re
import subprocess

from beard import spice

CODES = 64
SENSOR_OHMS = 50e3
HOLD_CAPACITOR_UM = 54.6  # one plate of the area of the eight C_h units

# Output, tap and input of the gain stage in its own deck and inside the converter
GAIN_NODES = {"out": "OUT", "tap": "TAP", "sense": "SENSE"}
AFE_NODES = {"out": "xafe.vref", "tap": "xafe.tap", "sense": "sense"}


class SolveError(RuntimeError):
    pass


class OperatingPointError(SolveError):
    pass


def code_bits(code, vdd):
    """Pin voltages T0..T5 for a code."""
    if not 0 <= code < CODES:
        raise SolveError(f"code {code} is out of range")
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(6)]


def parse_figures(text, names):
    """Values printed as 'name = number' for each of names."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise SolveError(f"{name} is missing from the ngspice output")
        try:
            value = float(found[-1])
        except ValueError as error:
            raise SolveError(f"{name} is not a number: {found[-1]}") from error
        if math.isnan(value):
            raise SolveError(f"{name} is not a number")
        values[name] = value
    return values


def stage_deck(header, netlist, vdd, code, control, sensor_ohms=SENSOR_OHMS):
    """Gain stage on a betamult with its sensor, loaded by the divider and the closed hold switch."""
    pins = "\n".join(
        f"VT{bit} T{bit}_drive 0 {level}\nRT{bit} T{bit}_drive T{bit} 1k"
        for bit, level in enumerate(code_bits(code, vdd)))
    return f"""* gain stage offset
.include {header}
.include {netlist}
.include {spice.ROOT / "spice/divider_wells.sp"}

* supply and bias
Vsupply supply 0 {vdd}
Rsupply supply VDDA 50
Xbias VDDA 0 SENSE IRAMP VBP VBPC betamult
Rsensor SENSE 0 {sensor_ohms}
Csensor SENSE 0 20p
Vramp IRAMP 0 0.3

* gain stage
Xota VDDA 0 SENSE TAP OUT FOLDP FOLDN VBP VBPC gain_ota
Xdivider OUT TAP 0 0 D2 D3 D4 D5 D6 D7 D8 D9 gain_divider
Xtrim VDDA 0 T0 T1 T2 T3 T4 T5 FOLDP FOLDN VBP VBPC trim_dac
Xwells TAP D2 D3 D4 D5 D6 D7 D8 D9 0 divider_wells

* hold switch closed onto C_h
* The bootswitch's boost nodes float at DC and stopped the operating point from converging at 0 C,
* so its switch device alone, gate at the supply, loads OUT here.
Xhold OUT VDDA VTH 0 sg13_hv_nmos w=1u l=0.45u
XCh VTH 0 cap_cmim w={HOLD_CAPACITOR_UM}u l={HOLD_CAPACITOR_UM}u

* trim pins
{pins}

* start near the 50k operating point
* The divider carries tens of picoamperes at 0 C. The default abstol stopped the operating point from
* converging there, and the default gmin across the well diodes' junctions would load the string. A
* failed operating point falls back to a transient one that leaves the divider unsettled.
.option gmin=1e-16 abstol=1e-14 itl1=500
.nodeset v(VBP)=0.68 v(VBPC)=0.36 v(SENSE)=0.036 v(OUT)=0.38 v(TAP)=0.038 v(VTH)=0.38
.nodeset v(FOLDP)=0.16 v(FOLDN)=0.16 v(xota.mirror)=0.59 v(xota.tail)=0.63

.control
set num_threads=1
{control}
.endc
.end
"""


def track_deck(header, netlist, vdd, code, control, sensor_ohms=SENSOR_OHMS):
    """The whole front end held in TRACK, drawing the same mismatch as the conversion deck."""
    levels = {"hold": vdd, "resetsw": vdd, "sharereset": vdd, "ramp_en": 0.0, "share": 0.0, "precharge": 0.0,
              "drive": 0.0, "clear": 0.0}
    controls = "\n".join(f"V{name} {name} 0 {level}" for name, level in levels.items())
    pins = "\n".join(f"Vtrim{bit} trim{bit} 0 {level}\nRtrim{bit} trim{bit} t{bit} 1k"
                      for bit, level in enumerate(code_bits(code, vdd)))
    boosts = "\n".join(f"Vboost_{switch} boost_{switch} xafe.{node} {0.93 * vdd:.4f}\n"
                        f"Rboost_{switch} boost_{switch} xafe.{switch}.gate 1e12"
                        for switch, node in (("xhold", "vref"), ("xreset", "ramp"), ("xcsreset", "cs")))
    return f"""* front end in TRACK
.include {header}
.include {netlist}
.include {spice.ROOT / "spice/beard_afe.sp"}

* front end
* ngspice draws mismatch in netlist order, so Xafe must stay the first instance here and in the
* conversion deck. Anything placed ahead of it gives the sample another circuit.
Xafe vdda 0 sense ramp_en resetsw share sharereset hold precharge drive clear t0 t1 t2 t3 t4 t5 comp_raw short beard_afe

* supply and sensor as in the conversion deck
Vsupply supply 0 {vdd}
Rsupply supply vdda 10
Rsense sense 0 {sensor_ohms}
Csense sense 0 20p

* switches in TRACK: hold, ramp reset and C_s reset closed
{controls}

* trim pins
{pins}

* boost nodes of the closed switches
* A closed bootswitch leaves its gate and boost capacitor with no DC path. Each gate is tied through
* 1 Tohm to 0.93 VDDA above its switched node, where the recharge leaves it.
{boosts}

* start near the 50k operating point
.option gmin=1e-16 abstol=1e-14 itl1=500
.nodeset v(xafe.vbp)=0.68 v(xafe.vbpc)=0.36 v(sense)=0.036 v(xafe.vref)=0.38 v(xafe.tap)=0.038 v(xafe.vth)=0.38
.nodeset v(xafe.foldp)=0.16 v(xafe.foldn)=0.16 v(xafe.xota.mirror)=0.59 v(xafe.xota.tail)=0.63

.control
set num_threads=1
{control}
.endc
.end
"""


def spiceinit(directory):
    spice.write_spiceinit(pathlib.Path(directory))


def run_deck(directory, name, text, names):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SolveError(f"ngspice failed on {deck.name}: {result.stderr.strip()[-300:]}")
    if re.search(r"^\s*(error|fatal)", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise SolveError(f"ngspice reported an error on {deck.name}, see {name}.log")
    if "Transient op started" in result.stdout + result.stderr:
        raise OperatingPointError(f"operating point did not converge on {deck.name}, see {name}.log")
    return parse_figures(result.stdout, names)


# Gain-stage nodes of a threshold solve and their names in the converter
START_NODES = {"v(out)": "xafe.vref", "v(tap)": "xafe.tap", "v(xafe.vref)": "xafe.vref", "v(xafe.tap)": "xafe.tap"}
START_NODES.update({f"v(d{step})": f"xafe.div{step}" for step in range(2, 10)})
START_NODES.update({f"v(xafe.div{step})": f"xafe.div{step}" for step in range(2, 10)})
START_PREFIXES = {"v(xdivider.": "xafe.xdiv.", "v(xafe.xdiv.": "xafe.xdiv."}

# Newton tolerances of the cold retry
COLD_OPTIONS = "reltol=1e-3 vntol=1e-6 abstol=1e-13 itl1=1000"


def threshold_control(temperature, relaxed=False, raw=None, nodes=GAIN_NODES, direct=False):
    """Control lines that print the gain stage's VREF as threshold, and write every node to raw."""
    out, tap = f"v({nodes['out']})", f"v({nodes['tap']})"
    if relaxed:
        # At slow_cold the divider carries about 0.2 pA and Newton never meets reltol 1e-4 there,
        # so the retry solves the corner temperature directly with looser tolerances.
        control = [f"option {COLD_OPTIONS}", f"option temp={temperature:g}", "op",
                   f"let threshold = {out}", f"let tap_ratio = {out} / {tap}"]
    elif round(temperature) == 27:
        control = ["op", f"let threshold = {out}", f"let tap_ratio = {out} / {tap}"]
    elif direct:
        # A temperature sweep of the whole front end takes minutes, so that deck solves directly.
        control = [f"option temp={temperature:g}", "op", f"let threshold = {out}", f"let tap_ratio = {out} / {tap}"]
    else:
        control = [f"dc temp 27 {temperature:g} {-1 if temperature < 27 else 1}",
                   f"let sweep = {out}", "let threshold = sweep[length(sweep) - 1]",
                   f"let ratios = {out} / {tap}", "let tap_ratio = ratios[length(ratios) - 1]"]
    control += ['echo "threshold = $&threshold"', 'echo "tap_ratio = $&tap_ratio"']
    if raw:
        control += ["set filetype=ascii", f"write {raw}"]
    return "\n".join(control)


def solve_threshold(folder, resistance, trim_code, vdd, temperature, front_end=False):
    """The gain stage at this sensor, code and temperature: its figures and its node voltages.

    With front_end the solve runs on the whole front end in TRACK, which draws the same mismatch as
    the conversion deck.
    """
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)

    def solve(name, relaxed):
        nodes = AFE_NODES if front_end else GAIN_NODES
        control = threshold_control(temperature, relaxed, raw=f"{name}.raw", nodes=nodes, direct=front_end)
        bench = track_deck if front_end else stage_deck
        text = bench(spice.environment("SIGNOFF_HEADER"), spice.environment("SIGNOFF_NETLIST"), vdd,
                     trim_code, control, sensor_ohms=resistance)
        return run_deck(folder, name, text, ["threshold", "tap_ratio"]), folder / f"{name}.raw"

    # try the sweep or the direct solve, then the looser direct solve
    try:
        figures, raw = solve("threshold", False)
    except OperatingPointError as error:
        print(f"{folder.name}: {error}; retrying with {COLD_OPTIONS}", flush=True)
        figures, raw = solve("threshold_relaxed", True)
    print(f"{folder.name}: VREF/TAP {figures['tap_ratio']:.5f}", flush=True)
    return figures, raw


def settled_threshold(folder, resistance, trim_code, vdd, temperature):
    """VREF of the gain stage at this sensor, code and temperature, from an operating point."""
    figures, _ = solve_threshold(folder, resistance, trim_code, vdd, temperature)
    return figures["threshold"]


def start_voltages(threshold, nodes):
    """Converter nodes held through its operating point: C_h, the ramp, C_s and the divider string."""
    start = {"xafe.vth": threshold, "xafe.ramp": 0.0, "xafe.cs": 0.0}
    for name, value in nodes.items():
        if "#" in name:
            continue
        if name in START_NODES:
            start[START_NODES[name]] = value
        for prefix, target in START_PREFIXES.items():
            if name.startswith(prefix) and name.endswith(")"):
                start[target + name[len(prefix):-1]] = value
    if "xafe.vref" not in start or "xafe.tap" not in start or len(start) < 8:
        raise spice.SimulationError("the threshold solve gave no divider string voltages")
    return start


def settled_start(folder, resistance, trim_code, vdd, temperature, front_end=False):
    """Settled gain stage at this sensor, code and temperature, as node voltages for the converter."""
    figures, raw = solve_threshold(folder, resistance, trim_code, vdd, temperature, front_end)
    start = start_voltages(figures["threshold"], spice.read_raw(raw))
    print(f"{folder.name}: C_h starts at the settled VREF of {figures['threshold']:.5f} V, "
          f"{len(start) - 3} gain-stage nodes held", flush=True)
    return start
