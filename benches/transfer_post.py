"""Transfer figures from the samples that benches/transfer.sp wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import (FULL_SCALE, MeasureError, crossing_after, read_rows, read_wave, sample_edges,  # noqa: E402
                     transfer, valid_window, worst)

SAMPLES = [5, 6, 7, 8, 9, 10, 11, 13]
ZERO = 8
VALID_BAND = 1e-3 * FULL_SCALE


def windows(path):
    """Worst times around the clock rise that ends each sample (3 + 2k us), in ns: out settled
    before the rise and held after it, within 0.1 % of full scale of its value at the rise, and
    held after the rise until the reset moves it by as much from its value as s_ug starts to
    conduct (pug at 10 % or pugb at 90 % of the supply)."""
    time, out, clock, pug, pugb = read_wave(path, ["v(out)", "v(clk)", "v(xdut.pug)", "v(xdut.pugb)"])
    supply = max(clock)
    edges = sample_edges(time, clock, [3e-6 + 2e-6 * k for k in SAMPLES], 0.5e-6)
    before, after, reset = {}, {}, {}
    for k, edge in zip(SAMPLES, edges):
        before[k], after[k] = (1e9 * t for t in valid_window(time, out, edge, VALID_BAND))
        onset = min(crossing_after(time, pug, 0.1 * supply, edge, True),
                    crossing_after(time, pugb, 0.9 * supply, edge, False))
        reset[k] = 1e9 * (onset - edge + valid_window(time, out, onset, VALID_BAND)[1])
    return worst(before), worst(after), worst(reset)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rows = read_rows(folder / "transfer.dat", "sample", 4)
    samples = {int(row[0]): row[1:] for row in rows}
    if sorted(samples) != SAMPLES:
        raise MeasureError(f"samples {sorted(samples)}, expected {SAMPLES}")
    vin = [samples[k][0] - samples[k][1] for k in SAMPLES]
    vout = [samples[k][2] for k in SAMPLES]
    figures = transfer(vin, vout, SAMPLES.index(ZERO))
    print(f"gain_error_pct = {figures['gain_error_pct']:.4f}")
    print(f"worst_error_pct = {figures['worst_error_pct']:.4f}")
    print(f"recovery_high_pct = {abs(figures['deviation_pct'][0]):.4f}")
    print(f"recovery_low_pct = {abs(figures['deviation_pct'][-1]):.4f}")
    settled, valid, reset = windows(folder / "transfer_out.dat")
    print(f"out settled to {VALID_BAND * 1e3:.3f} mV before the clock rise: worst in sample {settled[0]}")
    print(f"out_settled_before_ns = {settled[1]:.1f}")
    print(f"out held to {VALID_BAND * 1e3:.3f} mV after the clock rise: worst in sample {valid[0]}")
    print(f"out_valid_after_ns = {valid[1]:.1f}")
    print(f"out held after the clock rise until the reset moves it: worst in sample {reset[0]}")
    print(f"out_reset_after_ns = {reset[1]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"transfer_post: {error}")
