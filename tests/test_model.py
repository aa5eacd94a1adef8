#!/usr/bin/env python3
"""Short tests of the real-number model, its records and the logic's two benches, in Icarus."""
import math
import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = [str(ROOT / "model" / "errand_stim_rnm.sv"), str(ROOT / "rtl" / "sar_cal.sv")]
BENCH_INPUTS = ROOT / "tests" / "cases" / "sar_bench_inputs"

# Model defaults used in the known answers
OFFSET_OWN_MV = -0.059
TRIM_STEP_MV = 3.72
DAC_NEUTRAL_CODE = 31.07
GAIN_VV = 9.977
BANDWIDTH_KHZ = 672.1


def simulate(top, bench, overrides=()):
    """Compile and run one bench; returns its output, which must end normally."""
    with tempfile.TemporaryDirectory() as work:
        vvp = os.path.join(work, "sim.vvp")
        flags = [f"-P{top}.{key}={value}" for key, value in overrides]
        subprocess.run(["iverilog", "-g2012", "-s", top, *flags, "-o", vvp,
                        str(ROOT / "model" / bench), *MODEL], check=True)
        result = subprocess.run(["vvp", "-n", vvp], stdout=subprocess.PIPE, text=True, check=True)
    return result.stdout


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def offset_mv(code, own=OFFSET_OWN_MV):
    return own + TRIM_STEP_MV * (code - DAC_NEUTRAL_CODE)


def run_script(script, *args, env_dir):
    env = dict(os.environ, SIGNOFF_DIR=env_dir)
    return subprocess.run(["sh", str(ROOT / "tests" / script), *args], env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


class Calibration(unittest.TestCase):
    def calibrate(self, **overrides):
        return figures(simulate("errand_stim_cal_tb", "calibrate_tb.sv", overrides.items()))

    def test_typical(self):
        # highest code whose offset is not above zero: 31 (crossing at 31.09)
        result = self.calibrate()
        self.assertEqual(result["model_code"], 31)
        self.assertAlmostEqual(result["model_offset_mv"], offset_mv(31), delta=0.01)
        # released on the 50th edge after the release of reset, which came 250 ns before an edge
        self.assertAlmostEqual(result["model_cal_time_us"], 49.75, delta=0.001)

    def test_one_step_moves_one_code(self):
        self.assertEqual(self.calibrate(OFFSET_OWN_MV=OFFSET_OWN_MV + TRIM_STEP_MV)["model_code"], 30)
        self.assertEqual(self.calibrate(OFFSET_OWN_MV=OFFSET_OWN_MV - TRIM_STEP_MV)["model_code"], 32)

    def test_saturates_at_both_ends(self):
        high = self.calibrate(OFFSET_OWN_MV=200)
        self.assertEqual(high["model_code"], 0)
        self.assertAlmostEqual(high["model_offset_mv"], offset_mv(0, 200), delta=0.05)
        low = self.calibrate(OFFSET_OWN_MV=-200)
        self.assertEqual(low["model_code"], 63)
        self.assertAlmostEqual(low["model_offset_mv"], offset_mv(63, -200), delta=0.05)


class Settling(unittest.TestCase):
    def test_step_both_ways(self):
        tau_us = 1e3 / (2 * math.pi * BANDWIDTH_KHZ)
        for step_v in (0.02, -0.02):
            result = figures(simulate("errand_stim_settle_tb", "settle_tb.sv", [("INPUT_STEP_V", step_v)]))
            self.assertAlmostEqual(result["step_out_mv"], GAIN_VV * step_v * 1e3 + offset_mv(31), delta=0.1)
            # one pole: 1% after ln(100) time constants, 1 mV of 200 mV after ln(200)
            self.assertAlmostEqual(result["step_to_1pct_us"], math.log(100) * tau_us, delta=0.05)
            self.assertAlmostEqual(result["step_to_1mv_us"], math.log(199.5) * tau_us, delta=0.05)
            # about 200 mV across the 1 kohm access, either way
            self.assertAlmostEqual(result["step_peak_current_ma"], 0.2, delta=0.01)


class Sweep(unittest.TestCase):
    def test_ends_saturate(self):
        rows = [line.split() for line in simulate("errand_stim_sweep_tb", "sweep_tb.sv").splitlines()
                if re.match(r"^\s+-?\d", line)]
        table = {float(row[0]): (int(row[2]), float(row[3]), int(row[4])) for row in rows}
        self.assertEqual(table[-150.0][0], 63)
        self.assertEqual(table[-150.0][2], 1)
        self.assertEqual(table[150.0][0], 0)
        self.assertEqual(table[150.0][2], 1)
        # untrimmed 0 mV at the neutral code
        self.assertEqual(table[0.0], (31, round(offset_mv(31, own=0.0), 3), 0))


class LogicBenches(unittest.TestCase):
    def test_bad_case_files_fail(self):
        for name in ["garbled_number", "trailing_text", "unknown_key", "missing_expect",
                     "half_clock_stop", "fractional_code", "fractional_edge"]:
            with tempfile.TemporaryDirectory() as work:
                result = run_script("sar_bench.sh", str(BENCH_INPUTS / f"{name}.case"), env_dir=work)
            self.assertNotEqual(result.returncode, 0, name)
            self.assertIn(f"error: case {name}", result.stdout)
            self.assertNotRegex(result.stdout, r"(?m)^failures = ")

    def test_missing_case_file_fails(self):
        with tempfile.TemporaryDirectory() as work:
            result = run_script("sar_bench.sh", str(BENCH_INPUTS / "none.case"), env_dir=work)
        self.assertNotEqual(result.returncode, 0)

    def test_wrong_expectation_counts_once(self):
        with tempfile.TemporaryDirectory() as work:
            result = run_script("sar_bench.sh", str(BENCH_INPUTS / "wrong_expect.case"), env_dir=work)
        self.assertEqual(result.returncode, 0)
        self.assertRegex(result.stdout, r"(?m)^fail wrong_expect code_expected: code 31, expected 33$")
        self.assertRegex(result.stdout, r"(?m)^failures = 1$")

    def test_reset_counts_known_unknowns(self):
        with tempfile.TemporaryDirectory() as work:
            result = run_script("sar_reset.sh", str(ROOT / "tests" / "cases" / "sar_reset" / "unknown_three.sv"),
                                env_dir=work)
        self.assertEqual(result.returncode, 0)
        self.assertRegex(result.stdout, r"(?m)^unknown_outputs = 3$")

    def test_reset_without_done_fails(self):
        with tempfile.TemporaryDirectory() as work:
            result = run_script("sar_reset.sh", str(ROOT / "tests" / "cases" / "sar_reset" / "never_done.sv"),
                                env_dir=work)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotRegex(result.stdout, r"(?m)^unknown_outputs = ")

    def test_reset_without_logic_fails(self):
        with tempfile.TemporaryDirectory() as work:
            result = run_script("sar_reset.sh", os.path.join(work, "none.sv"), env_dir=work)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
