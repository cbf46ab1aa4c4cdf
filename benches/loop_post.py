"""Phase margin of the ota loop from the Tian data that benches/loop.sp wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, margin, tian, worst  # noqa: E402

NAMES = ["phase 1, low", "phase 1, middle", "phase 1, high", "phase 2, low", "phase 2, middle", "phase 2, high",
         "reset", "reset, s_j open", "hold"]


def read_case(path):
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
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
    margins, crossings = {}, {}
    for case, name in enumerate(NAMES, 1):
        crossings[name], margins[name] = margin(*read_case(folder / f"loop_{case}.dat"))
        print(f"{name}: unity gain at {crossings[name] / 1e6:.2f} MHz, margin {margins[name]:.1f} deg")
    name, pm = worst(margins)
    print(f"worst network: {name}")
    print(f"pm_deg = {pm:.2f}")
    print(f"unity_fu_mhz = {crossings['reset'] / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"loop_post: {error}")
