"""Capacitor groups and wiring of the core, read from a SPICE netlist, flat or hierarchical."""
import math
import re
from pathlib import Path

from measure import MeasureError

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_SIDE = 8.5
# each group by the two nets its plates join
GROUPS = {
    "c1": ("j", "s1"),
    "cb": ("j", "r"),
    "ca_small": ("d", "out"),
    "ca_large": ("d", "r"),
    "co": ("x", "j"),
    "cm": ("r", "out"),
}
SIGNAL = {net for pair in GROUPS.values() for net in pair}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def value(word):
    match = NUMBER.match(word.lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {word!r}")
    number = float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)
    if not math.isfinite(number):
        raise MeasureError(f"not a SPICE number: {word!r}")
    return number


def subcircuits(text):
    """{name: (ports, lines)} with continuations joined and comments dropped."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def flatten(cells, name, nets, prefix, units, wires, depth=0):
    if depth > 20:
        raise MeasureError(f"subcircuit {name} nests too deep")
    ports, body = cells[name]
    if len(ports) != len(nets):
        raise MeasureError(f"subcircuit {name} has {len(ports)} ports, called with {len(nets)}")
    mapping = dict(zip(ports, nets))

    def net(word):
        return mapping.get(word, prefix + word)

    for words in body:
        kind = words[0][0]
        if kind == "c":
            if len(words) < 4:
                raise MeasureError(f"capacitor line too short: {' '.join(words)}")
            wires.append((net(words[1]), net(words[2]), value(words[3].split("=")[-1])))
        elif kind == "x":
            positional = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            model, pins = positional[-1], positional[:-1]
            copies = value(params.get("m", "1")) * value(params.get("mf", "1"))
            if model == MIM:
                if len(pins) != 2:
                    raise MeasureError(f"{words[0]}: a mim capacitor with {len(pins)} pins")
                plates = {net(pin) for pin in pins}
                if not plates & SIGNAL:
                    continue
                width, length = value(params.get("w", "0")), value(params.get("l", "0"))
                if abs(width - UNIT_SIDE) > 1e-6 or abs(length - UNIT_SIDE) > 1e-6:
                    raise MeasureError(f"{words[0]}: {width} x {length} um is not the unit capacitor")
                units.append((net(pins[0]), net(pins[1]), copies))
            elif model in cells:
                if copies != 1:
                    raise MeasureError(f"{words[0]}: a subcircuit with m")
                flatten(cells, model, [net(pin) for pin in pins], prefix + words[0] + ".", units, wires, depth + 1)


def read(path, cell="core"):
    """Unit capacitors and wiring capacitors of cell, as ([(net, net, count)], [(net, net, farads)])."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    cells = subcircuits(path.read_text())
    if cell not in cells:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    units, wires = [], []
    flatten(cells, cell, cells[cell][0], "", units, wires)
    return units, wires


def groups(core, unit):
    """Each group in units of the unit capacitor: its mim units plus the wiring between its two nets."""
    units, wires = core
    counts = {}
    for name, pair in GROUPS.items():
        members = sum(copies for first, second, copies in units if {first, second} == set(pair))
        if members == 0:
            raise MeasureError(f"no unit of {name} between {pair[0]} and {pair[1]}")
        wiring = sum(farads for first, second, farads in wires if {first, second} == set(pair))
        counts[name] = members + wiring / unit
    return counts


def parasitic(core, name):
    """Wiring on one net to every net that no group joins it to."""
    _, wires = core
    partners = {other for pair in GROUPS.values() if name in pair for other in pair if other != name}
    total = 0.0
    for first, second, farads in wires:
        if name in (first, second) and first != second:
            other = second if first == name else first
            if other not in partners:
                total += farads
    return total


def between(path, cell, first, second):
    """Wiring capacitance of cell between two of its nets (its ports by their own names)."""
    _, wires = read(path, cell)
    return sum(farads for one, other, farads in wires if {one, other} == {first, second})
