"""Real-number model of majlo against a short transistor transfer at the same corner.

The model's parameters come from this corner's own runs: the ota's DC gain over the output
swing and its unity-gain frequency, the total capacitance on x with the switches on it, and the
unit capacitor, all simulated on the core netlist that signoff hands over (the extracted core in
a signoff run) and the switch sizes of the amplifier level.
The unit counts and the wiring on j and x are read from that netlist. The transistor run also
gives the clock generator's edges, so the model runs the phase lengths of the real clock.
"""
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, finish_ngspice, read_rows, run_ngspice, slope, start_ngspice  # noqa: E402
import corenet  # noqa: E402

# output levels against vdd/2 at which the ota gain is taken: the phase-1 swing and the phase-2 swing
PHASE1_LEVELS = [-0.048, 0.0, 0.048]
PHASE2_LEVELS = [-0.384, -0.192, 0.0, 0.192, 0.384]
LEVELS = sorted(set(PHASE1_LEVELS + PHASE2_LEVELS))

# stair of the transistor run: sample 0 at zero input, then -6, -2, +2 and +6 mV (set - pd)
STAIR = [0, 3, 1, -1, -3]
SAMPLES = list(range(len(STAIR)))

# clock generator edges that the model needs, each against the clk edge it follows,
# with phase 1 read on majlo's own pin
EDGES = {
    "sample_ns": ("xdut.pcmp", "fall", "rise"),
    "reset_ns": ("xdut.pug", "rise", "rise"),
    "j_open_ns": ("xdut.pj", "fall", "rise"),
    "freeze_ns": ("xdut.pdx", "fall", "rise"),
    "phase1_start_ns": ("p1", "rise", "rise"),
    "d_open_ns": ("xdut.p1e", "fall", "fall"),
    "phase1_end_ns": ("p1", "fall", "fall"),
    "phase2_start_ns": ("xdut.p2", "rise", "fall"),
}


# the fixed-size switch cells, each with ports a b en enb vdd vss
SWITCH_CELLS = {"sw_phase", "sw_j", "sw_d_dummy", "sw_ug", "sw_ug_dummy", "sw_dx", "sw_dx_dummy"}

# levels of the switch gates while x floats, in phase 1 and phase 2
OFF_GATES = {"pug": "0", "pugb": "vdd", "pdx": "0", "pdxb": "vdd", "vdd": "vdd", "vss": "0"}


def x_switches(amp_text, node="xn"):
    """The amplifier's switches on x as instances on node, off as in both phases, far ends on mid."""
    lines = []
    for line in amp_text.splitlines():
        words = line.split()
        if len(words) != 8 or not words[0].startswith("x") or words[7] not in SWITCH_CELLS or "x" not in words[1:3]:
            continue
        ends = [node if net == "x" else "mid" for net in words[1:3]]
        gates = []
        for net in words[3:7]:
            if net not in OFF_GATES:
                raise MeasureError(f"switch {words[0]} on x has gate net {net}, whose level in the phases is not known")
            gates.append(OFF_GATES[net])
        lines.append(" ".join([words[0] + "_on_x", *ends, *gates, words[7]]))
    if not lines:
        raise MeasureError("no switch on x in the amplifier level")
    return lines


def out_to_x(amp_text, netlist):
    """Capacitance from out to x, which feeds back around the ota: each open switch between them,
    read from its own cell in the netlist, and the core's wiring from x to oa and out."""
    cells = corenet.subcircuits(Path(netlist).read_text())
    total = 0.0
    for line in amp_text.splitlines():
        words = line.split()
        if len(words) != 8 or words[7] not in SWITCH_CELLS or set(words[1:3]) != {"out", "x"}:
            continue
        if words[7] not in cells:
            raise MeasureError(f"{netlist}: no subcircuit {words[7]}")
        ports = cells[words[7]][0]
        total += corenet.between(netlist, words[7], ports[0], ports[1])
    return total + corenet.between(netlist, "core", "x", "oa") + corenet.between(netlist, "core", "x", "out")


def x_load(switches):
    """Deck lines that hold x of a core at mid-supply through its own ota and drive it from vn,
    so that cx = abs(i(vn)) / (2 pi f) is the whole capacitance on x; needs vdd, mid and vq."""
    return [
        "* whole capacitance on x, with oa held at mid-supply by an inductor loop",
        "ibn vdd ibn 10u",
        "rqn vq inpn 1Meg",
        "cqn inpn 0 10p",
        "xn vdd 0 ibn inpn mid xn mid mid on1 mid mid core",
        "ln on1 xn 1G",
        "cn xac xn 1",
        "vn xac 0 dc 0 ac 1",
        "cln on1 0 1",
        "* the switches on x and their dummies, whose junctions and dummy channels load x in both phases",
        *switches,
    ]


def blocks_deck(header, netlist, switches):
    cells = []
    for index, level in enumerate(LEVELS):
        cells.append(f"xg{index} vdd va mid gaincell shift={level}")
    return "\n".join([
        "majlo model parameters: ota gain and unity-gain frequency, x capacitance, unit capacitor",
        f".include {header}",
        f".include {netlist}",
        "vsup vdd 0 {vdd}",
        "vmid mid 0 {vdd/2}",
        "vcma va 0 {vdd/2} ac 1",
        "vcmq vq 0 {vdd/2}",
        "",
        "* ota of the core, loop closed through 1 GH at DC and opened above a few uHz",
        "* the array's other plates sit on mid-supply, and oa carries the 1.5 pF of the ota budget",
        ".subckt gaincell vdd va mid shift=0",
        "ib vdd ibias 10u",
        "rq va inp 1Meg",
        "cq inp 0 10p",
        "xdut vdd 0 ibias inp mid inn mid mid oa mid mid core",
        "vs oa fb {shift}",
        "lf fb inn 1G",
        "cf inn 0 1",
        "cl oa 0 1.5p",
        ".ends",
        *cells,
        "",
        *x_load(switches),
        "",
        "* unit capacitor",
        "vunit unit 0 dc 0 ac 1",
        "xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5",
        "",
        ".control",
        "set num_threads=1",
        "ac dec 40 0.1 2G",
        "echo \"\" > blocks.dat",
        *[line for index in range(len(LEVELS)) for line in (
            f"let a{index} = v(xg{index}.oa) / (v(xg{index}.inp) - v(xg{index}.inn))",
            f"let m{index} = abs(a{index}[0])",
            f"echo \"gain {LEVELS[index]} $&m{index}\" >> blocks.dat")],
        f"let mid_db = db(a{LEVELS.index(0.0)})",
        "meas ac ugf when mid_db=0 fall=1",
        "echo \"ugf $&ugf\" >> blocks.dat",
        "let cx = abs(i(vn)) / (2 * pi * frequency)",
        "meas ac cx_1meg find cx at=1e6",
        "echo \"cx $&cx_1meg\" >> blocks.dat",
        "let cunit = abs(i(vunit)) / (2 * pi * frequency)",
        "meas ac unit_1meg find cunit at=1e6",
        "echo \"unit $&unit_1meg\" >> blocks.dat",
        ".endc",
        ".end",
        "",
    ])


def transfer_deck(header, netlist):
    """Whole circuit as in the transfer bench, with a short stair from a settled start."""
    points = ["0 50u"]
    for sample in SAMPLES[1:]:
        change = 0.5e-6 + 2e-6 * sample
        points.append(f"{change * 1e6:.2f}u {{50u+{STAIR[sample - 1]}*di}}")
        points.append(f"{change * 1e6 + 0.02:.2f}u {{50u+{STAIR[sample]}*di}}")
    stop = 3e-6 + 2e-6 * SAMPLES[-1] + 0.1e-6
    last_rise = 1e-6 + 2e-6 * SAMPLES[-1]
    edges = []
    for name, (node, direction, clock) in EDGES.items():
        window = last_rise - 0.1e-6 if clock == "rise" else last_rise + 0.9e-6
        edges.append(f"meas tran t_{name} when v({node})=half {direction}=1 from={window:.4g}")
        edges.append(f"let d_{name} = 1e9 * (t_{name} - clk_{clock})")
        edges.append(f"echo \"edge {name} $&d_{name}\" >> edges.dat")
    return "\n".join([
        "majlo model check: whole circuit, short stair across +-6 mV",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'design' / 'core.spice'}",
        f".include {ROOT / 'design' / 'amp.spice'}",
        f".include {ROOT / 'design' / 'majlo.spice'}",
        f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
        "vdd vdd 0 {vdd}",
        "vclk clk_src 0 pulse(0 {vdd} 1u 2n 2n 998n 2u)",
        "rclk clk_src clk 1k",
        "ibias vdd ibias 10u",
        "vref vref_src 0 1.2",
        "rref vref_src vref 1k",
        "",
        "* di is set from the shunt at this corner, so each step is 2 mV",
        ".param di=0.2u",
        "iset 0 set 50u",
        f"ipd 0 pd pwl({' '.join(points)})",
        "cpd pd 0 2p",
        "",
        "* test mode off",
        "vlo lo_src 0 0",
        "rlo lo_src lo 1k",
        "vhi hi_src 0 {vdd}",
        "rhi hi_src hi 1k",
        "xdut vdd 0 clk ibias pd set vref out lo hi hi lo lo hi lo hi hi lo lo hi lo lo dout p1 majlo",
        "xp1buf p1 0 0 vdd vdd p1_buf sky130_fd_sc_hd__buf_1",
        "",
        ".csparam half={vdd/2}",
        ".save v(out) v(pd) v(set) v(clk) v(p1) v(xdut.p1e) v(xdut.p2) v(xdut.pj) v(xdut.pdx)"
        " v(xdut.pug) v(xdut.pcmp)",
        "* the same start and solver settings as the transfer bench, for the same reasons",
        ".nodeset v(xdut.vcm_q)={vdd/2} v(xdut.vcm_s)={vdd/2}",
        ".option method=gear reltol=1e-4 vntol=1e-8 abstol=1e-14 chgtol=1e-15",
        ".control",
        "set num_threads=1",
        "op",
        "let rshunt = v(set) / 50u",
        "let step_current = 2m / rshunt",
        "alterparam di = $&step_current",
        "reset",
        f"tran 2n {stop * 1e6:.2f}u 0 5n",
        "echo \"\" > transfer.dat",
        "echo \"\" > edges.dat",
        *[line for sample in SAMPLES for line in (
            f"meas tran set_{sample} find v(set) at={2e-6 + 2e-6 * sample - 20e-9:.5g}",
            f"meas tran pd_{sample} find v(pd) at={2e-6 + 2e-6 * sample - 20e-9:.5g}",
            f"meas tran out_{sample} find v(out) at={3e-6 + 2e-6 * sample:.5g}",
            f"echo \"sample {sample} $&set_{sample} $&pd_{sample} $&out_{sample}\" >> transfer.dat")],
        f"meas tran clk_rise when v(clk)=half rise=1 from={last_rise - 0.1e-6:.4g}",
        f"meas tran clk_fall when v(clk)=half fall=1 from={last_rise + 0.9e-6:.4g}",
        *edges,
        ".endc",
        ".end",
        "",
    ])


def read_blocks(path):
    gains, named = {}, {}
    for line in Path(path).read_text().splitlines() if Path(path).is_file() else []:
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "gain" and len(words) == 3:
                gains[float(words[1])] = float(words[2])
            elif words[0] in ("ugf", "cx", "unit") and len(words) == 2 and words[0] not in named:
                named[words[0]] = float(words[1])
            else:
                raise MeasureError(f"{path}: unexpected line {line!r}")
        except ValueError:
            raise MeasureError(f"{path}: not a number in {line!r}") from None
    missing = [name for name in ("ugf", "cx", "unit") if name not in named]
    missing += [f"gain at {level}" for level in LEVELS if level not in gains]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    for value in list(gains.values()) + list(named.values()):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{path}: a figure is {value}")
    return gains, named


def effective_gain(gains, kfactor, phase2_load):
    """One DC gain that gives the model both phases' finite-gain errors: phase 1 swings a few tens
    of mV about mid-supply and loses K/A, phase 2 swings the whole output and loses (C_x2/CA)/A,
    with 1/A averaged over its swing as the fitted slope sees it."""
    phase1 = sum(1 / gains[level] for level in PHASE1_LEVELS) / len(PHASE1_LEVELS)
    phase2 = sum(1 / gains[level] for level in PHASE2_LEVELS) / len(PHASE2_LEVELS)
    return (kfactor + phase2_load) / (kfactor * phase1 + phase2_load * phase2)


def read_transfer(folder):
    """Samples of the transistor run and the clock edges, checked for order."""
    samples = {int(row[0]): row[1:] for row in read_rows(folder / "transfer.dat", "sample", 4)}
    if sorted(samples) != SAMPLES:
        raise MeasureError(f"transfer.dat: samples {sorted(samples)}, expected {SAMPLES}")
    edges = {}
    for line in (folder / "edges.dat").read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[0] != "edge" or words[1] not in EDGES or words[1] in edges:
            raise MeasureError(f"edges.dat: unexpected line {line!r}")
        try:
            edges[words[1]] = float(words[2])
        except ValueError:
            raise MeasureError(f"edges.dat: not a number in {line!r}") from None
    missing = [name for name in EDGES if name not in edges]
    if missing:
        raise MeasureError(f"edges.dat: no clock edge {', '.join(missing)}")
    check_edges(edges)
    return samples, edges


def check_edges(edges):
    after_rise = [edges[name] for name in ("sample_ns", "reset_ns", "j_open_ns", "freeze_ns", "phase1_start_ns")]
    after_fall = [edges[name] for name in ("d_open_ns", "phase1_end_ns", "phase2_start_ns")]
    for order in (after_rise, after_fall):
        if order != sorted(order) or len(set(order)) != len(order) or order[0] <= 0 or order[-1] >= 1000:
            raise MeasureError(f"clock edges out of order or outside the half period: {edges}")


def run_model(folder, stimulus, plusargs):
    build = folder / "model.vvp"
    compile_result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(build), str(ROOT / "benches" / "model_tb.sv"),
         str(ROOT / "model" / "majlo_model.sv")], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compile_result.stdout + compile_result.stderr)
    if compile_result.returncode != 0:
        raise MeasureError(f"iverilog failed, see {folder / 'iverilog.log'}")
    args = ["vvp", "-n", str(build), f"+stimulus={stimulus}"] + [f"+{key}={value}" for key, value in plusargs.items()]
    result = subprocess.run(args, cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(" ".join(args) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or "error" in (result.stdout + result.stderr).lower():
        raise MeasureError(f"the model run failed, see {folder / 'model.log'}")
    rows = [line for line in result.stdout.splitlines() if line.startswith("sample ")]
    (folder / "model.dat").write_text("\n".join(rows) + "\n")
    return {int(row[0]): row[1:] for row in read_rows(folder / "model.dat", "sample", 4)}


def gains_of(samples):
    vin = [samples[k][0] - samples[k][1] for k in SAMPLES[1:]]
    vout = [samples[k][2] for k in SAMPLES[1:]]
    return slope(vin, vout)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()

    amp_text = (ROOT / "design" / "amp.spice").read_text()

    # block runs and the transistor stair, side by side
    transfer = start_ngspice(folder, "transfer", transfer_deck(header, netlist))
    try:
        switches = x_switches(amp_text)
        run_ngspice(folder, "blocks", blocks_deck(header, netlist, switches))
    finally:
        finish_ngspice(folder, "transfer", transfer)
    gains, named = read_blocks(folder / "blocks.dat")
    samples, edges = read_transfer(folder)

    # capacitors from the core netlist, in units of this corner's unit capacitor
    unit = named["unit"]
    core = corenet.read(Path(netlist))
    counts = corenet.groups(core, unit)
    wiring_j = corenet.parasitic(core, "j")
    # cx holds out's coupling to x too, since out is ac ground in that run, so it is taken out of
    # the capacitance to ground and given to the model as the feedback it is
    cox = out_to_x(amp_text, netlist)
    cpx = named["cx"] - counts["co"] * unit - cox
    if cpx <= 0:
        raise MeasureError(f"capacitance on x {named['cx']:.4g} F is below Co")

    # one ota gain for both phases
    c_j = (counts["c1"] + counts["cb"] + counts["co"]) * unit + wiring_j
    kfactor = (c_j * (1 + cpx / (counts["co"] * unit)) - counts["co"] * unit) / (counts["cb"] * unit)
    phase2_load = (counts["co"] + counts["ca_large"] + counts["ca_small"] + cpx / unit) / counts["ca_small"]
    ota_gain = effective_gain(gains, kfactor, phase2_load)

    plusargs = {
        "ota_gain": f"{ota_gain:.6g}", "ota_ugf_hz": f"{named['ugf']:.6g}",
        "c1": f"{counts['c1']:.6f}", "cb": f"{counts['cb']:.6f}", "ca_small": f"{counts['ca_small']:.6f}",
        "ca_large": f"{counts['ca_large']:.6f}", "co": f"{counts['co']:.6f}", "cm": f"{counts['cm']:.6f}",
        "unit_f": f"{unit:.6g}", "cpx_f": f"{cpx:.6g}", "cpj_f": f"{wiring_j:.6g}", "cox_f": f"{cox:.6g}", "vdd": f"{vdd:.6g}",
        "noise_uv": "0",
    }
    plusargs.update({name: f"{value:.4f}" for name, value in edges.items()})

    # the model on the transistor run's own inputs
    stimulus = folder / "stimulus.txt"
    stimulus.write_text("".join(f"input {k} {samples[k][0]:.9f} {samples[k][1]:.9f}\n" for k in SAMPLES))
    model = run_model(folder, stimulus, plusargs)
    if sorted(model) != SAMPLES:
        raise MeasureError(f"the model gave samples {sorted(model)}, expected {SAMPLES}")
    for k in SAMPLES:
        if abs(model[k][0] - samples[k][0]) > 1e-6 or abs(model[k][1] - samples[k][1]) > 1e-6:
            raise MeasureError(f"the model ran sample {k} on other inputs than the transistors")

    model_gain, transistor_gain = gains_of(model), gains_of(samples)
    for name in ("c1", "cb", "ca_small", "ca_large", "co", "cm"):
        print(f"{name}_units = {counts[name]:.4f}")
    print(f"unit_ff = {unit * 1e15:.2f}")
    print(f"cpx_ff = {cpx * 1e15:.2f}")
    print(f"cpj_ff = {wiring_j * 1e15:.2f}")
    print(f"cox_ff = {cox * 1e15:.3f}")
    print(f"k_first_step = {kfactor:.3f}")
    print(f"ota_gain_mid_db = {20 * math.log10(gains[0.0]):.2f}")
    print(f"ota_gain_low_db = {20 * math.log10(min(gains.values())):.2f}")
    print(f"ota_gain_db = {20 * math.log10(ota_gain):.2f}")
    print(f"ota_ugf_mhz = {named['ugf'] / 1e6:.2f}")
    for name, value in edges.items():
        print(f"clock_{name} = {value:.2f}")
    print(f"model_gain = {model_gain:.4f}")
    print(f"model_gain_error_pct = {(model_gain / 64 - 1) * 100:.4f}")
    print(f"transistor_gain = {transistor_gain:.4f}")
    print(f"gain_diff_pct = {(model_gain / transistor_gain - 1) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
