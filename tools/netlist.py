#!/usr/bin/env python3
"""Netlist xschem leaf cells into build/netlist/CELL.spice.

xschem leaves a cell's parameters out of the .subckt line of a top-level netlist,
so they are copied from the template of its symbol.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def netlist(cell, out):
    home = Path(os.environ.get("HOME") or "/tmp") / ".xschem"
    home.mkdir(parents=True, exist_ok=True)
    subprocess.run(["xschem", "--rcfile", str(ROOT / "tools/xschemrc"), "-n", "-s", "-q", "-x",
                    "--tcl", "set undo_type memory", "-o", str(out), "-N", f"{cell}.spice",
                    str(ROOT / "design" / f"{cell}.sch")], check=True, stdout=subprocess.DEVNULL)
    path = out / f"{cell}.spice"
    text = path.read_text()
    if f"**.subckt {cell} " not in text:
        sys.exit(f"{path}: xschem wrote no .subckt line")
    template = re.search(r'template="name=\S+([^"]*)"', (ROOT / "design" / f"{cell}.sym").read_text())
    params = template[1].strip() if template else ""
    if params:
        text = re.sub(rf"^(\*\*\.subckt {cell} [^\n]*)", rf"\1 {params}", text, count=1, flags=re.M)
    path.write_text(text)


def main():
    out = ROOT / "build" / "netlist"
    out.mkdir(parents=True, exist_ok=True)
    for cell in sys.argv[1:]:
        netlist(cell, out)


if __name__ == "__main__":
    main()
