"""ngspice runs for the command benches."""
import contextlib
import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this bench through signoff")
    return value


def kit():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def write_spiceinit(folder):
    """ngspice start-up file: one thread and the kit's compiled models."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        path = kit() / "libs.tech/ngspice/osdi" / name
        if not path.exists():
            raise SimulationError(f"missing compiled model {path}")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(title, body, params, includes=()):
    """A deck from the corner header, the cell netlist, the levels above and a bench body."""
    lines = [f"* {title}",
             f".include {environment('SIGNOFF_HEADER')}",
             f".include {environment('SIGNOFF_NETLIST')}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def start(folder, text):
    """Start one ngspice in its own folder and return the process."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    (folder / "run.sp").write_text(text)
    log = (folder / "run.log").open("w")
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, process):
    """Wait for a run and fail on any error that ngspice reports."""
    code = wait_for(folder, process)
    log = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    # A transient operating point leaves the divider string and the latches wherever it stopped
    bad += [line for line in log.splitlines() if "transient op started" in line.lower()]
    if code != 0 or bad:
        detail = bad[0] if bad else f"exit code {code}"
        raise SimulationError(f"ngspice failed in {folder}: {detail}")
    return log


def wait_for(folder, process):
    """Reap one ngspice and append its user and system time to its log.

    ngspice's own "Total analysis time" is elapsed time, which reads up to twice the CPU time on a
    loaded machine, so the time is taken from the process's resource usage instead.
    """
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with (folder / "run.log").open("a") as log:
        log.write(f"{CPU_LINE} = {usage.ru_utime + usage.ru_stime:.3f}\n")
    return process.returncode


CPU_LINE = "ngspice user and system time (seconds)"


def cpu_seconds(log):
    """User and system time of one ngspice run, as wait_for appended it to the log."""
    for line in log.splitlines():
        if line.startswith(CPU_LINE + " = "):
            return float(line.split("=")[-1])
    raise SimulationError("the log holds no CPU time of the run")


def read_columns(path, names):
    """Vectors written by wrdata: a time column before every value column."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    times, columns = [], {name: [] for name in names}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise SimulationError(f"{path}:{number} has {len(fields)} fields, expected {2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise SimulationError(f"{path}:{number} is not numeric") from error
        times.append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if len(times) < 2:
        raise SimulationError(f"{path} holds fewer than two points")
    return times, columns


@contextlib.contextmanager
def stop_on_failure(processes):
    """Kill the runs still going when one of them fails."""
    try:
        yield
    except BaseException:
        for process in processes.values():
            if process.poll() is None:
                process.kill()
        raise


def read_raw(path):
    """Last point of every vector in an ngspice ASCII raw file, by lower-case name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path} is not an ASCII raw file") from error
    names = [line.split()[1].lower() for line in lines[names_at:names_at + count]]
    numbers = [field for line in lines[values_at:] for field in line.split()]
    if len(names) != count or points < 1 or len(numbers) != points * (count + 1):
        raise SimulationError(f"{path} holds {len(numbers)} fields, expected {points * (count + 1)}")
    last = numbers[-(count + 1):]
    if last[0] != str(points - 1):
        raise SimulationError(f"{path} does not end with point {points - 1}")
    try:
        return {name: float(value) for name, value in zip(names, last[1:])}
    except ValueError as error:
        raise SimulationError(f"{path} holds a value that is not a number") from error
