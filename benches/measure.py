"""Figures that the benches compute from what ngspice wrote."""
import cmath
import math
import subprocess
from pathlib import Path

FULL_SCALE = 0.384
GAIN = 64.0


class MeasureError(Exception):
    pass


def read_rows(path, tag, width):
    """Rows 'tag v1 v2 ...' of exactly width numbers; anything else in the file is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] != tag or len(words) != width + 1:
            raise MeasureError(f"{path}:{number}: not a '{tag}' row of {width} numbers: {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line!r}")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no '{tag}' rows")
    return rows


def slope(vin, vout):
    """Least-squares slope of the output against the input."""
    if len(vin) != len(vout) or len(vin) < 3:
        raise MeasureError("a slope needs at least three samples of input and output")
    mean_in, mean_out = sum(vin) / len(vin), sum(vout) / len(vout)
    spread = sum((x - mean_in) ** 2 for x in vin)
    if spread == 0:
        raise MeasureError("the input did not change")
    return sum((x - mean_in) * (y - mean_out) for x, y in zip(vin, vout)) / spread


def transfer(vin, vout, zero):
    """Gain error of the fitted slope and the worst deviation of the output change from 64 times
    the input change, both against the sample at index zero, in percent."""
    gain = slope(vin, vout)
    deviation = [(y - vout[zero]) - GAIN * (x - vin[zero]) for x, y in zip(vin, vout)]
    worst = max(deviation, key=abs)
    return {
        "gain_error_pct": (gain / GAIN - 1) * 100,
        "worst_error_pct": abs(worst) / FULL_SCALE * 100,
        "deviation_pct": [d / FULL_SCALE * 100 for d in deviation],
    }


def tian(v1, i1, v2, i2):
    """Loop gain from the two Tian injections: 1 is the voltage, 2 the current injection."""
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def unwrap(values):
    """Phase of each complex value in radians, continuous from the first."""
    phase, unwrapped, last = 0.0, [], cmath.phase(values[0])
    for value in values:
        step = cmath.phase(value) - last
        step -= 2 * math.pi * round(step / (2 * math.pi))
        phase += step
        last = cmath.phase(value)
        unwrapped.append(phase + cmath.phase(values[0]))
    return unwrapped


def margin(freq, loop):
    """Unity-gain frequency and phase margin of a loop gain that falls through 1 once."""
    if len(freq) != len(loop) or len(freq) < 2:
        raise MeasureError("loop gain needs matching frequency points")
    if abs(loop[0]) <= 1:
        raise MeasureError(f"loop gain {abs(loop[0]):.3g} is not above 1 at the lowest frequency")
    unwrapped = unwrap(loop)
    for k in range(1, len(freq)):
        high, low = abs(loop[k - 1]), abs(loop[k])
        if high > 1 >= low:
            share = math.log(high) / (math.log(high) - math.log(low))
            crossing = math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1])))
            angle = unwrapped[k - 1] + share * (unwrapped[k] - unwrapped[k - 1])
            return crossing, 180 + math.degrees(angle)
    raise MeasureError("loop gain never falls through 1")


def start_ngspice(folder, name, text):
    """Writes NAME.sp in folder and starts it in batch, its output going to NAME.log."""
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_ngspice(folder, name, process):
    """Waits for a run from start_ngspice; a non-zero exit or an error in its log fails."""
    code = process.wait()
    if code != 0 or "error" in (folder / f"{name}.log").read_text().lower():
        raise MeasureError(f"ngspice failed on {name}, see {folder / (name + '.log')}")


def run_ngspice(folder, name, text):
    finish_ngspice(folder, name, start_ngspice(folder, name, text))


def worst(items):
    """The item with the smallest margin, and its key."""
    if not items:
        raise MeasureError("nothing to judge")
    key = min(items, key=lambda name: items[name])
    return key, items[key]


def read_tagged(path, widths):
    """Rows 'tag v1 v2 ...' whose tag is a key of widths, each with exactly that many numbers,
    grouped by tag; anything else in the file is an error."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = {tag: [] for tag in widths}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] not in widths or len(words) != widths[words[0]] + 1:
            raise MeasureError(f"{path}:{number}: not a row of {widths}: {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite: {line!r}")
        rows[words[0]].append(values)
    for tag, found in rows.items():
        if not found:
            raise MeasureError(f"{path}: no '{tag}' rows")
    return rows


def supply_shift(samples, start, end, until, period=2e-6, slack=1e-9):
    """Input-referred shifts of out - vdd/2 after a supply event from start to end, in volts.

    samples are (time, vdd, out) at the sampling instants, each sample covering the period before
    its instant. The reference is the last sample taken before the event starts; the shifts are
    those of every sample that begins after the event ends and is taken at or before until.
    Times within slack of each other count as equal."""
    samples = sorted(samples)
    before = [s for s in samples if s[0] <= start + slack]
    after = [s for s in samples if s[0] - period >= end - slack and s[0] <= until + slack]
    if not before or not after:
        raise MeasureError(f"no samples around the event at {start:g} s")
    ref = before[-1][2] - before[-1][1] / 2
    return [((out - vdd / 2) - ref) / GAIN for _, vdd, out in after]


def largest(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise MeasureError("nothing to judge")
    return max(values, key=abs)


def read_wave(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: time, then names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time"] + list(names):
        raise MeasureError(f"{path}: header is not 'time {' '.join(names)}'")
    columns = [[] for _ in range(len(names) + 1)]
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line!r}") from None
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not {len(columns)} finite numbers: {line!r}")
        for column, value in zip(columns, values):
            column.append(value)
    time = columns[0]
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def interpolate(time, value, at):
    """value at time at, linear between points."""
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.4g} s is outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")
    for k in range(1, len(time)):
        if time[k] >= at:
            share = (at - time[k - 1]) / (time[k] - time[k - 1])
            return value[k - 1] + share * (value[k] - value[k - 1])
    return value[-1]


def rising_edges(time, value, level):
    """Times at which value rises through level, linear between points."""
    edges = []
    for k in range(1, len(time)):
        if value[k - 1] < level <= value[k]:
            share = (level - value[k - 1]) / (value[k] - value[k - 1])
            edges.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return edges


def _leaves_band(points, reference, band):
    """Distance along points (time, value), the first at the edge itself, to where value first
    leaves reference +- band; None if it never does."""
    start = points[0][0]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        d0, d1 = v0 - reference, v1 - reference
        if abs(d1) > band:
            limit = math.copysign(band, d1)
            share = 0.0 if abs(d0) >= band else (limit - d0) / (d1 - d0)
            return abs(t0 + share * (t1 - t0) - start)
    return None


def valid_window(time, value, edge, band):
    """How long before edge value has stayed within band of its value at edge, and how long
    after edge it stays there, in seconds."""
    reference = interpolate(time, value, edge)
    later = [(edge, reference)] + [(t, v) for t, v in zip(time, value) if t > edge]
    earlier = [(edge, reference)] + [(t, v) for t, v in reversed(list(zip(time, value))) if t < edge]
    after = _leaves_band(later, reference, band)
    before = _leaves_band(earlier, reference, band)
    if after is None or before is None:
        raise MeasureError(f"value never leaves +-{band:.3g} of its value at {edge:.4g} s on one side; the data is too short")
    return before, after


def sample_edges(time, clock, nominal, tolerance):
    """The clock's rising edge nearest each nominal time, at half its swing; each must lie
    within tolerance."""
    level = (max(clock) + min(clock)) / 2
    edges = rising_edges(time, clock, level)
    found = []
    for want in nominal:
        near = [edge for edge in edges if abs(edge - want) <= tolerance]
        if len(near) != 1:
            raise MeasureError(f"{len(near)} clock rises within {tolerance:.3g} s of {want:.4g} s, expected one")
        found.append(near[0])
    return found


def crossing_after(time, value, level, start, rising):
    """First time after start at which value rises (or falls) through level."""
    for k in range(1, len(time)):
        if time[k] <= start:
            continue
        before, after = value[k - 1], value[k]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            return max(start, time[k - 1] + share * (time[k] - time[k - 1]))
    raise MeasureError(f"no {'rise' if rising else 'fall'} through {level:.4g} after {start:.4g} s")
