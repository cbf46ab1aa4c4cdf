"""Phase margin of the two booster loops inside the ota, Tian probe at each booster output."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from loop_post import read_case  # noqa: E402
from measure import MeasureError, margin, worst  # noqa: E402

# each booster drives the gate of its cascode (mnc2, mpc2), named by its gate and channel nets
# because the extracted ota has one device a finger
CASCODES = {"nmos": ("gn", {"out", "sn2"}), "pmos": ("gp", {"out", "fp2"})}
LEVELS = {"low": -0.48, "mid": 0.0, "high": 0.48}
BAND = "dec 40 1k 5g"


def subcircuit(netlist):
    text = Path(netlist).read_text()
    found = re.search(r"^\.subckt ota (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise MeasureError(f"{netlist}: no ota subcircuit")
    return found.group(1).split(), found.group(2).strip("\n").splitlines()


def probed(ports, body, loop):
    """The ota with the gate of one cascode cut from its booster; both sides become ports."""
    gate, channel = CASCODES[loop]
    lines, drive = [], None
    for line in body:
        words = line.split()
        if len(words) > 4 and words[0][0] in "xX" and words[2] == gate and {words[1], words[3]} == channel:
            drive = words[2]
            words[2] = "probe_load"
            line = " ".join(words)
        lines.append(line)
    if drive is None:
        raise MeasureError(f"no cascode on {gate} in the ota subcircuit")
    header = f".subckt ota_{loop} {' '.join(ports)} {drive} probe_load"
    return "\n".join([header, *lines, f".ends ota_{loop}"])


def bench(header, netlist):
    ports, body = subcircuit(netlist)
    lines = [
        "ota booster loops",
        f".include {header}",
        f".include {netlist}",
        probed(ports, body, "nmos"),
        probed(ports, body, "pmos"),
        "vdd vdd 0 {vdd}",
        "vcm cm 0 {vdd/2}",
    ]
    # the output level is set by a dc shift in the unity-gain feedback, the input stays at mid-supply
    saves, writes = [], []
    for level, shift in LEVELS.items():
        for loop in CASCODES:
            for copy in "ab":
                case = f"{loop}_{level}_{copy}"
                lines += [
                    f"ibias_{case} vdd bias_{case} 10u",
                    f"x{case} vdd 0 bias_{case} cm inn_{case} out_{case} drive_{case} load_{case} ota_{loop}",
                    f"vshift_{case} out_{case} inn_{case} {shift}",
                    f"cload_{case} out_{case} 0 0.8p",
                    f"vprobe_{case} drive_{case} load_{case} dc 0 ac {1 if copy == 'a' else 0}",
                ]
                if copy == "b":
                    lines.append(f"iprobe_{case} 0 drive_{case} dc 0 ac 1")
                saves += [f"v(drive_{case})", f"i(vprobe_{case})"]
            a, b = f"{loop}_{level}_a", f"{loop}_{level}_b"
            writes.append(f"wrdata boost_{loop}_{level}.dat v(drive_{a}) i(vprobe_{a}) v(drive_{b}) i(vprobe_{b})")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saves)}",
        f"ac {BAND}",
        *writes,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for old in folder.glob("boost_*.dat"):
        old.unlink()
    (folder / "boost_loop.sp").write_text(bench(header, netlist))
    result = subprocess.run(["ngspice", "-b", "boost_loop.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "boost_loop.log").write_text(log)
    if result.returncode != 0 or re.search(r"\berror\b", log, re.I):
        raise MeasureError(f"ngspice failed, see {folder / 'boost_loop.log'}")

    margins = {}
    for loop in CASCODES:
        for level in LEVELS:
            name = f"{loop}_{level}"
            path = folder / f"boost_{name}.dat"
            if not path.is_file():
                raise MeasureError(f"{path}: missing")
            crossing, margins[name] = margin(*read_case(path))
            print(f"{name}: unity gain at {crossing / 1e6:.2f} MHz, margin {margins[name]:.1f} deg")
    case, pm = worst(margins)
    print(f"boost_pm_deg = {pm:.2f}")
    print(f"boost_pm_case = {sorted(margins).index(case)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"boost_loop: {error}")
