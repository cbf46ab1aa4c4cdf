"""Input-referred noise estimate of majlo.

ngspice has no periodic noise analysis, so this is an estimate: .noise on each
network with its switches held on or off, integrated over frequency, and each
sampled voltage referred to the input through the charge it freezes.

The charge on j and x is frozen when s_ug opens, s_j having opened while the
unity-gain loop held x, so the voltage on j drops out and the first-step output
carries v(r) + 8 v(s1) - K v(x) of that instant (K = (Cj (1 + Cpx/Co) - Co)/CB,
Cj the whole capacitance of j). The phase-1 output is sampled against d when
s_d_cm opens, and the phase-2 output is taken at the end of phase 2.
"""
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError  # noqa: E402

UNITS = {"c1": 8, "cb": 1, "co": 8}
WIRE_J = 30e-15
# ota input capacitance (55 fF, ota bench) and the x wire load
PARASITIC_X = 75e-15
BAND = "dec 20 1k 10g"


def run(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise MeasureError(f"ngspice failed on {name}, see {folder / (name + '.log')}")


def values(path, names):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 2 or words[0] not in names or words[0] in found:
            raise MeasureError(f"{path}: unexpected line {line!r}")
        try:
            found[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}: not a number in {line!r}") from None
        if not math.isfinite(found[words[0]]) or found[words[0]] <= 0:
            raise MeasureError(f"{path}: {words[0]} is {words[1]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def gain_k(unit):
    c = {name: count * unit for name, count in UNITS.items()}
    j_total = c["c1"] + c["cb"] + c["co"] + WIRE_J
    return (j_total * (1 + PARASITIC_X / c["co"]) - c["co"]) / c["cb"]


def deck(header, netlist, body):
    return "\n".join([
        "majlo noise estimate",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'benches' / 'network.inc'}",
        "vdd vdd 0 {vdd}",
        "ibias vdd ibias 10u",
        "xvcm vdd 0 vcm_q vcm_s vcm_gen",
        "xn vdd 0 ibias vcm_q vcm_s out out p1 p1b p2 p2b pj pjb pdx pdxb pug pugb x j d r s1 loopnet",
        "vnoise_ref noise_ref 0 dc 0 ac 1",
        "rnoise_ref noise_ref 0 1k noisy=0",
        body,
        ".end",
        "",
    ])


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # unit capacitance at this corner
    run(folder, "unit", deck(header, netlist, "\n".join([
        "vunit unit 0 dc 0 ac 1",
        "xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=7 L=7",
        ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
        "let cunit = abs(i(vunit)) / (2 * pi * 1e6)",
        "echo \"unit $&cunit\" > unit.dat", ".endc"])))
    unit = values(folder / "unit.dat", ["unit"])["unit"]
    k = gain_k(unit)

    # the freeze sum is formed by noiseless controlled sources
    lines = [
        f"efreeze_r fr1 0 r 0 {1 / 8}",
        "efreeze_s fr2 fr1 s1 0 1",
        f"efreeze_x freeze fr2 x 0 {-k / 8}",
        ".control", "set num_threads=1", "echo \"\" > noise.dat",
    ]
    for network, output, name in [(1, "v(out, d)", "phase1"), (2, "v(out)", "phase2"), (4, "v(freeze)", "freeze")]:
        lines += [f"alterparam ph={network}", "reset", f"noise {output} vnoise_ref {BAND}",
                  "let total = onoise_total", f"echo \"{name} $&total\" >> noise.dat"]
    lines.append(".endc")
    run(folder, "noise", deck(header, netlist, "\n".join(lines)))
    sigma = values(folder / "noise.dat", ["phase1", "phase2", "freeze"])

    terms = {
        "phase1_uv": sigma["phase1"] / 8 * 1e6,
        "phase2_uv": sigma["phase2"] / 64 * 1e6,
        "freeze_uv": sigma["freeze"] * 1e6,
    }
    for name, value in terms.items():
        print(f"{name} = {value:.2f}")
    print(f"k_first_step = {k:.3f}")
    print(f"input_uv = {math.sqrt(sum(value ** 2 for value in terms.values())):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"noise: {error}")
