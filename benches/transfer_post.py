"""Transfer figures from the samples that benches/transfer.sp wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_rows, transfer  # noqa: E402

SAMPLES = [5, 6, 7, 8, 9, 10, 11, 13]
ZERO = 8


def main():
    rows = read_rows(Path(os.environ.get("SIGNOFF_DIR", ".")) / "transfer.dat", "sample", 4)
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


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"transfer_post: {error}")
