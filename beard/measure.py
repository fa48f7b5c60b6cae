"""Edge timing and worst-of selection on simulated waveforms."""
import math
import re


class MeasureError(ValueError):
    pass


def finite_numbers(fields, where):
    """The fields of one record line as finite floats, or an error that names the line."""
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasureError(f"{where} holds a field that is not a number") from None
    if any(math.isnan(value) or math.isinf(value) for value in values):
        raise MeasureError(f"{where} holds a value that is not finite")
    return values


def printed_once(text, names, where="the log"):
    """Values printed as 'name = number', each exactly once and finite."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise MeasureError(f"{where} prints {name} {len(found)} times, expected once")
        figures[name] = finite_numbers(found, f"{where}: {name}")[0]
    return figures


def crossing(times, values, level, rising, start=0.0):
    """Time of the first crossing of level after start, linearly interpolated."""
    for time in edges(times, values, level, rising):
        if time >= start:
            return time
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {start}")


def width(times, start_wave, end_wave, level, start_rising=True, end_rising=True, after=0.0):
    """Time from an edge of start_wave to the next edge of end_wave."""
    begin = crossing(times, start_wave, level, start_rising, after)
    end = crossing(times, end_wave, level, end_rising, begin)
    return end - begin


def settle_time(times, values, tolerance=0.01):
    """Time after which values stay within tolerance of the last value."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform is missing or truncated")
    final = values[-1]
    if final == 0 or math.isnan(final):
        raise MeasureError("final value is zero or not a number")
    for index in range(len(values) - 1, -1, -1):
        if abs(values[index] - final) > tolerance * abs(final):
            return times[min(index + 1, len(times) - 1)]
    return times[0]


def worst(figures, lower_is_worse=True):
    """The worst of several figures: the smallest for a minimum, the largest for a maximum."""
    values = list(figures)
    if not values or any(value is None or math.isnan(value) for value in values):
        raise MeasureError("a figure is missing")
    return min(values) if lower_is_worse else max(values)


def line_error_pct(resistances, widths):
    """Largest deviation of widths from the least-squares line through zero, in percent."""
    if len(resistances) != len(widths) or len(widths) < 2:
        raise MeasureError("need a width for every resistance")
    slope = sum(r * w for r, w in zip(resistances, widths)) / sum(r * r for r in resistances)
    return max(abs(w / (slope * r) - 1.0) * 100.0 for r, w in zip(resistances, widths))


def edges(times, values, level, rising):
    """Times of every crossing of level in one direction, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform is missing or truncated")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if any(math.isnan(value) for value in (before, after, times[index - 1], times[index])):
            raise MeasureError("waveform holds a value that is not a number")
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def average(times, values, start, stop):
    """Time average of values between start and stop, trapezoidal."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform is missing or truncated")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the record")
    area = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        area += 0.5 * (at_left + at_right) * (right - left)
    if math.isnan(area):
        raise MeasureError("waveform holds a value that is not a number")
    return area / (stop - start)


def code_from_bits(levels, threshold):
    """Unsigned integer from bit levels, most significant first."""
    if not levels or any(math.isnan(level) for level in levels):
        raise MeasureError("a code bit is missing")
    code = 0
    for level in levels:
        if abs(level - threshold) < 0.1 * threshold:
            raise MeasureError(f"code bit at {level} V is neither low nor high")
        code = 2 * code + (level > threshold)
    return code


def vcd_final(text, names):
    """Last logic state of each named signal in a value change dump."""
    codes, states = {}, {}
    in_header = True
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if in_header:
            if fields[0] == "$var":
                if len(fields) < 6 or fields[-1] != "$end":
                    raise MeasureError(f"line {number} is not a whole $var declaration")
                codes[fields[3]] = fields[4]
            elif fields[0] == "$enddefinitions":
                in_header = False
            continue
        token = fields[0]
        if token.startswith("#") or token.startswith("$"):
            continue
        if token[0] in "01xXzZ" and token[1:] in codes:
            states[codes[token[1:]]] = token[0].lower()
        else:
            raise MeasureError(f"line {number} of the value change dump is not understood: {line.strip()}")
    missing = [name for name in names if name not in states]
    if in_header or missing:
        raise MeasureError(f"the value change dump holds no value for {', '.join(missing) or 'any signal'}")
    return {name: states[name] for name in names}


def code_from_logic(states):
    """Unsigned integer from logic states '0' and '1', most significant first."""
    if not states:
        raise MeasureError("a code bit is missing")
    code = 0
    for state in states:
        if state not in ("0", "1"):
            raise MeasureError(f"code bit is {state!r}, neither low nor high")
        code = 2 * code + (state == "1")
    return code
