"""Transfer of the converter model: codes, edge-timed widths and transition levels."""
import math
import re

POINT = re.compile(r"^point (\S+) ohm: t1 (\S+) s, t2 (\S+) s, code (-?\d+), flags (\d+)$")
LEVEL = re.compile(r"^level (\d+) (\S+) ohm$")
REVERSALS = re.compile(r"^reversals (\d+) in (\d+) conversions$")
FLAGGED = re.compile(r"^flagged (\d+)$")


class TransferError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise TransferError(f"{what} is not a number: {text!r}") from error
    if not math.isfinite(value):
        raise TransferError(f"{what} is not finite: {text!r}")
    return value


def read_model_log(text):
    """Sweep points, transition levels and the run's counts that the model run prints, in order.

    The counts are the code reversals of the even sweep, its number of conversions, and the number of
    conversions of the whole run that raised a flag.
    """
    points, levels, counts = [], [], {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("point "):
            match = POINT.match(line)
            if not match:
                raise TransferError(f"unreadable point line: {line!r}")
            ohms, first, second = (number(match.group(index), line) for index in (1, 2, 3))
            points.append({"ohms": ohms, "t1": first, "t2": second, "code": int(match.group(4)),
                           "flags": int(match.group(5))})
        elif line.startswith("level "):
            match = LEVEL.match(line)
            if not match:
                raise TransferError(f"unreadable level line: {line!r}")
            levels.append((int(match.group(1)), number(match.group(2), line)))
        elif line.startswith("reversals "):
            match = REVERSALS.match(line)
            if not match or "reversals" in counts:
                raise TransferError(f"unreadable or repeated reversals line: {line!r}")
            counts["reversals"], counts["conversions"] = int(match.group(1)), int(match.group(2))
        elif line.startswith("flagged "):
            match = FLAGGED.match(line)
            if not match or "flagged" in counts:
                raise TransferError(f"unreadable or repeated flagged line: {line!r}")
            counts["flagged"] = int(match.group(1))
        elif line == "model run done":
            finished = True
    if not finished:
        raise TransferError("the model run did not finish")
    if not points or len(levels) < 2:
        raise TransferError(f"the model run printed {len(points)} points and {len(levels)} levels")
    if set(counts) != {"reversals", "conversions", "flagged"}:
        raise TransferError("the model run printed no reversals or flagged count")
    return points, levels, counts


def refuse_flags(points, counts):
    """Fail when a sweep point or any conversion of the run raised ERR, OVR or UNDR."""
    flagged = [point for point in points if point["flags"]]
    if flagged:
        raise TransferError(f"{len(flagged)} sweep points raised a flag, the first at {flagged[0]['ohms']:.6g} ohm")
    if counts["flagged"]:
        raise TransferError(f"{counts['flagged']} conversions of the model run raised a flag")


def inl_pct_fs(levels):
    """Largest deviation of transition levels from the line through the first and last, in % of that span.

    Returns the magnitude, the code where it occurs and the signed deviation of every level.
    """
    if len(levels) < 3:
        raise TransferError(f"{len(levels)} transition levels are too few for an INL")
    ordered = sorted(levels)
    codes = [code for code, _ in ordered]
    if len(set(codes)) != len(codes):
        raise TransferError("a code appears twice among the transition levels")
    (first_code, first_ohms), (last_code, last_ohms) = ordered[0], ordered[-1]
    span = last_ohms - first_ohms
    if span <= 0.0:
        raise TransferError("the transition levels do not rise with the code")
    deviations = []
    for code, ohms in ordered:
        line = first_ohms + span * (code - first_code) / (last_code - first_code)
        deviations.append((code, 100.0 * (ohms - line) / span))
    worst_code, worst = max(deviations, key=lambda item: abs(item[1]))
    return abs(worst), worst_code, deviations


def width_error_pct(model_width, transistor_width):
    """Magnitude of the model's width error relative to the transistors' width."""
    if transistor_width <= 0.0 or model_width <= 0.0:
        raise TransferError(f"widths must be positive: model {model_width}, transistors {transistor_width}")
    return abs(model_width - transistor_width) / transistor_width * 100.0
