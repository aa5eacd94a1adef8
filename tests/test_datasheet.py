"""Tests of the report reader, the datasheet generator and the curve reader, on hand-made reports."""
import json
import shutil
import struct
import sys
import tempfile
import unittest
import zlib
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
import plot_curves  # noqa: E402
import results_table  # noqa: E402
from results_table import ReportError, load_report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"
CIRCUIT = CASES / "circuit.toml"
STAGE = CASES / "stage.toml"
CURRENT = CASES / "current.toml"

# A stim sequencer's RTL cut down to what the generator reads
SMALL_SEQUENCER = """module stim_seq (
    input  logic       clk,
    input  logic [5:0] amp,
    input  logic [7:0] pw
);
  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [8:0] LEAD_LAST = 9'd5;
  localparam logic [8:0] GAP_LAST = 9'd2;
  localparam logic [8:0] BALANCE_LAST = 9'd99;
  logic [2:0] mode_sync, stim_sync;
endmodule
"""


def png(chunks):
    """A PNG file's bytes from (kind, body) chunks, without image data."""
    data = b"\x89PNG\r\n\x1a\n"
    for kind, body in chunks + [(b"IEND", b"")]:
        data += struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))
    return data


class CaseCopy:
    """A scratch copy of the hand-made reports, to damage one file."""

    def __enter__(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.root = Path(self.scratch.name)
        shutil.copytree(CASES / "circuit", self.root / "circuit")
        shutil.copytree(CASES / "stage", self.root / "stage")
        shutil.copytree(CASES / "current", self.root / "current")
        return self.root

    def __exit__(self, *_):
        self.scratch.cleanup()


def section(text, title):
    """A datasheet section's text, from its heading to the next one of the same level."""
    start = text.index(f"\n## {title}\n")
    end = text.find("\n## ", start + 1)
    return text[start:] if end < 0 else text[start:end]


def edit(path, old, new):
    text = path.read_text()
    if old not in text:
        raise AssertionError(f"{old!r} not in {path}")
    path.write_text(text.replace(old, new, 1))


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.circuit = load_report(CIRCUIT, CASES / "circuit")
        self.stage = load_report(STAGE, CASES / "stage")

    def table_row(self, about):
        rows = [row for row in datasheet.results_rows(self.circuit) + datasheet.results_rows(self.stage) if row[0] == about]
        self.assertEqual(len(rows), 1)
        return rows[0]

    def test_maximum_before_minimum(self):
        # slow_cold 10.3 comes before fast_hot 9.7
        self.assertEqual(self.table_row("Closed-loop gain")[3:8], ["9.5 to 10.5", "9.700", "10.00", "10.30", ""])

    def test_minimum_before_maximum(self):
        # slow_cold 49 comes before fast_hot 57
        self.assertEqual(self.table_row("Calibration time")[3:8], ["<= 100", "49.00", "51.00", "57.00", ""])

    def test_negative_minimum(self):
        self.assertEqual(self.table_row("Offset at code 32")[4:7], ["-2.000", "3.000", "6.000"])

    def test_mismatch_kept_apart(self):
        row = self.table_row("Offset after calibration, mismatch set")
        self.assertEqual(row[4:8], ["", "", "", "0.5000 to 2.500 (3 runs)"])
        self.assertEqual(self.table_row("Offset at code 32, sigma")[7], "sigma 20.00 (3 runs)")

    def test_sources(self):
        self.assertEqual(self.table_row("Closed-loop gain")[8], "schematic, output stage extracted")
        self.assertEqual(self.table_row("POR release")[8], "schematic")
        self.assertEqual(self.table_row("Stage output impedance")[8], "extracted layout")

    def test_row_not_measured_is_listed(self):
        row = self.table_row("Final trim code, model against transistors")
        self.assertEqual(row[4:9], ["", "", "", "", ""])
        self.assertEqual(row[9], "not measured, open: the model is not built yet")

    def test_stretch_and_met(self):
        self.assertEqual(self.table_row("Offset at code 32")[9], "measured (stretch)")
        self.assertEqual(self.table_row("Closed-loop gain")[9], "met")

    def test_identity(self):
        self.assertEqual((self.circuit.name, self.circuit.version, self.circuit.verdict), ("demo_circuit", "1.6c", "OPEN"))
        self.assertEqual(len(self.circuit.digest), 12)

    def test_figures_from_rows_and_logs(self):
        self.assertEqual(self.circuit.figure("untrimmed.offset_mv", "slow_cold"), -2.0)
        self.assertEqual(self.circuit.figure("untrimmed.trim_step_mv", "fast_hot"), 4.2)
        self.assertEqual(self.circuit.figure("top.code", "slow_cold"), 32)
        self.assertIsNone(self.circuit.figure("model.offset_own_mv", "typical"))
        self.assertIsNone(self.circuit.figure("untrimmed.offset_own_mv", "typical"))

    def test_readme_table(self):
        lines = results_table.readme_table(self.circuit)
        self.assertEqual(lines[0], "| Row | Limit | typical | slow_cold | fast_hot | mismatch set (3 runs, typical) | Status |")
        self.assertIn("| Closed-loop gain | 9.5 to 10.5 V/V | 10.00 | 10.30 | 9.700 |  | met with the output stage extracted |", lines)
        self.assertIn("| POR release | 2.4 to 2.9 V | 2.600 | 2.500 | 2.700 |  | met on the schematic |", lines)

    def test_datasheet(self):
        text = datasheet.write(self.circuit, self.stage, "circuit", "stage")
        self.assertTrue(text.startswith("# Errand-Stim datasheet\n\nThis file is generated by `doc/datasheet.py`"))
        self.assertIn("| typical | 2.450 V | 31 | 51.00 us |", text)
        self.assertIn("| fast_hot | 6.000 mV | 4.200 mV | 30.40 | not in this report | not in this report |", text)
        self.assertIn("sigma of 20.00 mV over 3 runs", text)
        self.assertIn("configuration demo_circuit, verdict OPEN", text)
        self.assertIn("| `output_stage.area_um2` | 23,762 |", text)
        self.assertIn("1 of the 7 rows is not measured yet", text)

    def test_generator_end_to_end(self):
        with tempfile.TemporaryDirectory() as scratch:
            output = Path(scratch) / "datasheet.md"
            datasheet.main([str(CIRCUIT), str(CASES / "circuit"), str(STAGE), str(CASES / "stage"), str(output)])
            text = output.read_text()
        headings = [line[3:] for line in text.splitlines() if line.startswith("## ")]
        self.assertEqual(headings, ["Design", "Pins", "Operating conditions", "Start-up", "Current mode",
                                    "Offset before and after calibration", "Whole-circuit results", "Output stage results", "Plots"])
        pins = [line.split(" | ")[0][2:] for line in section(text, "Pins").splitlines() if line.startswith("| ")][1:]
        self.assertEqual(pins[-7:], ["DONE", "MODE", "STIM", "AMP[5:0]", "PW[7:0]", "BUSY", "CLIP"])
        self.assertIn("| CLK | input | VLOGIC | 1 MHz | clock of the search and the stim sequencer |", text)
        self.assertIn("`rtl/errand_logic.sv` (the search `rtl/sar_cal.sv` and the stim sequencer `rtl/stim_seq.sv`)", text)
        mode = section(text, "Current mode")
        self.assertIn("| Gap: the array back into the mirror's diode | 8 | 4 + PW |", mode)
        self.assertIn("| BUSY low: the next STIM can be accepted |  | 525 + 2 PW |", mode)
        self.assertIn("### Driving a pulse pair", mode)
        self.assertIn("accepted on the third rising edge of CLK after STIM rises", mode)
        self.assertIn("The whole-circuit report holds no row of the current mode.", mode)
        self.assertNotIn("under Current mode", section(text, "Whole-circuit results"))

    def test_model_figures_when_present(self):
        with CaseCopy() as root:
            folder = root / "circuit" / "spec" / "model" / "typical"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("offset_own_mv = 1.25\ndac_neutral_code = 31.5\n")
            circuit = load_report(CIRCUIT, root / "circuit")
            text = datasheet.write(circuit, self.stage, "circuit", "stage")
        self.assertIn("| typical | 3.000 mV | 3.700 mV | 31.10 | 1.250 mV | 31.50 |", text)

    def test_start_up_sequence_from_the_logic(self):
        sequence = datasheet.read_sequence(ROOT / "rtl" / "sar_cal.sv")
        self.assertEqual(sequence, {"wait": 16, "bits": 6, "cycles": 5, "enable": 47, "release": 48})

    def test_png_text(self):
        with tempfile.TemporaryDirectory() as scratch:
            path = Path(scratch) / "plot.png"
            path.write_bytes(png([(b"tEXt", b"Description\0zout bench at typical")]))
            self.assertEqual(datasheet.png_text(path), {"Description": "zout bench at typical"})

    def test_curve_columns(self):
        with tempfile.TemporaryDirectory() as scratch:
            path = Path(scratch) / "zout.txt"
            path.write_text(" frequency  zmag \n 1.0e3  0.5 \n 1.0e5  9.25 \n")
            columns = plot_curves.read_columns(path, ["frequency", "zmag"])
        self.assertEqual(columns, {"frequency": [1000.0, 100000.0], "zmag": [0.5, 9.25]})


class TypicalColumn(unittest.TestCase):
    """A row with several conditions at the typical corner shows their range, in either order."""

    def test_several_conditions_give_their_range(self):
        self.assertEqual(datasheet.typical_text([0.9, 0.3, 0.06]), "0.06000 to 0.9000")
        self.assertEqual(datasheet.typical_text([0.06, 0.3, 0.9]), "0.06000 to 0.9000")

    def test_one_condition(self):
        self.assertEqual(datasheet.typical_text([2.5]), "2.500")

    def test_no_value(self):
        self.assertEqual(datasheet.typical_text([]), "")


class CurrentMode(unittest.TestCase):
    def setUp(self):
        self.report = load_report(CURRENT, CASES / "current")
        self.stage = load_report(STAGE, CASES / "stage")

    def table_row(self, about):
        rows = [row for row in datasheet.results_rows(self.report) if row[0] == about]
        self.assertEqual(len(rows), 1)
        return rows[0]

    def test_sequence_from_the_logic(self):
        sequence = datasheet.read_stim_sequence(ROOT / "rtl" / "stim_seq.sv")
        self.assertEqual(sequence, {"lead": 4, "gap": 8, "balance": 512, "sync": 2, "amp_bits": 6, "pw_bits": 8})

    def test_sequence_from_a_small_text(self):
        with tempfile.TemporaryDirectory() as scratch:
            path = Path(scratch) / "stim_seq.sv"
            path.write_text(SMALL_SEQUENCER)
            sequence = datasheet.read_stim_sequence(path)
            self.assertEqual(sequence, {"lead": 6, "gap": 3, "balance": 100, "sync": 3, "amp_bits": 6, "pw_bits": 8})
            with mock.patch.object(datasheet, "STIM_RTL", path):
                text = datasheet.write(self.report, self.stage, "current", "stage")
        mode = section(text, "Current mode")
        self.assertIn("| Cathodic phase: the array sinks from OUT through S_c | PW, fewer after a compliance trip | 6 |", mode)
        self.assertIn("| Gap: the array back into the mirror's diode | 3 | 6 + PW |", mode)
        self.assertIn("| Anodic phase: the mirror sources into OUT through S_a | as many as the cathodic phase ran | 9 + PW |", mode)
        self.assertIn("| Array off, output stage enabled with VM still clamped | 1 | 9 + 2 PW |", mode)
        self.assertIn("BUSY falls at its end | 100 | 10 + 2 PW |", mode)
        self.assertIn("| BUSY low: the next STIM can be accepted |  | 110 + 2 PW |", mode)
        self.assertIn("keeps BUSY high for 270 us", mode)
        self.assertIn("a three-flip-flop synchroniser, so the pair is accepted on the fourth rising edge", mode)
        self.assertIn("until BUSY is high, five cycles at least", mode)

    def test_rows_with_conditions(self):
        row = self.report.row("stim_long_mismatch")
        self.assertEqual(row.values, [("typical", "typical amp_gap=63 pw=255 pw_gap=255", 0.42),
                                      ("slow_cold", "slow_cold amp_gap=63 pw=255 pw_gap=255", 0.61),
                                      ("fast_hot", "fast_hot amp_gap=63 pw=255 pw_gap=255", 0.35)])
        self.assertEqual(self.table_row("Charge mismatch, PW 255")[1:8],
                         ["`stim.mismatch_pct` at pw=255, amp_gap=63, pw_gap=255", "%", "<= 1", "0.3500", "0.4200", "0.6100", ""])
        # the plain run's figure comes from its log, not from the run at the row's conditions
        self.assertEqual(self.report.figure("stim.mismatch_pct", "slow_cold"), 0.31)
        self.assertEqual(self.report.figure("stim.charge_cathodic_nc", "slow_cold"), 39.2)

    def test_rows_at_some_corners(self):
        self.assertEqual(self.table_row("CLIP low, PW 255")[1:8],
                         ["`stim.clip_high` at pw=255, amp_gap=63, pw_gap=255; fast_hot only", "", "<= 0", "0.000", "", "0.000", ""])
        self.assertEqual(self.table_row("CLIP high, PW 255")[1:7],
                         ["`stim.clip_high` at pw=255, amp_gap=63, pw_gap=255; typical and slow_cold only", "", ">= 1",
                          "1.000", "1.000", "1.000"])
        self.assertEqual(self.table_row("Idle current")[1:7], ["`stim.idle_ma`, typical only", "mA", "<= 1.0", "", "0.4100", ""])
        lines = results_table.readme_table(self.report)
        self.assertEqual(lines[0], "| Row | Limit | typical | slow_cold | fast_hot | mismatch set (2 runs, typical) | Status |")
        self.assertIn("| CLIP low, PW 255 | <= 0 |  |  | 0.000 |  | met with the output stage extracted |", lines)

    def test_samples_at_conditions(self):
        row = self.report.row("stim_dac_mismatch")
        self.assertEqual(row.sample_groups, {("typical", " amp=1"): [0.3, 0.5], ("typical", " amp=32"): [0.2, 0.1]})
        self.assertEqual(self.table_row("Charge mismatch, short pulses, mismatch set")[7:9],
                         ["0.1000 to 0.5000 (2 runs at each of 2 conditions)", "schematic"])
        self.assertEqual(self.table_row("Charge mismatch, short pulses, sigma")[7],
                         "sigma 0.07071 to 0.1414 (2 runs at each of 2 conditions)")
        with self.assertRaisesRegex(ReportError, "2 statistics"):
            self.report.row("stim_dac_mismatch_sigma").statistic

    def test_logic_simulation(self):
        self.assertEqual(results_table.OWN_SOURCES["stim_bench"], "logic simulation")
        self.assertEqual(self.report.row("stim_bench").netlists, {"configured"})
        self.assertEqual(self.table_row("Sequencer bench, failed checks")[1:10],
                         ["`stim_bench.failures`", "", "<= 0", "", "0.000", "", "", "logic simulation", "met"])

    def test_pending_rows(self):
        self.assertEqual(self.table_row("Watchdog trip")[9], "not measured, open: the watchdog bench is not built yet")
        self.assertEqual(self.table_row("Residual")[9], "missed, listed as open: balancing is too short at slow_cold")

    def test_mode_rows_in_their_own_table(self):
        self.assertEqual([row.name for row in self.report.rows if datasheet.is_current_mode(row)],
                         ["stim_charge", "stim_residual", "stim_long_mismatch", "stim_long_clipped", "stim_long_not_clipped",
                          "stim_idle_current", "stim_dac_mismatch", "stim_dac_mismatch_sigma", "dac_dnl", "watchdog_trip",
                          "stim_bench"])
        text = datasheet.write(self.report, self.stage, "current", "stage")
        mode, whole = section(text, "Current mode"), section(text, "Whole-circuit results")
        for about in ("Cathodic charge", "CLIP low, PW 255", "DNL", "Watchdog trip", "Sequencer bench, failed checks"):
            self.assertIn(f"\n| {about} |", mode)
            self.assertNotIn(f"\n| {about} |", whole)
        for about in ("Calibration time", "Offset at code 32, sigma"):
            self.assertIn(f"\n| {about} |", whole)
            self.assertNotIn(f"\n| {about} |", mode)
        self.assertIn("1 of the 11 rows is not measured yet", mode)
        self.assertIn("2 of the 2 rows are not measured yet", whole)
        self.assertIn("The current mode's rows are under Current mode.", whole)
        self.assertIn("| typical | not in this report | not in this report | not in this report |", section(text, "Start-up"))

    def test_generator_end_to_end(self):
        with tempfile.TemporaryDirectory() as scratch:
            output = Path(scratch) / "datasheet.md"
            datasheet.main([str(CURRENT), str(CASES / "current"), str(STAGE), str(CASES / "stage"), str(output)])
            text = output.read_text()
        self.assertIn("configuration demo_current, verdict OPEN", text)
        self.assertIn("| Sequencer bench, failed checks | `stim_bench.failures` |", section(text, "Current mode"))


class Failures(unittest.TestCase):
    def assertFails(self, damage, message, config=CIRCUIT, name="circuit"):
        with CaseCopy() as root:
            damage(root)
            with self.assertRaisesRegex(ReportError, message):
                load_report(config, root / name)

    def test_missing_report(self):
        self.assertFails(lambda root: (root / "circuit" / "report.json").unlink(), "no report")

    def test_garbled_report(self):
        self.assertFails(lambda root: edit(root / "circuit" / "report.json", '"version"', '"version'), "unreadable JSON")

    def test_missing_spec_section(self):
        def damage(root):
            path = root / "circuit" / "report.json"
            report = json.loads(path.read_text())
            del report["checks"]["spec"]
            path.write_text(json.dumps(report))
        self.assertFails(damage, "no section spec")

    def test_missing_row_item(self):
        self.assertFails(lambda root: edit(root / "circuit" / "report.json", '"name": "cal_time"', '"name": "cal_tim"'),
                         "no spec item cal_time")

    def test_missing_values_table(self):
        self.assertFails(lambda root: (root / "circuit" / "spec" / "values.csv").unlink(), "no table of values")

    def test_garbled_figure(self):
        self.assertFails(lambda root: edit(root / "circuit" / "spec" / "values.csv", "9.7,", "9..7,"), "not a number")

    def test_empty_figure(self):
        self.assertFails(lambda root: edit(root / "circuit" / "spec" / "values.csv", "9.7,", ","), "not a number")

    def test_short_line(self):
        self.assertFails(lambda root: edit(root / "circuit" / "spec" / "values.csv", "9.7,V/V,schematic", "9.7,V/V"),
                         "wrong number of fields")

    def test_unparsed_place(self):
        self.assertFails(lambda root: edit(root / "circuit" / "spec" / "values.csv", "typical sample 2", "typical run 2"),
                         "unparsed place")

    def test_unknown_corner(self):
        self.assertFails(lambda root: edit(root / "circuit" / "spec" / "values.csv", "gain,fast_hot", "gain,fast_cold"),
                         "unknown corner")

    def test_wrong_unit(self):
        self.assertFails(lambda root: edit(root / "circuit" / "spec" / "values.csv", "51.0,us", "51.0,ms"), "unit")

    def test_values_of_another_run(self):
        self.assertFails(lambda root: edit(root / "circuit" / "report.json", '"spec.gain": 10.3', '"spec.gain": 10.4'),
                         "another run")

    def test_report_of_another_configuration(self):
        self.assertFails(lambda root: None, "not of demo_circuit", config=CIRCUIT, name="stage")

    def test_missing_stretch_note(self):
        self.assertFails(lambda root: edit(root / "circuit" / "report.json", "stretch row untrimmed_offset,", "row untrimmed_offset,"),
                         "no note on stretch row untrimmed_offset")

    def test_missing_netlist(self):
        self.assertFails(lambda root: shutil.rmtree(root / "circuit" / "spec" / "por"), "no run folder with a netlist for bench por")

    def test_garbled_log_figure(self):
        with CaseCopy() as root:
            edit(root / "circuit" / "spec" / "untrimmed" / "typical" / "run.log", "zero_code = 31.1", "zero_code = 31..1")
            circuit = load_report(CIRCUIT, root / "circuit")
            with self.assertRaisesRegex(ReportError, "not a number"):
                circuit.figure("untrimmed.zero_code", "typical")

    def test_missing_log(self):
        with CaseCopy() as root:
            (root / "circuit" / "spec" / "top" / "typical" / "run.log").unlink()
            circuit = load_report(CIRCUIT, root / "circuit")
            with self.assertRaisesRegex(ReportError, "without its log"):
                circuit.figure("top.code", "typical")

    def test_generator_exits_and_writes_nothing(self):
        with CaseCopy() as root:
            (root / "stage" / "report.json").unlink()
            output = root / "datasheet.md"
            with self.assertRaises(SystemExit) as caught:
                datasheet.main([str(CIRCUIT), str(root / "circuit"), str(STAGE), str(root / "stage"), str(output)])
            self.assertIn("no report", str(caught.exception.code))
            self.assertFalse(output.exists())

    def test_damaged_png(self):
        with tempfile.TemporaryDirectory() as scratch:
            path = Path(scratch) / "plot.png"
            data = bytearray(png([(b"tEXt", b"Description\0zout bench")]))
            data[20] ^= 1
            path.write_bytes(bytes(data))
            with self.assertRaisesRegex(ReportError, "damaged"):
                datasheet.png_text(path)
            path.write_bytes(b"GIF89a")
            with self.assertRaisesRegex(ReportError, "not a PNG"):
                datasheet.png_text(path)

    def test_garbled_logic(self):
        with tempfile.TemporaryDirectory() as scratch:
            path = Path(scratch) / "sar_cal.sv"
            text = (ROOT / "rtl" / "sar_cal.sv").read_text()
            path.write_text(text.replace("RELEASE_EDGE = 6'd48", "RELEASE_EDGE = 48"))
            with self.assertRaisesRegex(ReportError, "no RELEASE_EDGE"):
                datasheet.read_sequence(path)
            path.write_text(text.replace("ENABLE_EDGE = 6'd47", "ENABLE_EDGE = 6'd46"))
            with self.assertRaisesRegex(ReportError, "do not divide"):
                datasheet.read_sequence(path)

    def test_conditions_of_another_run(self):
        self.assertFails(lambda root: edit(root / "current" / "spec" / "values.csv", "typical amp_gap=63 pw=255 pw_gap=255,0.42",
                                           "typical amp_gap=63 pw=254 pw_gap=255,0.42"),
                         "conditions 'amp_gap=63 pw=254 pw_gap=255' where row stim_long_mismatch has 'amp_gap=63 pw=255 pw_gap=255'",
                         config=CURRENT, name="current")

    def test_conditions_missing(self):
        self.assertFails(lambda root: edit(root / "current" / "spec" / "values.csv", "typical amp=32 sample 1", "typical sample 1"),
                         "row stim_dac_mismatch has 'amp=1' or 'amp=32'", config=CURRENT, name="current")

    def test_statistic_of_another_run(self):
        self.assertFails(lambda root: edit(root / "current" / "spec" / "values.csv", "typical amp=32, sigma", "typical amp=16, sigma"),
                         "another run", config=CURRENT, name="current")

    def test_value_outside_the_row_corners(self):
        self.assertFails(lambda root: edit(root / "current" / "spec" / "values.csv", "stim_long_not_clipped,fast_hot",
                                           "stim_long_not_clipped,typical"),
                         "measured at typical, outside its corners", config=CURRENT, name="current")

    def test_garbled_stim_logic(self):
        with tempfile.TemporaryDirectory() as scratch:
            path = Path(scratch) / "stim_seq.sv"
            for old, new, message in (
                ("LEAD_LAST = 9'd5", "LEAD_LAST = 5", "no LEAD_LAST"),
                ("  localparam logic [8:0] GAP_LAST = 9'd2;\n", "", "no GAP_LAST"),
                ("BALANCE_LAST", "BALANCE_END", "no BALANCE_LAST"),
                ("mode_sync, stim_sync", "mode_sync, start_sync", "no stim_sync"),
                ("[7:0] pw", "[7:0] width", "no pw input"),
            ):
                self.assertIn(old, SMALL_SEQUENCER)
                path.write_text(SMALL_SEQUENCER.replace(old, new))
                with self.assertRaisesRegex(ReportError, message):
                    datasheet.read_stim_sequence(path)

    def test_pins_against_the_logic(self):
        circuit, stage = load_report(CIRCUIT, CASES / "circuit"), load_report(STAGE, CASES / "stage")
        with tempfile.TemporaryDirectory() as scratch:
            path = Path(scratch) / "stim_seq.sv"
            path.write_text(SMALL_SEQUENCER.replace("[5:0] amp", "[6:0] amp"))
            with mock.patch.object(datasheet, "STIM_RTL", path), self.assertRaisesRegex(ReportError, "amp has 7 bits"):
                datasheet.write(circuit, stage, "circuit", "stage")

    def test_garbled_curve(self):
        with tempfile.TemporaryDirectory() as scratch:
            path = Path(scratch) / "zout.txt"
            path.write_text(" frequency  zmag \n 1.0e3  0.5 \n 1.0e5  nine \n")
            with self.assertRaisesRegex(plot_curves.CurveError, "not a number"):
                plot_curves.read_columns(path, ["frequency", "zmag"])
            path.write_text(" frequency  gain \n 1.0e3  0.5 \n 1.0e5  9.25 \n")
            with self.assertRaisesRegex(plot_curves.CurveError, "columns"):
                plot_curves.read_columns(path, ["frequency", "zmag"])
            with self.assertRaisesRegex(plot_curves.CurveError, "no curve"):
                plot_curves.read_columns(Path(scratch) / "absent.txt", ["frequency", "zmag"])


if __name__ == "__main__":
    unittest.main()
