"""Gain-stage offset and trim search."""
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

from beard import spice

CODES = 64
MID_CODE = 32
WINDOW = 2
STEP_TEMPERATURES = (0, 27, 70)
SENSOR_OHMS = 50e3
HOLD_CAPACITOR_UM = 54.6  # one plate of the area of the eight C_h units

# Output, tap and input of the gain stage in its own deck and inside the converter
GAIN_NODES = {"out": "OUT", "tap": "TAP", "sense": "SENSE"}
AFE_NODES = {"out": "xafe.vref", "tap": "xafe.tap", "sense": "sense"}


class TrimError(RuntimeError):
    pass


class OperatingPointError(TrimError):
    pass


def find_trim(measure, codes=CODES, window=WINDOW):
    """Code whose offset is nearest zero, for an offset that rises with the code.

    Bisection finds the first code at or above zero, then the codes within
    window of it are compared, so a small step backwards at a major carry
    still gives the best code. A tie goes to the lower code.
    """
    offsets = {}

    def offset(code):
        if code not in offsets:
            value = measure(code)
            if value is None or not isinstance(value, (int, float)) or math.isnan(value):
                raise TrimError(f"no offset for code {code}")
            offsets[code] = float(value)
        return offsets[code]

    # bisect for the first code at or above zero
    low, high = 0, codes - 1
    while low < high:
        middle = (low + high) // 2
        if offset(middle) < 0.0:
            low = middle + 1
        else:
            high = middle

    # compare the neighbours
    best_code = None
    for code in range(max(0, low - window), min(codes, low + window + 1)):
        if best_code is None or abs(offset(code)) < abs(offset(best_code)):
            best_code = code
    return best_code, offsets[best_code], dict(offsets)


def code_bits(code, vdd):
    """Pin voltages T0..T5 for a code."""
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is out of range")
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(6)]


def parse_figures(text, names):
    """Values printed as 'name = number' for each of names."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise TrimError(f"{name} is missing from the ngspice output")
        try:
            value = float(found[-1])
        except ValueError as error:
            raise TrimError(f"{name} is not a number: {found[-1]}") from error
        if math.isnan(value):
            raise TrimError(f"{name} is not a number")
        values[name] = value
    return values


def bench(header, netlist, vdd, code, control, sensor_ohms=SENSOR_OHMS):
    """Gain stage on a betamult with its sensor, loaded by the divider and the closed hold switch."""
    pins = "\n".join(
        f"VT{bit} T{bit}_drive 0 {level}\nRT{bit} T{bit}_drive T{bit} 1k"
        for bit, level in enumerate(code_bits(code, vdd)))
    return f"""* gain stage offset
.include {header}
.include {netlist}

* supply and bias
Vsupply supply 0 {vdd}
Rsupply supply VDDA 50
Xbias VDDA 0 SENSE IRAMP VBP VBPC betamult
Rsensor SENSE 0 {sensor_ohms}
Csensor SENSE 0 20p
Vramp IRAMP 0 0.3

* gain stage
Xota VDDA 0 SENSE TAP OUT FOLDP FOLDN VBP VBPC gain_ota
Xdivider OUT TAP 0 0 gain_divider
Xtrim VDDA 0 T0 T1 T2 T3 T4 T5 FOLDP FOLDN VBP VBPC trim_dac

* hold switch closed onto C_h
* The bootswitch's boost nodes float at DC and stopped the operating point from converging at 0 C,
* so its switch device alone, gate at the supply, loads OUT here.
Xhold OUT VDDA VTH 0 sg13_hv_nmos w=1u l=0.45u
XCh VTH 0 cap_cmim w={HOLD_CAPACITOR_UM}u l={HOLD_CAPACITOR_UM}u

* trim pins
{pins}

* start near the 50k operating point
* The divider carries about 1 pA at 0 C, and the default gmin and abstol stopped the operating point
* from converging there. A failed operating point falls back to a transient one that leaves the divider unsettled.
.option gmin=1e-14 abstol=1e-14 itl1=500
.nodeset v(VBP)=0.68 v(VBPC)=0.36 v(SENSE)=0.036 v(OUT)=0.38 v(TAP)=0.038 v(VTH)=0.38
.nodeset v(FOLDP)=0.16 v(FOLDN)=0.16 v(xota.mirror)=0.59 v(xota.tail)=0.63

.control
set num_threads=1
{control}
.endc
.end
"""


def afe_bench(header, netlist, vdd, code, control, sensor_ohms=SENSOR_OHMS):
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
Xafe vdda 0 sense ramp_en resetsw share sharereset hold precharge drive clear t0 t1 t2 t3 t4 t5 comp_raw beard_afe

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
.option gmin=1e-14 abstol=1e-14 itl1=500
.nodeset v(xafe.vbp)=0.68 v(xafe.vbpc)=0.36 v(sense)=0.036 v(xafe.vref)=0.38 v(xafe.tap)=0.038 v(xafe.vth)=0.38
.nodeset v(xafe.foldp)=0.16 v(xafe.foldn)=0.16 v(xafe.xota.mirror)=0.59 v(xafe.xota.tail)=0.63

.control
set num_threads=1
{control}
.endc
.end
"""


def offset_control(temperature, nodes=GAIN_NODES):
    out, tap, sense = (f"v({nodes[name]})" for name in ("out", "tap", "sense"))
    # Reach a corner temperature by a sweep from 27 C, because a cold operating point alone failed to converge.
    if round(temperature) == 27:
        lines = ["op", f"let offset_mv = 1000 * ({tap} - {sense})", f"let gain = {out} / {sense}",
                 f"let sense_mv = 1000 * {sense}"]
    else:
        lines = [f"dc temp 27 {temperature:g} {-1 if temperature < 27 else 1}",
                 f"let last = length({tap}) - 1",
                 f"let sweep = 1000 * ({tap} - {sense})",
                 "let offset_mv = sweep[last]",
                 f"let ratio = {out} / {sense}",
                 "let gain = ratio[last]",
                 f"let sense = 1000 * {sense}",
                 "let sense_mv = sense[last]"]
    lines += ['echo "offset_mv = $&offset_mv"', 'echo "gain = $&gain"', 'echo "sense_mv = $&sense_mv"']
    return "\n".join(lines)


def step_control(vdd):
    # Sweep the temperature from 27 C to each end, so every point starts from its neighbour.
    lines = []
    for code in (0, CODES - 1):
        for bit, level in enumerate(code_bits(code, vdd)):
            lines.append(f"alter VT{bit} dc={level}")
        for temperature in STEP_TEMPERATURES:
            if temperature == 27:
                lines.append("op")
                lines.append(f"let offset_{temperature}_{code} = 1000 * (v(TAP) - v(SENSE))")
            else:
                lines.append(f"dc temp 27 {temperature} {-3 if temperature < 27 else 3}")
                lines.append("let sweep = 1000 * (v(TAP) - v(SENSE))")
                lines.append(f"let offset_{temperature}_{code} = sweep[length(sweep) - 1]")
            lines.append(f'echo "offset_{temperature}c_code{code}_mv = $&offset_{temperature}_{code}"')
    return "\n".join(lines)


def spiceinit(directory):
    spice.write_spiceinit(pathlib.Path(directory))


def run_deck(directory, name, text, names):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TrimError(f"ngspice failed on {deck.name}: {result.stderr.strip()[-300:]}")
    if re.search(r"^\s*(error|fatal)", result.stdout + result.stderr, re.IGNORECASE | re.MULTILINE):
        raise TrimError(f"ngspice reported an error on {deck.name}, see {name}.log")
    if "Transient op started" in result.stdout + result.stderr:
        raise OperatingPointError(f"operating point did not converge on {deck.name}, see {name}.log")
    return parse_figures(result.stdout, names)


def main():
    directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    directory.mkdir(parents=True, exist_ok=True)
    spiceinit(directory)

    def measure(code):
        figures = run_deck(directory, f"offset_code{code:02d}", bench(header, netlist, vdd, code, offset_control(temperature)),
                           ["offset_mv", "gain", "sense_mv"])
        print(f"code {code:2d}: offset {figures['offset_mv']:+.4f} mV, gain {figures['gain']:.5f}", flush=True)
        return figures["offset_mv"]

    # measure mid-code, then search
    print(f"offset bench, sample seed {os.environ.get('SIGNOFF_SEED', 'none')}, corner {os.environ.get('SIGNOFF_CORNER', 'none')}",
          flush=True)
    untrimmed = measure(MID_CODE)
    code, trimmed, offsets = find_trim(lambda c: untrimmed if c == MID_CODE else measure(c))
    print(f"search took {len(offsets)} codes", flush=True)

    # step over the range at three temperatures
    names = [f"offset_{t}c_code{c}_mv" for t in STEP_TEMPERATURES for c in (0, CODES - 1)]
    ends = run_deck(directory, "offset_step", bench(header, netlist, vdd, 0, step_control(vdd)), names)
    print(f"offset_untrimmed_mv = {untrimmed:.5g}")
    print(f"offset_trimmed_mv = {abs(trimmed):.5g}")
    print(f"trim_code = {code}")
    for temperature in STEP_TEMPERATURES:
        step = (ends[f"offset_{temperature}c_code{CODES - 1}_mv"] - ends[f"offset_{temperature}c_code0_mv"]) / (CODES - 1)
        print(f"dac_step_{temperature}c_mv = {step:.5g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (TrimError, KeyError, OSError) as error:
        print(f"offset bench failed: {error}", file=sys.stderr)
        sys.exit(1)
