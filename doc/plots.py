#!/usr/bin/env python3
"""Datasheet plots from the folder that `signoff run signoff/majlo.toml` leaves (build/signoff/majlo/spec).

Usage: doc/plots.py SPEC_FOLDER RUN_NAME [transfer|loop|noise|testmode ...], all four when none is named.
Each plot carries RUN_NAME in its title.
"""
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from loop_post import NAMES, read_case  # noqa: E402
from measure import margin, read_rows, transfer, unwrap  # noqa: E402
from transfer_post import SAMPLES, ZERO  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
TERMS = [("phase1_uv", "phase 1"), ("phase2_uv", "phase 2"), ("freeze_uv", "freeze"), ("ota_sampled_uv", "OTA, sampled")]


def figure(title, run, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(6.4, 2.6 * rows + 0.6), sharex=rows > 1)
    fig.suptitle(f"{title}\n{run}", fontsize=9)
    return fig, axes


def plot_transfer(spec, run, out):
    fig, (top, bottom) = figure("majlo transfer, extracted core", run, 2)
    for corner in CORNERS:
        rows = read_rows(spec / "transfer" / corner / "transfer.dat", "sample", 4)
        samples = {int(row[0]): row[1:] for row in rows}
        stair = [k for k in SAMPLES if k != SAMPLES[0] and k != SAMPLES[-1]]
        vin = [samples[k][0] - samples[k][1] for k in SAMPLES]
        vout = [samples[k][2] for k in SAMPLES]
        deviation = transfer(vin, vout, SAMPLES.index(ZERO))["deviation_pct"]
        picked = [SAMPLES.index(k) for k in stair]
        top.plot([vin[i] * 1e3 for i in picked], [vout[i] for i in picked], "o-", ms=3, label=corner)
        bottom.plot([vin[i] * 1e3 for i in picked], [deviation[i] for i in picked], "o-", ms=3, label=corner)
    top.set_ylabel("out (V)")
    bottom.set_ylabel("error (% of 384 mV)")
    bottom.set_xlabel("v(set) - v(pd) (mV)")
    top.legend(fontsize=7)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "transfer.png", dpi=110)


def plot_loop(spec, run, out):
    cases = {corner: [read_case(spec / "loop" / corner / f"loop_{case}.dat") for case in range(1, len(NAMES) + 1)]
             for corner in CORNERS}
    corner = min(CORNERS, key=lambda name: min(margin(*case)[1] for case in cases[name]))
    fig, (top, bottom) = figure(f"OTA loop gain in each network, {corner} (lowest margin), extracted core", run, 2)
    for (freq, loop), name in zip(cases[corner], NAMES):
        unwrapped = [math.degrees(angle) for angle in unwrap(loop)]
        top.semilogx(freq, [20 * math.log10(abs(value)) for value in loop], lw=1, label=name)
        bottom.semilogx(freq, unwrapped, lw=1)
    top.axhline(0, color="k", lw=0.5)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=6, ncol=3)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "loop_gain.png", dpi=110)


def plot_noise(spec, run, out):
    fig, axis = figure("input-referred noise terms at 85 C, an estimate from .noise", run)
    width = 0.8 / (len(TERMS) + 1)
    for index, (key, label) in enumerate(TERMS + [("input_uv", "total")]):
        values = []
        for corner in CORNERS:
            text = (spec / "noise" / f"{corner}_temp_85" / "command.log").read_text()
            match = re.search(rf"^{key} = ([0-9.eE+-]+)$", text, re.M)
            if not match:
                raise SystemExit(f"{corner}: no {key} in the noise log")
            values.append(float(match[1]))
        axis.bar([c + index * width for c in range(len(CORNERS))], values, width, label=label)
    axis.axhline(250, color="k", lw=0.8, ls="--")
    axis.set_xticks([c + 2 * width for c in range(len(CORNERS))], CORNERS)
    axis.set_ylabel("uV rms at the input")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "noise_terms.png", dpi=110)


def read_columns(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise SystemExit(f"{path}: {len(words)} numbers where the header has {len(names)}")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    return columns


def plot_testmode(spec, run, corner, out):
    folder = spec / "testmode" / corner
    data = read_columns(folder / "testmode.dat")
    verdict = re.search(r"^verdict = ([0-9.]+)$", (folder / "run.log").read_text(), re.M)
    if not verdict:
        raise SystemExit(f"{folder}: no verdict in the testmode log")
    time = [t * 1e6 for t in data["time"]]
    vdd = max(data["v(ten)"])
    fig, (top, bottom) = figure(f"test mode with the sequencer, {corner}, extracted core, "
                                f"verdict {'pass' if float(verdict[1]) == 1 else 'fail'}", run, 2)
    top.plot(time, data["v(out)"], lw=1)
    for at, label in ((13.0, "before the step"), (17.0, "after the step")):
        top.axvline(at, color="k", lw=0.5, ls=":")
        top.text(at, max(data["v(out)"]), label, fontsize=7, ha="right", va="top", rotation=90)
    top.set_ylabel("out (V)")
    lines = [("v(ten)", "test_en"), ("v(pdlo)", "pd on low tap"), ("v(pdhi)", "pd on high tap"),
             ("v(az_sel)", "auto-zero"), ("v(hi_sel)", "high window"), ("v(dout)", "comparator"),
             ("v(test_done)", "test_done"), ("v(test_pass)", "test_pass")]
    for index, (name, label) in enumerate(lines):
        level = len(lines) - 1 - index
        bottom.plot(time, [level * 1.5 + v / vdd for v in data[name]], lw=1)
        bottom.text(-0.3, level * 1.5 + 0.3, label, fontsize=7, ha="right")
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    bottom.set_xlim(-4.5, time[-1])
    top.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "test_mode.png", dpi=110)


def main():
    spec, run = Path(sys.argv[1]), sys.argv[2]
    out = ROOT / "doc"
    plots = {
        "transfer": lambda: plot_transfer(spec, run, out),
        "loop": lambda: plot_loop(spec, run, out),
        "noise": lambda: plot_noise(spec, run, out),
        "testmode": lambda: plot_testmode(spec, run, "tt", out),
    }
    chosen = sys.argv[3:] or list(plots)
    for name in chosen:
        if name not in plots:
            raise SystemExit(f"no plot {name}; choose from {', '.join(plots)}")
        plots[name]()


if __name__ == "__main__":
    main()
