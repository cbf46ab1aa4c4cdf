"""Phase margin of the ota loop from the Tian data that benches/loop.sp wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, margin, tian, worst  # noqa: E402

NETWORKS = {"1": "phase1", "2": "phase2", "3": "unity"}


def read_case(path):
    lines = path.read_text().split("\n")
    if not lines or lines[0].split()[:1] != ["frequency"]:
        raise MeasureError(f"{path}: no header")
    freq, loop = [], []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            f, v1r, v1i, i1r, i1i, v2r, v2i, i2r, i2i = (float(word) for word in line.split())
        except ValueError:
            raise MeasureError(f"{path}:{number}: not nine numbers") from None
        freq.append(f)
        loop.append(tian(complex(v1r, v1i), complex(i1r, i1i), complex(v2r, v2i), complex(i2r, i2i)))
    return freq, loop


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    paths = sorted(folder.glob("loop_*.dat"))
    expected = 7
    if len(paths) != expected:
        raise MeasureError(f"{len(paths)} loop data files, {expected} expected")
    margins, crossings = {}, {}
    for path in paths:
        crossings[path.stem], margins[path.stem] = margin(*read_case(path))
        print(f"{path.stem}: unity gain at {crossings[path.stem] / 1e6:.2f} MHz, margin {margins[path.stem]:.1f} deg")
    name, pm = worst(margins)
    print(f"pm_deg = {pm:.2f}")
    print(f"pm_case = {sorted(margins).index(name)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop_post: {error}")
