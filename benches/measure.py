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
