#!/usr/bin/env python3
"""Runs kept out of CI: the benches at the crossings of the specification's ranges, and
fixed-seed mismatch runs of the transfer, ladder and comparator.

Each run writes a configuration under build/sweeps/NAME/ from the project's own (the
corners replaced, or mismatch rows added), runs `signoff sim` on it and leaves the
table.md and values.csv that signoff writes. The results are recorded by hand in
doc/corners.rst, with the run that made them.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CROSSINGS = [
    # fast and hot at low supply, the skewed processes both ways, passives against transistors
    ("ff_hot_low", "ff", 1.62, 85, None),
    ("sf_hot_low", "sf", 1.62, 85, None),
    ("fs_hot_low", "fs", 1.62, 85, None),
    ("sf_cold_high", "sf", 1.98, -40, None),
    ("fs_cold_high", "fs", 1.98, -40, None),
    ("ss_hot_low_rc", "ss", 1.62, 85, "low"),
    ("ff_cold_high_rc", "ff", 1.98, -40, "high"),
]

BLOCK_BENCHES = ["ota", "boost_loop", "tgate", "clkgen", "vcm_gen", "ladder", "testcmp", "loop"]
CIRCUIT_BENCHES = ["transfer", "loop"]

MISMATCH_ROWS = {
    "majlo": ("transfer", """
[[spec]]
name = "gain_spread"
figure = "transfer.gain_error_pct"
max = 0.1
unit = "%"
samples = 30
statistic = "sigma"
corners = ["tt"]
reason = "the spread of the capacitor ratios is a property of the process, taken at the typical corner"
about = "sigma of the gain error over fixed-seed mismatch samples, against the 0.3 % at 3 sigma that the test window assumes"
"""),
    "blocks": ("ladder testcmp", """
[[spec]]
name = "ladder_low_window_spread"
figure = "ladder.lo_ratio"
min = 62.84
max = 63.16
samples = 30
statistic = "3sigma"
corners = ["tt"]
reason = "unit matching, taken at the typical corner"
about = "low window ratio, mean plus and minus 3 sigma, against the 0.25 % of the ladder"

[[spec]]
name = "ladder_high_window_spread"
figure = "ladder.hi_ratio"
min = 64.84
max = 65.16
samples = 30
statistic = "3sigma"
corners = ["tt"]
reason = "unit matching, taken at the typical corner"
about = "high window ratio, mean plus and minus 3 sigma, against the 0.25 % of the ladder"

[[spec]]
name = "comparator_spread"
figure = "testcmp.decision_error_mv"
min = -1.5
max = 1.5
unit = "mV"
samples = 30
statistic = "3sigma"
corners = ["tt"]
reason = "device matching, taken at the typical corner"
about = "decision error, mean plus and minus 3 sigma, against the comparator's 0.2 % of the 768 mV step"
"""),
}


def flat(name):
    """The configuration's text with its included limits file inlined and no faults."""
    text = (ROOT / "signoff" / f"{name}.toml").read_text()
    match = re.search(r'^include\s*=\s*"([^"]+)"\s*$', text, re.M)
    if match:
        text = (ROOT / match[1]).read_text() + "\n" + text.replace(match[0], "")
    return drop_tables(text, "fault")


def drop_tables(text, table):
    kept, skipping = [], False
    for line in text.splitlines():
        header = re.match(r"^\s*\[\[?([\w.]+)\]\]?\s*$", line)
        if header:
            skipping = header[1] == table
        if not skipping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def corner(name, process, vdd, temp, rc):
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if rc:
        lines += [f'res = "{rc}"', f'cap = "{rc}"']
    return "\n".join(lines) + "\n"


def run(name, config, benches, extra):
    folder = ROOT / "build" / "sweeps" / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "config.toml"
    path.write_text(config)
    command = ["signoff", "sim", str(path.relative_to(ROOT)), *benches, "--out", str(folder / "out"), *extra]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    table = folder / "out" / "spec" / "table.md"
    if not table.is_file():
        sys.exit(f"sweep {name}: signoff wrote no table ({table})")
    print(table.read_text())
    return result.returncode


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["crossings", "mismatch"])
    parser.add_argument("-j", type=int, default=6, help="cores for signoff sim")
    parser.add_argument("--config", choices=["blocks", "majlo"], help="run one configuration only")
    args = parser.parse_args()
    cores = ["-j", str(args.j)]

    status = 0
    if args.kind == "crossings":
        corners = "".join(corner(*c) for c in CROSSINGS)
        names = ",".join(c[0] for c in CROSSINGS)
        for config, benches in (("blocks", BLOCK_BENCHES), ("majlo", CIRCUIT_BENCHES)):
            if args.config and config != args.config:
                continue
            text = drop_tables(flat(config), "corner") + "\n" + corners
            status |= run(f"crossings_{config}", text, benches, ["--corner", names, "--samples", "0", *cores])
    else:
        for config, (benches, rows) in MISMATCH_ROWS.items():
            if args.config and config != args.config:
                continue
            status |= run(f"mismatch_{config}", flat(config) + rows, benches.split(), ["--samples", "30", *cores])
    return status


if __name__ == "__main__":
    sys.exit(main())
