"""Input-referred noise estimate of majlo.

ngspice has no periodic noise analysis, so this is an estimate: .noise on each
phase's network with its switches held on or off, integrated over frequency,
and each sampled term referred to the input through the charge it freezes.
"""
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError  # noqa: E402

# network (see benches/network.inc), node, run name
RUNS = [
    (1, "out", "out1"),
    (1, "xn.d", "d1"),
    (2, "out", "out2"),
    (3, "xn.j", "j3"),
    (4, "xn.x", "x4"),
    (4, "xn.s1", "s4"),
    (4, "xn.r", "r4"),
]
UNITS = {"c1": 8, "cb": 1, "co": 8, "cs": 7, "cf": 1}
WIRE_J = 30e-15
X_PARASITIC = 150e-15


def deck(header, netlist):
    lines = [
        "majlo noise estimate",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'network.inc'}",
        "vdd vdd 0 {vdd}",
        "ibias vdd ibias 10u",
        "xvcm vdd 0 vcm_q vcm_s vcm_gen",
        "xn vdd 0 ibias vcm_q vcm_s out out p1 p1b p2 p2b pj pjb pdx pdxb pug pugb loopnet",
        "vunit unit 0 dc 0 ac 1",
        "xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7",
        ".control",
        "set num_threads=1",
        "echo \"\" > noise.dat",
        "ac lin 1 1meg 1meg",
        "let cunit = abs(i(vunit)) / (2 * pi * 1e6)",
        "echo \"unit $&cunit\" >> noise.dat",
    ]
    for network, node, name in RUNS:
        lines += [
            f"alterparam ph={network}",
            "reset",
            f"noise v({node}) vdd dec 20 1k 10g",
            "let total = onoise_total",
            f"echo \"{name} $&total\" >> noise.dat",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def estimate(sigma, unit):
    c = {name: count * unit for name, count in UNITS.items()}
    j_total = c["c1"] + c["cb"] + c["co"] + WIRE_J
    j_rest = c["c1"] + c["cb"] + WIRE_J
    x_effective = X_PARASITIC + c["co"] * j_rest / (c["co"] + j_rest)
    return {
        "phase1_uv": sigma["out1"] / 8,
        "sample_d_uv": sigma["d1"] / 8,
        "phase2_uv": sigma["out2"] / 64,
        "frozen_j_uv": sigma["j3"] * j_total / c["c1"],
        "frozen_x_uv": sigma["x4"] * x_effective / c["c1"],
        "setpoint_uv": sigma["s4"],
        "reference_uv": sigma["r4"] * c["cb"] / c["c1"],
    }


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    (folder / "noise.sp").write_text(deck(header, netlist))
    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "noise.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise MeasureError(f"ngspice failed, see {folder / 'noise.log'}")
    values = {}
    path = folder / "noise.dat"
    for name in ["unit"] + [run[2] for run in RUNS]:
        rows = [line.split() for line in path.read_text().splitlines() if line.split()[:1] == [name]]
        if len(rows) != 1:
            raise MeasureError(f"{path}: {len(rows)} rows for {name}")
        values[name] = read_rows_value(rows[0], path)
    terms = estimate({name: values[name] * 1e6 for name in values if name != "unit"}, values["unit"])
    for name, value in terms.items():
        print(f"{name} = {value:.2f}")
    print(f"unit_ff = {values['unit'] * 1e15:.2f}")
    print(f"input_uv = {math.sqrt(sum(value ** 2 for value in terms.values())):.2f}")


def read_rows_value(words, path):
    if len(words) != 2:
        raise MeasureError(f"{path}: garbled row {words}")
    try:
        value = float(words[1])
    except ValueError:
        raise MeasureError(f"{path}: not a number in {words}") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{path}: {words[0]} is {value}")
    return value


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"noise: {error}")
