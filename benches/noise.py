"""Input-referred noise estimate of majlo.

ngspice has no periodic noise analysis, so this is an estimate: .noise on each
network with its switches held, integrated over frequency, and each sampled
voltage referred to the input through the charge it freezes.

x is frozen last, when s_dx opens in the hold network (s_j and s_ug open, the
phase-2 loop holding x), so the charge of j drops out and the first-step output
carries v(r)/8 + v(s1) - K/8 v(x) of that instant (K = (Cj (1 + Cpx/Co) - Co)/CB,
Cj the whole capacitance of j). The phase-1 output is sampled against d when
s_d_cm opens, and the phase-2 output is taken at the end of phase 2.

The ota's own noise reaches all three samples, with the transfer of each network,
so it is summed as one signal sampled at three instants: its spectral density in
each network comes from .noise, its phase from an ac run with a source in series
with the ota input. Its low-frequency part cancels between the freeze and phase 1
(correlated double sampling) and leaves one eighth of it in phase 2, as the offset
does. The other sources are taken as uncorrelated between the samples.
"""
import cmath
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError, run_ngspice  # noqa: E402
import corenet  # noqa: E402
from model import x_load, x_switches  # noqa: E402

BAND = "dec 20 1k 10g"
# sampling instants after the clock rise: x freeze, end of phase 1, end of phase 2
# at tt, as the model's default edges: the pdx fall, the p1e fall and the pcmp fall of the next rise
INSTANTS = {"freeze": 0.473e-6, "phase1": 1.041e-6, "phase2": 2.0006e-6}
# the core holds the ota and capacitors alone, so every noise source in it is the ota's,
# in the extracted core too, whose devices lose the ota's own level
OTA = ".xcore."
DEVICE = re.compile(r"^onoise\.m\.[\w.]+\.msky130_fd_pr__\w+$|^onoise_r\.[\w.]+\.(rbody|rhead)$")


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


def raw(path):
    """Vectors of an ascii rawfile as {name: [values]}, complex where the file is."""
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text()
    head, _, body = text.partition("\nValues:\n")
    if not body or "\nVariables:\n" not in head:
        raise MeasureError(f"{path}: not an ascii rawfile")
    names = []
    for line in head.partition("\nVariables:\n")[2].splitlines():
        words = line.split()
        if len(words) >= 2:
            name = words[1]
            names.append(name[2:-1] if name.startswith("v(") and name.endswith(")") else name)
    points = {}
    words = body.split()
    width = len(names) + 1
    if not names or len(words) % width:
        raise MeasureError(f"{path}: {len(words)} numbers for {len(names)} vectors")
    try:
        for start in range(0, len(words), width):
            for name, word in zip(names, words[start + 1:start + width]):
                real, _, imag = word.partition(",")
                points.setdefault(name, []).append(complex(float(real), float(imag or 0)))
    except ValueError:
        raise MeasureError(f"{path}: not a number") from None
    return points


def gain_k(c, cpj, cpx):
    """First-step gain of the frozen x, from the group capacitances c (farads) and the parasitics of j and x."""
    j_total = c["c1"] + c["cb"] + c["co"] + cpj
    return (j_total * (1 + cpx / c["co"]) - c["co"]) / c["cb"]


def freeze_weights(c, cpj, cpx):
    """Weights of v(r), v(s1) and v(x) at the x freeze in the final output over 64.

    The frozen charge reaches the output twice: through the first step (v(r)/8 + v(s1) - K/8 v(x))
    and, since x and d share one island in phase 2, through the charge of x itself, divided by CA."""
    j_total = c["c1"] + c["cb"] + c["co"] + cpj
    share = c["co"] / (j_total * 64 * c["ca"])
    return {
        "r": 1 / 8 + share * c["cb"],
        "s1": 1 + share * c["c1"],
        "x": gain_k(c, cpj, cpx) / 8 + (c["co"] + cpx - c["co"] ** 2 / j_total) / (64 * c["ca"]),
    }


def capacitances(folder, header, netlist):
    """Group capacitances, and the parasitics of j and x, of the core that this run simulates.

    The unit and the whole capacitance on x (ota input, wiring and the switches on x) come from an
    ac run, the unit counts and the wiring of j from the netlist, as in the model bench."""
    switches = x_switches((ROOT / "design" / "amp.spice").read_text())
    run_ngspice(folder, "capacitance", "\n".join([
        "majlo noise estimate: capacitances",
        f".include {header}",
        f".include {netlist}",
        "vsup vdd 0 {vdd}",
        "vmid mid 0 {vdd/2}",
        "vcmq vq 0 {vdd/2}",
        *x_load(switches),
        "vunit unit 0 dc 0 ac 1",
        "xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5",
        ".control", "set num_threads=1", "ac lin 1 1meg 1meg",
        "let cunit = abs(i(vunit)) / (2 * pi * 1e6)",
        "let cx = abs(i(vn)) / (2 * pi * 1e6)",
        "echo \"unit $&cunit\" > capacitance.dat",
        "echo \"cx $&cx\" >> capacitance.dat",
        ".endc", ".end", ""]))
    found = values(folder / "capacitance.dat", ["unit", "cx"])
    unit = found["unit"]
    core = corenet.read(Path(netlist))
    counts = corenet.groups(core, unit)
    c = {"c1": counts["c1"] * unit, "cb": counts["cb"] * unit, "co": counts["co"] * unit,
         "ca": counts["ca_small"] * unit}
    cpx = found["cx"] - c["co"]
    if cpx <= 0:
        raise MeasureError(f"capacitance on x {found['cx']:.4g} F is below Co")
    return c, corenet.parasitic(core, "j"), cpx


def trapezoid(freq, density):
    return sum((freq[k] - freq[k - 1]) * (density[k] + density[k - 1]) / 2 for k in range(1, len(freq)))


def correlated(freq, spectra):
    """Variance of one source sampled by several networks: spectra holds, for each network,
    its output noise density of that source (V/rtHz), the phase of its transfer and its instant."""
    total = []
    for k, f in enumerate(freq):
        phasor = sum(density[k] * cmath.exp(1j * (phase[k] - 2 * math.pi * f * instant))
                     for density, phase, instant in spectra)
        total.append(abs(phasor) ** 2)
    return trapezoid(freq, total)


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


def network_noise(folder, name, network):
    """Integrated noise, the ota's spectral density and the phase of its transfer, for one network."""
    lines = [".control", "set num_threads=1", "set filetype=ascii", f"alterparam ph={network}", "reset",
             f"noise v({name}) vnoise_ref {BAND} 1", "setplot noise1", f"write {name}_spectra.raw", "setplot noise2",
             f"write {name}_total.raw", "alterparam ota_ac=1", "reset",
             f"ac {BAND}", f"write {name}_ac.raw v({name})", ".endc"]
    return "\n".join(lines)


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # capacitances of this run's core
    c, cpj, cpx = capacitances(folder, header, netlist)
    k = gain_k(c, cpj, cpx)

    # each sampled quantity, input-referred, formed by noiseless controlled sources
    weight = freeze_weights(c, cpj, cpx)
    sources = [
        f"efreeze_r fr1 0 r 0 {weight['r']}",
        f"efreeze_s fr2 fr1 s1 0 {weight['s1']}",
        f"efreeze_x freeze fr2 x 0 {-weight['x']}",
        f"ephase1 phase1 0 out d {1 / 8}",
        f"ephase2 phase2 0 out 0 {1 / 64}",
    ]
    networks = {"phase1": 1, "phase2": 2, "freeze": 5}
    terms, spectra = {}, []
    for name, network in networks.items():
        run_ngspice(folder, name, deck(header, netlist, "\n".join(sources + [network_noise(folder, name, network)])))
        density = raw(folder / f"{name}_spectra.raw")
        integrated = raw(folder / f"{name}_total.raw")
        transfer = raw(folder / f"{name}_ac.raw")
        freq = [value.real for value in density.get("frequency", [])]
        ota = [key for key in density if DEVICE.match(key) and OTA in key]
        if not freq or not ota or "onoise_total" not in integrated or name not in transfer:
            raise MeasureError(f"{name}: the noise or ac run wrote no usable vectors")
        ota_density = [math.sqrt(sum(density[key][point].real ** 2 for key in ota)) for point in range(len(freq))]
        ota_power = trapezoid(freq, [value ** 2 for value in ota_density])
        total_power = integrated["onoise_total"][0].real ** 2
        if ota_power > total_power * 1.001:
            raise MeasureError(f"{name}: ota share {ota_power:.3g} above the total {total_power:.3g}")
        terms[name] = math.sqrt(max(total_power - ota_power, 0.0))
        terms[f"{name}_ota"] = math.sqrt(ota_power)
        phase = [cmath.phase(value) for value in transfer[name]]
        if len(phase) != len(freq):
            raise MeasureError(f"{name}: ac and noise grids differ")
        spectra.append((ota_density, phase, INSTANTS[name]))

    ota_combined = math.sqrt(correlated(freq, spectra))
    for name in networks:
        print(f"{name}_uv = {terms[name] * 1e6:.2f}")
        print(f"{name}_ota_uv = {terms[name + '_ota'] * 1e6:.2f}")
    print(f"ota_sampled_uv = {ota_combined * 1e6:.2f}")
    print(f"k_first_step = {k:.3f}")
    print(f"cpj_ff = {cpj * 1e15:.2f}")
    print(f"cpx_ff = {cpx * 1e15:.2f}")
    total = math.sqrt(sum(terms[name] ** 2 for name in networks) + ota_combined ** 2)
    print(f"input_uv = {total * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError) as error:
        sys.exit(f"noise: {error}")
