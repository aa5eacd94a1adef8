"""The committed netlists that a script writes equal the script's output."""
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PORTS = {"out", "a5", "a4", "a3", "a2", "a1", "a0", "ab5", "ab4", "ab3", "ab2", "ab1", "ab0", "on", "onb",
         "sink", "sinkb", "source", "sourceb", "nb", "pb", "vdda", "vss"}


def stim_dac_devices():
    """Instance name -> (nodes, parameters) of the committed stim_dac's kit devices."""
    devices = {}
    for line in (ROOT / "cells" / "stim_dac.spice").read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].startswith("x") and "_g5v0d10v5" in line:
            params = dict(field.split("=") for field in fields[6:])
            devices[fields[0]] = (fields[1:5], params)
    return devices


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

    def test_stim_dac_bits_are_units_at_m(self):
        devices = stim_dac_devices()
        netlist = (ROOT / "cells" / "stim_dac.spice").read_text()
        self.assertNotIn("stim_unit\n", netlist)
        for name, count in [(f"xbit{b}", 2 ** b) for b in range(6)] + [("xreference", 5)]:
            for suffix, w, l in (("", "16", "2"), ("_switch_out", "2", "0.5"), ("_switch_idle", "2", "0.5")):
                _, params = devices[name + suffix]
                self.assertEqual((params["w"], params["l"]), (w, l), name + suffix)
                self.assertNotIn("nf", params, name + suffix)
                if count > 1:
                    self.assertEqual((params["m"], params["mult"]), (str(count), str(count)), name + suffix)
                else:
                    self.assertNotIn("m", params, name + suffix)

    def test_stim_dac_bits_bench_holds_every_inner_node(self):
        inner = set()
        for nodes, _ in stim_dac_devices().values():
            inner.update(node for node in nodes if node not in PORTS)
        bench = (ROOT / "benches" / "stim_dac_bits.sp").read_text()
        probed = set(re.findall(r"^iprobe_(\w+) ", bench, re.MULTILINE))
        self.assertEqual(inner - probed, set())

    def test_dac_faults_change_generator_and_netlist_together(self):
        """Each planted DAC slip applies to the generator and its netlist, which still agree."""
        self.assertIsNotNone(shutil.which("patch"), "no patch program")
        for fault, moved in (("stim_bit5_short", "m=31 mult=31"), ("stim_mirror_short", "m=3 mult=3")):
            with self.subTest(fault=fault), tempfile.TemporaryDirectory() as work:
                (Path(work) / "cells").mkdir()
                for name in ("stim_dac.py", "stim_dac.spice"):
                    shutil.copy(ROOT / "cells" / name, Path(work) / "cells")
                applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                                         cwd=work, capture_output=True, text=True)
                self.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)
                patched = (Path(work) / "cells" / "stim_dac.spice").read_text()
                written = subprocess.run([sys.executable, "cells/stim_dac.py"], cwd=work,
                                         capture_output=True, text=True, check=True).stdout
                self.assertEqual(written, patched)
                self.assertIn(moved, patched)

if __name__ == "__main__":
    unittest.main()
