"""The committed netlists that a script writes equal the script's output."""
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class GeneratedNetlists(unittest.TestCase):
    def test_stim_dac(self):
        written = subprocess.run([sys.executable, str(ROOT / "cells" / "stim_dac.py")], capture_output=True,
                                 text=True, check=True).stdout
        self.assertEqual(written, (ROOT / "cells" / "stim_dac.spice").read_text())

    def test_stim_dac_sizes_move_the_netlist(self):
        written = subprocess.run([sys.executable, str(ROOT / "cells" / "stim_dac.py"), "cp_w=5"], capture_output=True,
                                 text=True, check=True).stdout
        self.assertNotEqual(written, (ROOT / "cells" / "stim_dac.spice").read_text())
        self.assertIn("xcascode_p_diode cascode_p cascode_p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2", written)


if __name__ == "__main__":
    unittest.main()
