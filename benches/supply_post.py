"""Supply figures from the samples that benches/supply.sp wrote.

shift_mv is the largest input-referred shift of out - vdd/2 (the output shift over 64) in every
sample that begins after a step's edge, up to the next event, against the sample taken before the
step. psrr_<f>_db is 20 log10 of the ripple amplitude over the largest input-referred shift in the
samples that the ripple covers, against the sample taken before the ripple starts.
"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, largest, read_tagged, supply_shift  # noqa: E402


def figures(rows):
    samples = rows["sample"]
    events = sorted([(start, end, None, None) for start, end in rows["step"]]
                    + [tuple(row) for row in rows["ripple"]])
    result = {}
    shifts = []
    for k, (start, end, freq, amplitude) in enumerate(events):
        until = events[k + 1][0] if k + 1 < len(events) else math.inf
        if freq is None:
            shifts += supply_shift(samples, start, end, until)
            continue
        if amplitude <= 0 or freq <= 0:
            raise MeasureError(f"ripple of {amplitude:g} V at {freq:g} Hz")
        # the ripple must be seen on the sampled supply, or the figure would be of a quiet supply
        reference = max(s for s in samples if s[0] <= start + 1e-9)[1]
        seen = max(abs(vdd - reference) for t, vdd, _ in samples if start + 1e-9 < t <= end + 1e-9)
        if seen < amplitude / 2:
            raise MeasureError(f"the supply moved {seen:g} V under a ripple of {amplitude:g} V at {freq:g} Hz")
        worst = abs(largest(supply_shift(samples, start, start, end)))
        result[f"psrr_{freq / 1e3:g}k_db"] = 20 * math.log10(amplitude / worst)
    result["shift_mv"] = 1e3 * largest(shifts)
    return result


def main():
    rows = read_tagged(Path(os.environ.get("SIGNOFF_DIR", ".")) / "supply.dat",
                       {"step": 2, "ripple": 4, "sample": 3})
    if len(rows["step"]) != 2:
        raise MeasureError(f"{len(rows['step'])} steps, expected one up and one down")
    for name, value in figures(rows).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"supply_post: {error}")
