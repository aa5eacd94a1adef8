#!/usr/bin/env python3
"""Short tests of the sequencer's self-checking bench: a known answer, and case files it must refuse."""
import os
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PAIR = """# One pair at PW 3
mode 1
amp 63
pw 3
stim done 5
expect_pairs 1
"""


def run_bench(cases):
    """Writes each case (name to text) and runs tests/stim_bench.sh on them."""
    with tempfile.TemporaryDirectory() as work:
        paths = []
        for name, text in cases.items():
            path = os.path.join(work, f"{name}.case")
            with open(path, "w", encoding="utf-8") as handle:
                handle.write(text)
            paths.append(path)
        env = dict(os.environ, SIGNOFF_DIR=os.path.join(work, "run"))
        return subprocess.run(["sh", str(ROOT / "tests" / "stim_bench.sh"), *paths], env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                              check=False)


class KnownAnswers(unittest.TestCase):

    def passes(self, name, text, summary):
        """Runs one case that must pass, and checks its summary line."""
        result = run_bench({name: text})
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertRegex(result.stdout, rf"(?m)^case {name}: {summary}, ")
        self.assertRegex(result.stdout, r"(?m)^failures = 0$")

    def test_pair_passes(self):
        self.passes("short_pair", PAIR + "expect_cathodic 3\n", "1 pairs, cathodic 3, anodic 3, clip 0")

    # The bench runs 3 cathodic cycles, so only the expectation fails, once
    def test_wrong_expectation_counts_once(self):
        result = run_bench({"wrong_width": PAIR + "expect_cathodic 4\n"})
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertRegex(result.stdout, r"(?m)^fail wrong_width cathodic_cycles: 3 cycles, expected 4$")
        self.assertRegex(result.stdout, r"(?m)^failures = 1$")

    # An event whose stage never comes is a failure, not a skip
    def test_event_not_reached_fails(self):
        result = run_bench({"late_trip": PAIR + "clip anodic 9\n"})
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertRegex(result.stdout, r"(?m)^fail late_trip event_not_reached: clip at anodic cycle 9 never came$")
        self.assertRegex(result.stdout, r"(?m)^failures = 1$")

    # STIM and a trip may come a fraction of a cycle after the quarter cycle; the synchronisers take
    # them on the same edges, so the answer holds
    def test_delays_keep_the_answer(self):
        self.passes("delayed", PAIR.replace("stim done 5", "stim done 5 749")
                    + "clip cathodic 1 700\nexpect_cathodic 3\nexpect_clip 1\n",
                    "1 pairs, cathodic 3, anodic 3, clip 1")

    # The detector may trip outside a phase, as a pulse of one cycle that raises no CLIP
    def test_trip_outside_phase(self):
        self.passes("lead_trip", PAIR + "clip lead 1\nexpect_cathodic 3\nexpect_clip 0\n",
                    "1 pairs, cathodic 3, anodic 3, clip 0")


class RefusedCases(unittest.TestCase):

    def refused(self, name, text):
        result = run_bench({name: text})
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertIn(f"error: case {name}", result.stdout)
        self.assertNotRegex(result.stdout, r"(?m)^failures = ")

    def test_unknown_key(self):
        self.refused("unknown_key", PAIR + "pulse_width 3\n")

    def test_missing_value(self):
        self.refused("missing_value", PAIR + "stim done\n")

    def test_extra_value(self):
        self.refused("extra_value", PAIR + "pw 3 cycles\n")

    def test_garbled_number(self):
        self.refused("garbled_number", PAIR.replace("pw 3", "pw 3l"))

    def test_out_of_range(self):
        self.refused("out_of_range", PAIR.replace("amp 63", "amp 64"))

    def test_unknown_anchor(self):
        self.refused("unknown_anchor", PAIR + "set_amp middle 2 5\n")

    def test_delay_out_of_range(self):
        self.refused("delay_out_of_range", PAIR.replace("stim done 5", "stim done 5 750"))

    def test_garbled_delay(self):
        self.refused("garbled_delay", PAIR + "clip cathodic 1 7o\n")

    def test_delay_on_reset(self):
        self.refused("delay_on_reset", PAIR + "reset cathodic 1 100\n")

    def test_missing_expectation(self):
        self.refused("missing_expectation", PAIR.replace("expect_pairs 1\n", ""))

    def test_missing_case_file(self):
        with tempfile.TemporaryDirectory() as work:
            env = dict(os.environ, SIGNOFF_DIR=work)
            result = subprocess.run(["sh", str(ROOT / "tests" / "stim_bench.sh"),
                                     os.path.join(work, "none.case")], env=env,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                    check=False)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotRegex(result.stdout, r"(?m)^failures = ")


if __name__ == "__main__":
    unittest.main()
