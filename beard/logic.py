"""Controller bench and reset test in Icarus."""
import os
import pathlib
import re
import subprocess
import sys

from beard.measure import MeasureError, worst

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "beard_ctrl.sv"
MODEL = ROOT / "model" / "beard_afe.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_logic.sv"
RESET_TEST = ROOT / "tests" / "rtl" / "tb_reset.sv"
ILLEGAL_TEST = ROOT / "tests" / "rtl" / "tb_illegal.sv"
FLOP_MAP = ROOT / "flow" / "flops.v"
CELLS = pathlib.Path("ihp-sg13g2/libs.ref/sg13g2_stdcell")
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = (CELLS / "verilog" / "sg13g2_stdcell.v", CELLS / "verilog" / "sg13g2_udp.v")

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
CHECK = re.compile(r"^(ok|FAIL) +(\S.*)$")
CELL = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
PIN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
NET = re.compile(r"^(?:[A-Za-z_][\w$]*(?:\[\d+\])?|\\\S+)$")
STATE_BIT = re.compile(r"^state\[(\d+)\]$")
OUTPUT = re.compile(r"^\s*output\s+(?:\[\d+:\d+\]\s*)?([A-Za-z_][\w$]*|\\\S+)\s*;", re.MULTILINE)
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.MULTILINE)
SWITCH_PORTS = ("ramp_en", "reset_sw", "share_sw", "share_reset_sw", "hold_sw", "precharge_sw", "buffer_drive",
                "clear_sw", "done")
CELL_OUTPUTS = ("GCLK", "L_HI", "L_LO", "Q", "Q_N", "X", "Y", "Z")
FLOP_OUTPUTS = ("Q", "Q_N")
BUFFER = re.compile(r"^sg13g2_buf_\d+$")
FIGURE = re.compile(r"^(checks|failures|reset_unknown_outputs) = (\d+)$")
RESET_PROGRESS = re.compile(r"^(outputs unknown before reset|outputs unknown 1 ns after RST_N falls"
                            r"|conversions finished in \d+ clocks after reset|unknown after reset): \S.*$")


class ToolError(RuntimeError):
    pass


def parse_bench(lines):
    """Failures and checks of the self-checking bench, counted again from its lines."""
    passed, failed, figures = 0, 0, {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or FINISH.match(line):
            continue
        check = CHECK.match(line)
        figure = FIGURE.match(line)
        if check:
            if figures:
                raise MeasureError(f"bench line {number} follows the final figures: {line}")
            if check.group(1) == "ok":
                passed += 1
            else:
                failed += 1
        elif figure and figure.group(1) in ("checks", "failures"):
            if figure.group(1) in figures:
                raise MeasureError(f"bench line {number} repeats {figure.group(1)}")
            figures[figure.group(1)] = int(figure.group(2))
        else:
            raise MeasureError(f"bench line {number} cannot be read: {line}")

    # Hold the final lines against the counted ones
    if "failures" not in figures or "checks" not in figures:
        raise MeasureError("the bench ended without its checks and failures lines")
    if figures["failures"] != failed:
        raise MeasureError(f"the bench reports {figures['failures']} failures but printed {failed} FAIL lines")
    if figures["checks"] != passed + failed:
        raise MeasureError(f"the bench reports {figures['checks']} checks but printed {passed + failed}")
    if figures["checks"] == 0:
        raise MeasureError("the bench ran no check")
    return figures["failures"], figures["checks"]


def parse_reset(lines):
    """Output bits left unknown after reset, counted again from the lines that name them."""
    named, unknowns = 0, None
    for number, line in enumerate(lines, 1):
        if not line.strip() or FINISH.match(line):
            continue
        figure = FIGURE.match(line)
        if figure and figure.group(1) == "reset_unknown_outputs":
            if unknowns is not None:
                raise MeasureError(f"reset line {number} repeats reset_unknown_outputs")
            unknowns = int(figure.group(2))
        elif RESET_PROGRESS.match(line) and unknowns is None:
            if line.startswith("unknown after reset:"):
                named += 1
        else:
            raise MeasureError(f"reset line {number} cannot be read: {line}")
    if unknowns is None:
        raise MeasureError("the reset test ended without its reset_unknown_outputs line")
    if unknowns != named:
        raise MeasureError(f"the reset test reports {unknowns} unknown outputs but names {named}")
    return unknowns


def reset_figure(unknowns):
    """Unknown outputs of the worse view; both views must have run."""
    missing = [view for view in ("rtl", "gates") if view not in unknowns]
    if missing:
        raise MeasureError(f"the reset test has no result for {', '.join(missing)}")
    return worst(unknowns.values(), lower_is_worse=False)


def state_flops(netlist_text):
    """D nets of the flops that hold the state register, least significant bit first."""
    inputs = {}
    for cell, name, body in CELL.findall(netlist_text):
        pins = dict(PIN.findall(body))
        bit = STATE_BIT.match(pins.get("Q", ""))
        if not bit:
            continue
        if "CLK" not in pins or "D" not in pins:
            raise MeasureError(f"{cell} {name} drives state[{bit.group(1)}] but is not a flop")
        if not NET.match(pins["D"]):
            raise MeasureError(f"the state flop {name} has D tied to {pins['D']}, which cannot be forced")
        index = int(bit.group(1))
        if index in inputs:
            raise MeasureError(f"two flops drive state[{index}]")
        inputs[index] = pins["D"]
    if not inputs:
        raise MeasureError("the netlist has no flop that drives a bit of state")
    if sorted(inputs) != list(range(len(inputs))):
        raise MeasureError(f"the state flops hold bits {sorted(inputs)}, not 0 to {len(inputs) - 1}")
    return [inputs[index] for index in range(len(inputs))]


def assign_pairs(target, source):
    """Net pairs of one assign, with a concatenation on both sides taken bit by bit."""
    target, source = target.strip(), source.strip()
    if target.startswith("{") and target.endswith("}"):
        targets = [part.strip() for part in target[1:-1].split(",")]
        if source.startswith("{") and source.endswith("}"):
            sources = [part.strip() for part in source[1:-1].split(",")]
        else:
            sources = [source] * len(targets)
        if len(sources) != len(targets):
            sources = [source] * len(targets)
        return list(zip(targets, sources))
    return [(target, source)]


def switch_drivers(netlist_text, ports=SWITCH_PORTS):
    """For each port, whether a flop drives it straight or through one buffer, and what drives it."""
    declared = set(OUTPUT.findall(netlist_text))
    drivers = {}

    # Map each net to the cell outputs and assigns that drive it
    for cell, name, body in CELL.findall(netlist_text):
        pins = dict(PIN.findall(body))
        for pin in CELL_OUTPUTS:
            if pins.get(pin):
                drivers.setdefault(pins[pin], []).append((cell, name, pin, pins))
    for target, source in ASSIGN.findall(netlist_text):
        for target_net, source_net in assign_pairs(target, source):
            drivers.setdefault(target_net, []).append(("assign", source_net, None, None))

    # Follow each port back to its flop
    results = []
    for port in ports:
        if port not in declared:
            results.append((port, False, "is not an output port of the netlist"))
            continue
        net, buffers, path, verdict = port, 0, [], None
        while verdict is None:
            found = drivers.get(net, [])
            if not found:
                verdict = (False, f"has no driver on {net}")
            elif len(found) > 1:
                verdict = (False, f"has {len(found)} drivers on {net}")
            else:
                cell, name, pin, pins = found[0]
                if cell == "assign":
                    if not NET.match(name) or name in path:
                        verdict = (False, f"is assigned {name}")
                    else:
                        path.append(net)
                        net = name
                elif pin in FLOP_OUTPUTS and "CLK" in pins:
                    verdict = (True, f"comes from {pin} of the flop {cell} {name}")
                elif BUFFER.match(cell) and buffers == 0 and pins.get("A"):
                    buffers += 1
                    path.append(net)
                    net = pins["A"]
                elif BUFFER.match(cell):
                    verdict = (False, f"passes a second buffer, {cell} {name}")
                else:
                    verdict = (False, f"comes from {pin} of {cell} {name}, which is not a flop")
        ok, text = verdict
        if buffers and ok:
            text += " through one buffer"
        results.append((port, ok, text))
    return results


def driver_test(netlist):
    """Print how each switch control and DONE is driven and count those that do not come from a flop."""
    results = switch_drivers(netlist.read_text())
    for port, ok, text in results:
        print(f"drivers: {'ok  ' if ok else 'FAIL'} {port} {text}", flush=True)
    failures = sum(1 for port, ok, text in results if not ok)
    print(f"logic: {failures} of {len(results)} switch controls not driven straight by a flop", flush=True)
    return failures


def state_force(nets):
    """Verilog that forces a value onto the D inputs of the state flops inside the controller, and releases them."""
    references = [f"controller.{net} " if net.startswith("\\") else f"controller.{net}" for net in nets]
    lines = ["// Generated by beard/logic.py from the gate-level netlist: the D inputs of the state flops",
             f"`define STATE_BITS {len(nets)}",
             "task automatic force_state(input int value);"]
    for index, reference in enumerate(references):
        lines += [f"  if (value[{index}]) force {reference} = 1'b1;", f"  else force {reference} = 1'b0;"]
    lines += ["endtask", "task automatic release_state();"]
    lines += [f"  release {reference};" for reference in references]
    lines += ["endtask"]
    return "\n".join(lines) + "\n"


def run(command, folder, log_name, echo_prefix=None):
    """Run a tool, keep its output in a log, and echo it when asked; return its lines."""
    print(f"logic: {' '.join(str(part) for part in command)}", flush=True)
    lines = []
    with subprocess.Popen([str(part) for part in command], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            line = line.rstrip("\n")
            lines.append(line)
            if echo_prefix is not None and not FIGURE.match(line) and not FINISH.match(line):
                print(f"{echo_prefix}{line}", flush=True)
    (folder / log_name).write_text("\n".join(lines) + "\n")
    if process.returncode != 0:
        tail = "\n".join(lines[-20:])
        raise ToolError(f"{command[0]} exited with {process.returncode}, log in {folder / log_name}\n{tail}")
    return lines


def synthesise(folder, pdk_root):
    """Gate-level netlist of the controller on sg13g2_stdcell, written by Yosys."""
    liberty = pdk_root / LIBERTY
    if not liberty.is_file():
        raise ToolError(f"no Liberty file at {liberty}")
    netlist = folder / "beard_ctrl_gates.v"
    script = folder / "synth.ys"
    script.write_text(
        "# Generated by beard/logic.py: gate-level controller for the reset, switch-driver and illegal-state tests\n"
        f"read_slang {CONTROLLER}\n"
        "synth -top beard_ctrl -flatten\n"
        "dfflegalize -cell $_DFF_PN0_ x -cell $_DFF_PN1_ x\n"
        f"techmap -map {FLOP_MAP}\n"
        f"abc -liberty {liberty}\n"
        "opt_clean\n"
        "stat\n"
        f"write_verilog -noattr {netlist}\n")
    run(["yosys", "-q", "-l", "synth.log", script], folder, "yosys.log")
    if not netlist.is_file() or "sg13g2_" not in netlist.read_text():
        raise ToolError(f"Yosys wrote no mapped netlist at {netlist}")
    counts = re.findall(r"^\s+(\d+) cells$", (folder / "synth.log").read_text(), flags=re.MULTILINE)
    print(f"logic: Yosys maps the controller to {counts[-1] if counts else 'an unreported number of'} cells",
          flush=True)
    return netlist


def reset_test(folder, view, sources, what):
    """Build and run the reset test on one view of the controller and count its unknown outputs."""
    run(["iverilog", "-g2012", "-o", f"tb_reset_{view}.vvp", *sources, RESET_TEST], folder, f"iverilog_reset_{view}.log")
    lines = run(["vvp", "-n", f"tb_reset_{view}.vvp"], folder, f"tb_reset_{view}.log", echo_prefix=f"reset {view}: ")
    count = parse_reset(lines)
    print(f"logic: reset test on {what} leaves {count} outputs unknown", flush=True)
    return count


def illegal_test(folder, models, netlist):
    """Force every illegal state into the gate-level controller and count the failed checks."""
    nets = state_flops(netlist.read_text())
    (folder / "state_force.svh").write_text(state_force(nets))
    print(f"logic: the netlist holds the state in {len(nets)} flops with D on {', '.join(nets)}", flush=True)
    run(["iverilog", "-g2012", "-I", folder, "-I", BENCH.parent, "-o", "tb_illegal.vvp", *models, netlist, MODEL, ILLEGAL_TEST],
        folder, "iverilog_illegal.log")
    lines = run(["vvp", "-n", "tb_illegal.vvp"], folder, "tb_illegal.log", echo_prefix="gates: ")
    failures, checks = parse_bench(lines)
    print(f"logic: illegal states on the gate-level netlist, {failures} failures in {checks} checks", flush=True)
    return failures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = pathlib.Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        print("logic: give a folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    failures = {}
    unknowns = {}

    # Run the self-checking bench around the model
    try:
        run(["iverilog", "-g2012", "-I", BENCH.parent, "-o", "tb_logic.vvp", CONTROLLER, MODEL, BENCH], folder, "iverilog_logic.log")
        lines = run(["vvp", "-n", "tb_logic.vvp"], folder, "tb_logic.log", echo_prefix="")
        failures["rtl"], checks = parse_bench(lines)
        print(f"logic: bench {failures['rtl']} failures in {checks} checks", flush=True)
    except (ToolError, MeasureError, OSError) as error:
        print(f"logic: the bench did not run to its end: {error}", flush=True)
        status = 1

    # Run the reset test on the RTL
    try:
        unknowns["rtl"] = reset_test(folder, "rtl", [CONTROLLER], "the RTL")
    except (ToolError, MeasureError, OSError) as error:
        print(f"logic: the reset test on the RTL did not run to its end: {error}", flush=True)
        status = 1

    # Run it again on the synthesised netlist, where a flop without reset stays X
    netlist, models = None, []
    try:
        if "PDK_ROOT" not in os.environ:
            raise ToolError("PDK_ROOT is not set, so the standard cells cannot be found")
        pdk_root = pathlib.Path(os.environ["PDK_ROOT"])
        models = [pdk_root / path for path in CELL_MODELS]
        for model in models:
            if not model.is_file():
                raise ToolError(f"no cell models at {model}")
        netlist = synthesise(folder, pdk_root)
        unknowns["gates"] = reset_test(folder, "gates", [*models, netlist], "the gate-level netlist")
    except (ToolError, MeasureError, OSError) as error:
        print(f"logic: the reset test on the gate-level netlist did not run to its end: {error}", flush=True)
        status = 1

    # Trace every switch control of the netlist back to its flop
    try:
        if netlist is None:
            raise ToolError("there is no gate-level netlist")
        failures["drivers"] = driver_test(netlist)
    except (ToolError, MeasureError, OSError) as error:
        print(f"logic: the switch drivers of the gate-level netlist could not be traced: {error}", flush=True)
        status = 1

    # Force the illegal states on the same netlist
    try:
        if netlist is None:
            raise ToolError("there is no gate-level netlist")
        failures["gates"] = illegal_test(folder, models, netlist)
    except (ToolError, MeasureError, OSError) as error:
        print(f"logic: the illegal-state test on the gate-level netlist did not run to its end: {error}", flush=True)
        status = 1

    # Print the figures that ran
    if len(failures) == 3:
        print(f"failures = {sum(failures.values())}")
    if len(unknowns) == 2:
        print(f"reset_unknown_outputs = {reset_figure(unknowns)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
