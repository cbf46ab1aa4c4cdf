import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the loop network holds its switches at dc, with the inputs straight on pd and set
RENAMED = {"pdsel": "pd", "setsel": "set", "p1e": "p1", "p1eb": "p1b"}


def switches(path, rename=None):
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("xs_"):
            found[words[0]] = [(rename or {}).get(word, word) for word in words[1:]]
    return found


class LoopNetwork(unittest.TestCase):
    def test_switches_match_the_amplifier(self):
        amp = switches(ROOT / "design" / "amp.spice", RENAMED)
        network = switches(ROOT / "benches" / "network.inc")
        self.assertTrue(amp)
        self.assertEqual(network, amp)


if __name__ == "__main__":
    unittest.main()
