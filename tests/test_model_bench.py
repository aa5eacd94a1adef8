#!/usr/bin/env python3
"""Short tests of the model bench's own measurements: figures, deck assembly, parameters."""
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model_bench"


def block_figures(offset_mv, step_mv, neutral):
    return {
        "untrimmed": {"offset_mv": offset_mv, "trim_step_mv": step_mv, "zero_code": 0.0},
        "dac_neutral": {"dac_neutral_code": neutral},
        "closed_loop": {"gain_db": 20.0, "bw_khz": 500.0},
        "swing": {"high_drop_v": 0.06, "low_drop_v": 0.05},
        "short": {"source_ma": 5.2, "sink_ma": 5.4},
    }


class Figures(unittest.TestCase):
    def test_known_log(self):
        figures = model_bench.parse_figures((CASES / "untrimmed.log").read_text(),
                                            ["offset_mv", "trim_step_mv", "zero_code"], "case")
        self.assertEqual(figures["offset_mv"], 3.40956)
        self.assertEqual(figures["trim_step_mv"], 3.72152)
        self.assertEqual(figures["zero_code"], 31.0634)
        # a measure's own line with "at=" is not a figure
        self.assertNotIn("done_before_release", figures)

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "no figure zero_code"):
            model_bench.parse_figures("offset_mv = 1\ntrim_step_mv = 2\n",
                                      ["offset_mv", "trim_step_mv", "zero_code"], "case")

    def test_garbled_figure_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "not a number"):
            model_bench.parse_figures("offset_mv = 3.4x\n", ["offset_mv"], "case")
        with self.assertRaisesRegex(model_bench.BenchError, "is nan"):
            model_bench.parse_figures("offset_mv = nan\n", ["offset_mv"], "case")

    def test_error_line_fails(self):
        for line in ["error: DONE never rose", "Error: no such vector vm", "meas t_done failed!",
                     "Error: measure  t_done  (WHEN) : out of interval",
                     "doAnalyses: TRAN:  Timestep too small; time = 1e-05", "tran simulation(s) aborted"]:
            with self.assertRaises(model_bench.BenchError, msg=line):
                model_bench.parse_figures(f"code = 31\n{line}\n", ["code"], "case")

    def test_recovered_gmin_warning_passes(self):
        text = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\ncode = 31\n"
        self.assertEqual(model_bench.parse_figures(text, ["code"], "case"), {"code": 31.0})


class Parameters(unittest.TestCase):
    def test_own_offset_at_neutral_code(self):
        # 3.4 mV at code 32 with 4 mV a code and the DAC neutral at 30.5: own offset -2.6 mV
        params = model_bench.parameters(block_figures(3.4, 4.0, 30.5), 3.3)
        self.assertAlmostEqual(params["OFFSET_OWN_MV"], -2.6)
        # neutral above 32 moves it the other way
        params = model_bench.parameters(block_figures(3.4, 4.0, 33.0), 3.3)
        self.assertAlmostEqual(params["OFFSET_OWN_MV"], 7.4)

    def test_gain_from_decibels(self):
        params = model_bench.parameters(block_figures(0, 4.0, 31.5), 3.3)
        self.assertAlmostEqual(params["GAIN_VV"], 10.0)
        self.assertEqual(params["BANDWIDTH_KHZ"], 500.0)
        self.assertEqual((params["HIGH_DROP_V"], params["LOW_DROP_V"]), (0.06, 0.05))
        self.assertEqual((params["SOURCE_LIMIT_MA"], params["SINK_LIMIT_MA"]), (5.2, 5.4))

    def test_falling_step_fails(self):
        with self.assertRaisesRegex(model_bench.BenchError, "does not rise"):
            model_bench.parameters(block_figures(3.4, -4.0, 30.5), 3.3)


class Decks(unittest.TestCase):
    def test_includes_inlined_and_supplied_cells_dropped(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "cells").mkdir()
            (root / "benches").mkdir()
            (root / "cells" / "parent.spice").write_text(
                ".subckt leaf a b\nr1 a b 1k\n.ends leaf\n"
                ".subckt parent a b\nxleaf a b leaf\n.ends parent\n")
            (root / "benches" / "bench.sp").write_text(
                "bench title\n.include $ROOT/cells/parent.spice\n.model m d_cosim (simulation=\"$ROOT/x.so\")\n.end\n")
            netlist = root / "cells.spice"
            netlist.write_text(".subckt LEAF a b\nr1 a b 2k\n.ends\n")
            deck = model_bench.assemble(root / "benches" / "bench.sp", "header.spice", netlist, root)
        lines = deck.splitlines()
        self.assertEqual(lines[:3], ["bench title", ".include header.spice", f".include {netlist}"])
        self.assertIn(".subckt parent a b", lines)
        self.assertNotIn(".subckt leaf a b", lines)
        self.assertIn(f".model m d_cosim (simulation=\"{root}/x.so\")", lines)
        self.assertNotIn("$ROOT", deck)

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            (root / "bench.sp").write_text("title\n.include $ROOT/cells/none.spice\n")
            (root / "cells.spice").write_text("")
            with self.assertRaisesRegex(model_bench.BenchError, "included file missing"):
                model_bench.assemble(root / "bench.sp", "header.spice", root / "cells.spice", root)


if __name__ == "__main__":
    unittest.main()
