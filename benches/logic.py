#!/usr/bin/env python3
"""Sequencer bench around the real-number model and reset test, both in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def figure(text, name):
    """The one integer printed as 'name = N' in a simulation log."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"expected one line '{name} = N', found {len(found)}")
    if not re.fullmatch(r"\d+", found[0]):
        raise BenchError(f"'{name} = {found[0]}' is not a count")
    return int(found[0])


def simulate(work, name, sources):
    """Compile and run one bench; its log is kept in the work folder."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"missing tool: {tool}")
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing file: {source}")
    image = work / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise BenchError(f"{name} does not compile:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        raise BenchError(f"{name} did not finish (exit {run.returncode})")
    return run.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--model", default=str(ROOT / "model" / "majlo_model.sv"))
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    work.mkdir(parents=True, exist_ok=True)
    sequencer = ROOT / "rtl" / "majlo_sequencer.sv"
    try:
        bench = simulate(work, "logic_bench", [sequencer, args.model, ROOT / "benches" / "logic_bench.sv"])
        reset = simulate(work, "logic_reset", [sequencer, ROOT / "benches" / "logic_reset.sv"])
        failures = figure(bench, "failures")
        unknowns = figure(reset, "unknowns")
        checks = len(re.findall(r"(?m)^(pass|FAIL)  ", bench))
        if checks == 0:
            raise BenchError("the sequencer bench printed no checks")
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    for line in bench.splitlines():
        if line.startswith("FAIL") or re.match(r"(single|majority)_pass_rate = ", line):
            print(line)
    print(f"bench_checks = {checks}")
    print(f"bench_failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
