"""Datasheet plots from the run folders of a signoff run.

Generates doc/transfer.png, doc/inl.png, doc/drift.png and doc/startup.png; run it after
`signoff run signoff/beard.toml` as `python3 scripts/plots.py build/signoff/beard/spec doc`.
"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
MODEL_POINT = re.compile(r"^model\s+(\S+)k: width (\S+) us, CODE (\d+), flags (\d+)$", re.MULTILINE)
TRANSITION = re.compile(r"^transition (\d+) at (\S+) ohm: (\S+) % FS$", re.MULTILINE)
CONVERSION = re.compile(r"^(\d+)k: t1 \S+ us, t2 \S+ us, width (\S+) us \(\S+ counts\), CODE (\d+)", re.MULTILINE)
DRIFT = re.compile(r"^(\d+) C: width (\S+) us, CODE (\d+)", re.MULTILINE)


class PlotError(RuntimeError):
    pass


def read(path):
    if not path.exists():
        raise PlotError(f"{path} is missing; run signoff first")
    return path.read_text(errors="replace")


def found(pattern, text, path, least=1):
    matches = pattern.findall(text)
    if len(matches) < least:
        raise PlotError(f"{path} holds {len(matches)} lines of the form {pattern.pattern!r}")
    return matches


def small_figure():
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=90)
    axes.grid(True, alpha=0.3)
    return figure, axes


def label(axes, x, y, title, legend=True):
    axes.set_xlabel(x)
    axes.set_ylabel(y)
    axes.set_title(title, fontsize=9)
    if legend:
        axes.legend(fontsize=7)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def transfer(runs, out):
    figure, axes = small_figure()
    for corner in CORNERS:
        path = runs / "model" / corner / "command.log"
        points = found(MODEL_POINT, read(path), path, 2)
        axes.plot([float(ohms) for ohms, _, _, _ in points], [int(code) for _, _, code, _ in points],
                  color=COLOURS[corner], label=f"model, {corner}")
        path = runs / "convert" / corner / "command.log"
        conversions = found(CONVERSION, read(path), path, 3)
        axes.plot([float(kilo) for kilo, _, _ in conversions], [int(code) for _, _, code in conversions], "o",
                  color=COLOURS[corner], markersize=4)
    label(axes, "sensor resistance (kOhm)", "CODE", "CODE against R: model lines, transistor points")
    save(figure, out / "transfer.png")


def inl(runs, out):
    figure, axes = small_figure()
    for corner in CORNERS:
        path = runs / "model" / corner / "command.log"
        levels = found(TRANSITION, read(path), path, 3)
        axes.plot([float(ohms) / 1e3 for _, ohms, _ in levels], [float(value) for _, _, value in levels],
                  ".-", color=COLOURS[corner], label=corner, markersize=3)
    axes.axhline(0.25, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(-0.25, color="black", linewidth=0.8, linestyle="--")
    label(axes, "transition level (kOhm)", "INL (% FS)", "Model INL from 64 code transition levels")
    save(figure, out / "inl.png")


def drift(runs, out):
    path = runs / "drift" / "tt" / "command.log"
    points = found(DRIFT, read(path), path, 3)
    figure, axes = small_figure()
    axes.plot([int(temperature) for temperature, _, _ in points], [float(width) for _, width, _ in points], "o-")
    label(axes, "temperature (C)", "width at 100k (us)", "100k width against temperature, tt, 1.2 V, transistors",
          legend=False)
    save(figure, out / "drift.png")


def columns(path):
    times, values = [], []
    for number, line in enumerate(read(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise PlotError(f"{path}:{number} has {len(fields)} fields, expected 4")
        times.append(float(fields[0]))
        values.append(float(fields[1]))
    if len(times) < 10:
        raise PlotError(f"{path} holds {len(times)} points")
    return times, values


def startup(runs, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.2, 4.6), dpi=90, sharex=True)
    for axes, sensor, scale, unit in ((top, "50k", 1e6, "uA"), (bottom, "1m", 1e9, "nA")):
        for corner in CORNERS:
            times, current = columns(runs / "startup" / corner / f"startup_{sensor}.txt")
            axes.plot([time * 1e6 for time in times], [value * scale for value in current], color=COLOURS[corner],
                      label=corner)
        axes.set_ylabel(f"I at {sensor.upper()} ({unit})")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    bottom.set_xlabel("time after the supply ramp starts (us)")
    top.set_title("Reference current at start-up, transistors", fontsize=9)
    save(figure, out / "startup.png")


def main():
    if len(sys.argv) != 3:
        print("usage: plots.py RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    runs, out = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    for plot in (transfer, inl, drift, startup):
        plot(runs, out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, ValueError, OSError) as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
