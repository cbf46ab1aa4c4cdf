import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

TOP = "majlo"
PHASE1_PIN = "p1"
PHASE1_LOAD = "sky130_fd_sc_hd__buf_1"
CASE = ROOT / "tests" / "cases" / "sequencer_on_probe.sp"


def lines(text):
    """Lines of a deck after its title, with continuations joined."""
    joined = []
    for line in text.splitlines()[1:]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def cards(text):
    """Element cards of a deck as word lists. Comments, dot cards and the control block are
    left out, and vector brackets are dropped."""
    found, control = [], False
    for line in lines(text):
        words = line.replace("[", " ").replace("]", " ").split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif not control and head[0].isalpha():
            found.append(words)
    return found


def top_ports():
    for line in lines("\n" + (ROOT / "design" / "majlo.spice").read_text()):
        words = line.split()
        if words[:2] == [".subckt", TOP]:
            return words[2:]
    raise AssertionError(f"design/majlo.spice has no .subckt {TOP}")


def top_instances(deck):
    return [words for words in cards(deck) if words[0].lower().startswith("x") and words[-1] == TOP]


def decks():
    """Every bench that instantiates the top level, with the deck that the model bench writes."""
    found = {path.name: path.read_text() for path in sorted((ROOT / "benches").glob("*.sp"))}
    found["model.py"] = model.transfer_deck("header.spice", "netlist.spice")
    return {name: text for name, text in found.items() if top_instances(text)}


def inner_connections(deck):
    """Element cards that connect to a net inside the top-level instance."""
    prefixes = tuple(words[0].lower() + "." for words in top_instances(deck))
    return [words for words in cards(deck) if any(word.lower().startswith(prefixes) for word in words[1:])]


def phase1_loads(deck, ports):
    """The phase-1 net and the cards on it, other than the instance itself."""
    instance = top_instances(deck)[0]
    net = instance[1 + ports.index(PHASE1_PIN)]
    return net, [words for words in cards(deck) if words[0] != instance[0] and net in words[1:]]


class SequencerOnPins(unittest.TestCase):
    def test_testmode_reaches_no_net_inside(self):
        text = (ROOT / "benches" / "testmode.sp").read_text()
        self.assertEqual(len(top_instances(text)), 1)
        self.assertEqual(inner_connections(text), [])

    def test_clock_from_inside_is_found(self):
        found = inner_connections(CASE.read_text())
        self.assertEqual([words[0] for words in found], ["xclkbuf"])


class TopLevelInstances(unittest.TestCase):
    def test_benches_found(self):
        self.assertLessEqual({"testmode.sp", "transfer.sp", "offset.sp", "supply.sp", "model.py"}, set(decks()))

    def test_every_pin_connected(self):
        ports = top_ports()
        self.assertIn(PHASE1_PIN, ports)
        for name, text in dict(decks(), case=CASE.read_text()).items():
            for instance in top_instances(text):
                with self.subTest(bench=name):
                    self.assertEqual(len(instance) - 2, len(ports))

    def test_phase1_drives_one_kit_buffer(self):
        ports = top_ports()
        for name, text in decks().items():
            with self.subTest(bench=name):
                net, loads = phase1_loads(text, ports)
                self.assertEqual(len(loads), 1, loads)
                self.assertEqual(loads[0][-1], PHASE1_LOAD)
                self.assertEqual(loads[0][1], net)
                self.assertIn("sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", text)

    def test_second_load_is_found(self):
        _, loads = phase1_loads(CASE.read_text(), top_ports())
        self.assertEqual([words[0] for words in loads], ["xload"])


if __name__ == "__main__":
    unittest.main()
