#!/usr/bin/env python3
"""Write the datasheet from the sign-off reports of the whole circuit and of the drawn output stage."""
import re
import struct
import sys
import zlib
from pathlib import Path

from results_table import OWN_SOURCES, ReportError, load_report, number

USAGE = "usage: datasheet.py CIRCUIT_CONFIG CIRCUIT_RUN STAGE_CONFIG STAGE_RUN OUTPUT"
DOC = Path(__file__).resolve().parent
RTL = DOC.parent / "rtl" / "sar_cal.sv"
STIM_RTL = DOC.parent / "rtl" / "stim_seq.sv"
CLOCK_MHZ = 1.0
ABSENT = "not in this report"
LOCALPARAM = re.compile(r"localparam\s+logic\s*\[\d+:0\]\s*(\w+)\s*=\s*\d+'d(\d+)\s*;")

# The current mode's rows: their own table under "Current mode"
MODE_BENCHES = ("stim", "stim_clock_stop", "stim_dac", "stim_dnl", "stim_compliance", "watchdog", "stim_bench")
MODE_PREFIXES = ("stim_", "watchdog_")

PINS = [
    ("VDDA", "supply", "VDDA", "3.0 to 5.0 V", "analog supply"),
    ("VSS", "supply", "VDDA and VLOGIC", "0 V", "ground"),
    ("VLOGIC", "supply", "VLOGIC", "1.8 V (1.71 to 1.89 V)",
     "search logic, stim sequencer and the low side of the level shifters"),
    ("VMID", "input", "VDDA", "VDDA/2", "mid-rail reference from the host, low impedance"),
    ("IBIAS", "input", "VDDA", "10 uA into the pin", "master bias into an NMOS diode, the pin sits near 2.3 V"),
    ("CLK", "input", "VLOGIC", "1 MHz", "clock of the search and the stim sequencer"),
    ("INP", "input", "VDDA", "about VMID", "signal, amplified ten times about VMID"),
    ("OUT", "output", "VDDA", "0.3 V to VDDA - 0.3 V", "electrode drive, high impedance until DONE"),
    ("DONE", "output", "VLOGIC", "0 or VLOGIC", "calibration finished and output released"),
    ("MODE", "input", "VLOGIC", "0 or VLOGIC", "0: voltage mode, 1: biphasic current mode"),
    ("STIM", "input", "VLOGIC", "0 or VLOGIC", "a rising edge starts one pulse pair in current mode"),
    ("AMP[5:0]", "input", "VLOGIC", "0 to 63", "phase current, 8 uA a code, 504 uA at code 63"),
    ("PW[7:0]", "input", "VLOGIC", "1 to 255", "phase width in CLK cycles"),
    ("BUSY", "output", "VLOGIC", "0 or VLOGIC", "a pulse pair or its balancing is running"),
    ("CLIP", "output", "VLOGIC", "0 or VLOGIC",
     "the compliance detector tripped or the clock stopped during the last pair, until the next accepted STIM"),
]

# Plots that carry no record of their run
FIXED_CAPTIONS = {
    "calibration_typical.png": "Power-up, calibration, release and a 20 mV input step at typical. Made by `make plots` "
    "(`doc/plot_calibration.py`) from `signoff sim signoff/errand_stim.toml top --corner typical --samples 0`, "
    "on the schematic with the output stage extracted.",
    "layout_output_stage.png": "The drawn output stage, from the GDS that `layout/output_stage.tcl` writes, "
    "rendered by `make plots` (`doc/plot_layout.py`).",
}
CURVE_CAPTIONS = {
    "closed_loop.png": "Closed-loop gain against frequency into the electrode model, trim at code 32.",
    "zout.png": "Output impedance against frequency, released amplifier with INP at VMID through 1 kohm, trim at code 32.",
    "short.png": "Output current into a 1 ohm short to VSS from 5 to 30 us and to VDDA from 45 us, with the input "
    "0.3 V above VMID and then 0.3 V below it, driving against the short. At each closing the current spikes off the "
    "scale for a fraction of a microsecond while the lead capacitance discharges and the limiter's loop settles. The "
    "report's figures are the extremes from 15 to 30 us and from 55 to 70 us.",
}


def png_text(path):
    """The tEXt entries of a PNG file."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no plot {path}")
    data = path.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise ReportError(f"{path} is not a PNG file")
    entries = {}
    offset = 8
    while offset < len(data):
        if offset + 12 > len(data):
            raise ReportError(f"{path}: truncated chunk")
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if len(body) != length or offset + 12 + length > len(data):
            raise ReportError(f"{path}: truncated chunk")
        (check,) = struct.unpack(">I", data[offset + 8 + length:offset + 12 + length])
        if zlib.crc32(kind + body) != check:
            raise ReportError(f"{path}: damaged {kind.decode(errors='replace')} chunk")
        if kind == b"tEXt":
            key, _, text = body.partition(b"\0")
            entries[key.decode("latin-1")] = text.decode("latin-1")
        offset += 12 + length
    return entries


def read_sequence(path):
    """Edge numbers and trim width of the search logic, from its RTL."""
    text = Path(path).read_text()
    edges = {name: int(value) for name, value in LOCALPARAM.findall(text)}
    width = re.search(r"output\s+logic\s*\[(\d+):0\]\s*trim\b", text)
    for name in ("WAIT_EDGES", "ENABLE_EDGE", "RELEASE_EDGE"):
        if name not in edges:
            raise ReportError(f"{path} has no {name}")
    if not width:
        raise ReportError(f"{path} has no trim output")
    bits = int(width.group(1)) + 1
    search = edges["ENABLE_EDGE"] - edges["WAIT_EDGES"] - 1
    if search <= 0 or search % bits:
        raise ReportError(f"{path}: {search} search cycles do not divide into {bits} bits")
    return {"wait": edges["WAIT_EDGES"], "bits": bits, "cycles": search // bits,
            "enable": edges["ENABLE_EDGE"], "release": edges["RELEASE_EDGE"]}


def read_stim_sequence(path):
    """Cycles of the stim sequencer's timed steps, STIM's synchroniser depth and the widths of AMP and
    PW, from its RTL."""
    text = Path(path).read_text()
    lasts = {name: int(value) for name, value in LOCALPARAM.findall(text)}
    for name in ("LEAD_LAST", "GAP_LAST", "BALANCE_LAST"):
        if name not in lasts:
            raise ReportError(f"{path} has no {name}")
    sync = re.search(r"logic\s*\[(\d+):0\]\s*(?:\w+\s*,\s*)*stim_sync\b", text)
    if not sync:
        raise ReportError(f"{path} has no stim_sync synchroniser")
    widths = {}
    for name in ("amp", "pw"):
        width = re.search(rf"input\s+logic\s*\[(\d+):0\]\s*{name}\b", text)
        if not width:
            raise ReportError(f"{path} has no {name} input")
        widths[name] = int(width.group(1)) + 1
    return {"lead": lasts["LEAD_LAST"] + 1, "gap": lasts["GAP_LAST"] + 1, "balance": lasts["BALANCE_LAST"] + 1,
            "sync": int(sync.group(1)) + 1, "amp_bits": widths["amp"], "pw_bits": widths["pw"]}


def is_current_mode(row):
    return row.name.startswith(MODE_PREFIXES) or row.bench in MODE_BENCHES


def value_text(value, unit=""):
    if value is None:
        return ABSENT
    return f"{number(value)} {unit}".strip()


def code_text(value):
    if value is None:
        return ABSENT
    if not float(value).is_integer():
        raise ReportError(f"trim code {value} is not a whole number")
    return str(int(value))


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def run_identity(report, folder):
    return (f"`{folder}/report.json`, written by `signoff run {report.config}` (signoff {report.version}, "
            f"configuration {report.name}, verdict {report.verdict}, inputs digest {report.digest}). The report "
            f"records no date.")


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def figure_text(row):
    """The row's figure, with its conditions and, where it leaves some out, its corners."""
    text = f"`{row.figure}`"
    if row.at:
        choices = {name: value if isinstance(value, list) else [value] for name, value in row.at.items()}
        text += " at " + ", ".join(f"{name}=" + " or ".join(map(str, values)) for name, values in choices.items())
    # the mismatch column and the logic's own benches say where those rows ran
    if row.corners and not row.sample_runs and row.bench not in OWN_SOURCES:
        text += ("; " if row.at else ", ") + f"{listing(row.corners)} only"
    return text


def runs_text(count, places):
    return f"{count} runs" if places == 1 else f"{count} runs at each of {places} conditions"


def mismatch_text(row):
    if row.samples:
        counts = " or ".join(str(count) for count in row.sample_counts())
        return f"{number(min(row.samples))} to {number(max(row.samples))} ({runs_text(counts, len(row.sample_groups))})"
    if row.statistics:
        names = " or ".join(dict.fromkeys(name for name, *_ in row.statistics))
        counts = " or ".join(str(count) for count in sorted({count for _, count, *_ in row.statistics}))
        values = [value for *_, value in row.statistics]
        low, high = min(values), max(values)
        found = number(low) if low == high else f"{number(low)} to {number(high)}"
        return f"{names} {found} ({runs_text(counts, len(row.statistics))})"
    return ""


def typical_text(values):
    """One figure, or the range of a row's conditions at the typical corner."""
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def results_rows(report, rows=None):
    lines = []
    for row in report.rows if rows is None else rows:
        corner_values = [value for _, _, value in row.values]
        typical = row.at_corner(report.corners[0]["name"])
        # a row measured away from the typical corner shows its extremes even with one value
        spread = len(corner_values) > 1 or len(corner_values) > len(typical)
        mismatch = mismatch_text(row)
        status = row.verdict + (" (stretch)" if row.stretch and row.measured else "")
        if row.pending and not row.measured:
            status += f", open: {row.pending}"
        elif row.pending:
            status += f", listed as open: {row.pending}"
        lines.append([row.about, figure_text(row), row.unit, row.bound,
                      number(min(corner_values)) if spread else "",
                      typical_text(typical),
                      number(max(corner_values)) if spread else "",
                      mismatch, row.source_words(), status])
    return lines


RESULTS_HEADER = ["Row", "Figure", "Unit", "Limit", "Min", "Typical", "Max", "Mismatch set", "Source", "Status"]


def table_words(rows):
    """How to read a results table, and how many of its rows are still open."""
    words = ("Min and Max are over the corners and Typical is the typical corner, while the mismatch set is kept "
             "apart. The source says which netlist made the figure.")
    if any(figure_text(row) != f"`{row.figure}`" for row in rows):
        words += " A figure taken at set conditions, or at some corners only, says so."
    open_rows = [row for row in rows if not row.measured]
    if open_rows:
        verb = "is" if len(open_rows) == 1 else "are"
        return words + (f" {len(open_rows)} of the {len(rows)} rows {verb} not measured yet, and each gives the "
                        f"reason that the report holds.")
    return words + " Every row is measured."


def ordinal(count):
    return {1: "first", 2: "second", 3: "third", 4: "fourth", 5: "fifth", 6: "sixth"}.get(count, f"{count}th")


def count_word(count):
    return {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}.get(count, str(count))


def edge_text(edges, widths):
    """An edge count of a pair: a fixed part and a number of phase widths."""
    return f"{edges} + {'' if widths == 1 else f'{widths} '}PW"


def checks_rows(report):
    rows = []
    for name, check in report.checks.items():
        if name == "spec" or check.get("status") == "n/a":
            continue
        for item in check.get("items", []):
            rows.append([name, item.get("name", ""), item.get("status", ""), item.get("text", "")])
    return rows


def quiet_checks(report):
    return [name for name, check in report.checks.items() if check.get("status") == "n/a"]


def conditions(report):
    rows = []
    for corner in report.corners:
        passives = corner.get("res", "nominal")
        if corner.get("cap", passives) != passives:
            passives = f"res {corner.get('res', 'nominal')}, cap {corner.get('cap', 'nominal')}"
        vlogic = corner.get("params", {}).get("vlogic")
        rows.append([corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C", passives,
                     f"{vlogic} V" if vlogic is not None else ""])
    return rows


def write(circuit, stage, circuit_folder, stage_folder):
    corners = [corner["name"] for corner in circuit.corners]
    typical = corners[0]
    sequence = read_sequence(RTL)
    stim = read_stim_sequence(STIM_RTL)
    pins = [pin[0] for pin in PINS]
    for name, bits in (("AMP", stim["amp_bits"]), ("PW", stim["pw_bits"])):
        if f"{name}[{bits - 1}:0]" not in pins:
            raise ReportError(f"{STIM_RTL}: {name.lower()} has {bits} bits, and the pin table has {name} otherwise")
    supplies = [corner["vdd"] for corner in circuit.corners]
    temperatures = [corner["temp"] for corner in circuit.corners]
    runs = " or ".join(str(count) for count in sorted({count for row in circuit.rows for count in row.sample_counts()}))
    mismatch = f"The mismatch set is {runs} runs at the typical corner with fixed seeds." if runs else ""
    lines = [
        "# Errand-Stim datasheet",
        "",
        f"This file is generated by `doc/datasheet.py` from the sign-off reports `{circuit_folder}/report.json` and "
        f"`{stage_folder}/report.json`. Edit the generator rather than this file.",
        "",
        "## Design",
        "",
        "Errand-Stim is a voltage-mode stimulation driver for a cuff electrode on SKY130. It amplifies its input ten "
        "times about mid-rail (VMID) from a 3.0 to 5.0 V analog supply over -20 to 85 C. At power-up it trims its own "
        "input offset with the electrode held at high impedance, and releases the output only when the search is "
        "done, so that the electrode sees 10 mV of DC or less. After calibration it can also deliver "
        "charge-balanced biphasic current pulses (Current mode).",
        "",
        "The signal path is a complementary-input preamplifier, a common-source main stage whose output node is VM, "
        "and a rail-to-rail output stage. Ten equal res_high_po units set the non-inverting gain of 1 + Rf/Rg = 10. "
        "Each large output device is wrapped by its own five-transistor OTA, whose gain a resistor to its mirror's "
        "diode limits to about 5, so the quiescent current stays bounded despite the two OTAs' mutual offset. A "
        "sense device beside each output device limits the output current to about 5 mA at typical. The source "
        "current into a short is least at 5.0 V and 85 C: 3.64 mA at ss in the crossing runs of 2026-12-25 "
        "(Recorded runs, Crossings, output stage extracted), against the row's 3 to 8 mA.",
        "",
        "Calibration uses a 6-bit binary-weighted current DAC in the preamplifier's loads, a StrongARM comparator "
        "that compares VM with VMID, and the successive-approximation search. The search and the stim sequencer "
        "make up the IP's logic, `rtl/errand_logic.sv` (the search `rtl/sar_cal.sv` and the stim sequencer "
        "`rtl/stim_seq.sv`), on sky130_fd_sc_hd at VLOGIC, which reaches the analog side through level shifters. "
        "A power-on reset on VDDA and two ready flags hold the logic in reset, and the circuit in calibration, "
        "until the supplies and the bias are up.",
        "",
        "## Pins",
        "",
        *table(["Pin", "Direction", "Domain", "Range", "Description"], PINS),
        "",
        "For a full output swing INP stays within (VDDA/2 - 0.3 V)/10 of VMID.",
        "",
        "## Operating conditions",
        "",
        f"The supply range is {min(supplies)} to {max(supplies)} V on VDDA and the temperature range "
        f"{min(temperatures)} to {max(temperatures)} C. Every figure below is taken at these corners:",
        "",
        *table(["Corner", "Process", "VDDA", "Temperature", "Resistors and capacitors", "VLOGIC"], conditions(circuit)),
        "",
        "The benches drive INP through 1 kohm, VMID through 10 ohm and IBIAS with 10 uA. The electrode model is "
        "1 kohm of access resistance in series with 10 kohm parallel to 100 nF, to VMID, with 100 pF of lead "
        f"capacitance on OUT. {mismatch}",
        "",
    ]

    # Start-up
    wait, bits, cycles = sequence["wait"], sequence["bits"], sequence["cycles"]
    steps = [
        ["Wait with VM clamped to VMID", f"1 to {wait}"],
        [f"Search, {bits} bits MSB first, {cycles} cycles each: set the bit with VM clamped, let VM integrate for "
         f"{cycles - 1} cycles, clock the comparator in the last, keep or clear the bit",
         f"{wait + 1} to {sequence['enable']}"],
        ["Enable the output stage with VM clamped (the same edge decides the last bit)", f"{sequence['enable']}"],
        ["Release VM, hand INP to the signal path, raise DONE", f"{sequence['release']}"],
    ]
    steps = [step + [f"{int(step[1].split()[-1]) / CLOCK_MHZ:g} us"] for step in steps]
    cal_time = circuit.row("cal_time")
    startup = [[corner,
                value_text(circuit.figure("top.reset_release_supply_v", corner), "V"),
                code_text(circuit.figure("top.code", corner)),
                value_text(circuit.figure(cal_time.figure, corner), cal_time.unit)] for corner in corners]
    lines += [
        "## Start-up",
        "",
        "At power-up the POR holds the search logic in reset and, directly in the VDDA domain, holds the circuit "
        "in calibration. The gain network is open, the preamplifier's positive input is tied to VMID, both output "
        "devices are off and VM is clamped to VMID, so the electrode sees a high impedance. The logic leaves reset "
        "once the POR has released, the static VLOGIC flag sees VLOGIC above about 1.3 V, IBIAS is present and "
        "both preamplifier tails are in saturation. The release passes through a two-stage synchroniser, and the "
        "search counts CLK's rising edges from the moment it leaves it.",
        "",
        "IBIAS should be at its 10 uA before VDDA reaches the POR's window. The trim code follows IBIAS during the "
        "search, and in a recorded 1 ms ramp at fast_hot with IBIAS rising with VDDA the search ended two codes "
        "away, at 6.66 mV against 1.41 mV (Recorded runs, Ramps).",
        "",
        "While VM is released the open-loop amplifier integrates its own residual offset, so the comparator sees it "
        "multiplied by the integration gain and its own offset is divided by it.",
        "",
        *table(["Step", "Rising edges after the synchronised reset", f"Last edge at {CLOCK_MHZ:g} MHz"], steps),
        "",
        f"In the whole-circuit bench VDDA, VLOGIC and VMID ramp up from 0 V together, and the calibration time is "
        f"counted from the supply source reaching 3.0 V (limit {cal_time.limit}). Figures from the top bench of the "
        f"whole-circuit report:",
        "",
        *table(["Corner", "VDDA as the logic leaves reset", "Final trim code", "Done and released after 3.0 V"], startup),
        "",
    ]

    # Current mode
    lead, gap, balance = stim["lead"], stim["gap"], stim["balance"]
    accept = ordinal(stim["sync"] + 1)
    mode_rows = [row for row in circuit.rows if is_current_mode(row)]
    mode_steps = [
        ["Lead: AMP and PW latched, BUSY high, output stage disabled with VM clamped, the array on into the "
         "PMOS mirror's diode", f"{lead}", "0, the accepting edge"],
        ["Cathodic phase: the array sinks from OUT through S_c", "PW, fewer after a compliance trip", f"{lead}"],
        ["Gap: the array back into the mirror's diode", f"{gap}", edge_text(lead, 1)],
        ["Anodic phase: the mirror sources into OUT through S_a", "as many as the cathodic phase ran",
         edge_text(lead + gap, 1)],
        ["Array off, output stage enabled with VM still clamped", "1", edge_text(lead + gap, 2)],
        ["Balancing: VM released, the stage holds OUT at VMID; BUSY falls at its end", f"{balance}",
         edge_text(lead + gap + 1, 2)],
        ["BUSY low: the next STIM can be accepted", "", edge_text(lead + gap + 1 + balance, 2)],
    ]
    busy_us = (lead + gap + 1 + balance + 2 * 80) / CLOCK_MHZ
    lines += [
        "## Current mode",
        "",
        "In current mode the driver delivers charge-balanced biphasic current pulses: cathodic first, then anodic, "
        "equal in width and amplitude, then active balancing. One cascoded NMOS array of 63 units of 8 uA, its "
        "reference a copy of IBIAS, sets the current of both phases and runs without a break from the lead to the "
        "end of the anodic phase: outside the phases it sinks into the diode of a 1:1 cascoded PMOS mirror, in the "
        "cathodic phase it sinks from OUT through S_c, and in the anodic phase the mirror sources the same current "
        "into OUT through S_a. The array's own errors (step, linearity, start-up) so cancel in the charge balance, "
        "and only the mirror's ratio and the two switches separate the phases.",
        "",
        "For the pair the output stage is disabled with VM clamped. After the anodic phase it is enabled and VM is "
        "released, so the calibrated amplifier holds OUT at VMID and draws what is left on the double layer back "
        "out; between pairs its input sits on VMID, so the electrode rests at VMID plus the calibrated offset. A "
        "compliance detector on the drains of the sink's and the source's cascodes trips when the electrode asks for "
        "more than the supply leaves. A trip ends the cathodic phase, and the anodic phase still runs as many cycles "
        "as the cathodic one did, so the pair stays balanced; a trip in either phase sets CLIP. If CLK stops during "
        "a pair, a clock watchdog in the VDDA domain, which needs no clock, turns the phases and the array off within "
        "5 us and hands the output stage back to hold OUT at VMID; when CLK runs again, the sequencer ends that pair "
        "with its balancing and sets CLIP.",
        "",
        "The stim sequencer (`rtl/stim_seq.sv`) times the pair in CLK cycles, counted in rising edges from the one "
        "that accepts STIM, for a pair that the compliance detector does not shorten:",
        "",
        *table(["Step", "CLK cycles", "Starts on rising edge"], mode_steps),
        "",
        f"At {CLOCK_MHZ:g} MHz a pair at PW 80 keeps BUSY high for {busy_us:g} us.",
        "",
        "### Driving a pulse pair",
        "",
        f"After DONE the host raises MODE, at least one cycle before STIM, sets AMP and PW, and raises STIM. STIM "
        f"passes a {count_word(stim['sync'])}-flip-flop synchroniser, so the pair is accepted on the {accept} "
        f"rising edge of CLK after STIM rises, or the one after that when STIM rises within a flip-flop's setup "
        f"time of an edge. AMP and PW are latched on the accepting edge without a synchroniser, so the host holds "
        f"them from before STIM rises until BUSY is high, {count_word(stim['sync'] + 2)} cycles at least. STIM "
        f"stays high, and then low, for more than one cycle each. STIM is ignored while BUSY is high, before DONE, "
        f"with MODE low and with PW at 0. MODE is read only while BUSY is low, so a change of MODE never cuts a "
        f"pair. CLIP goes high when the compliance detector trips in either phase or the watchdog ends a pair, and "
        f"stays high until the next accepted STIM.",
        "",
    ]
    if mode_rows:
        lines += [
            "Rows of the current mode, from the whole-circuit report (see Whole-circuit results). "
            f"{table_words(mode_rows)}",
            "",
            *table(RESULTS_HEADER, results_rows(circuit, mode_rows)),
            "",
        ]
    else:
        lines += ["The whole-circuit report holds no row of the current mode.", ""]

    # Untrimmed offset
    untrimmed = [[corner,
                  value_text(circuit.figure("untrimmed.offset_mv", corner), "mV"),
                  value_text(circuit.figure("untrimmed.trim_step_mv", corner), "mV"),
                  value_text(circuit.figure("untrimmed.zero_code", corner)),
                  value_text(circuit.figure("model.offset_own_mv", corner), "mV"),
                  value_text(circuit.figure("model.dac_neutral_code", corner))] for corner in corners]
    sigma = circuit.row("untrimmed_offset_sigma").statistic
    sigma_text = f"{sigma[0]} of {number(sigma[2])} mV over {sigma[1]} runs" if sigma else ABSENT
    lines += [
        "## Offset before and after calibration",
        "",
        "At code c the DAC's sinks take c units from one read node and its sources feed 63 - c units into the "
        "other. The NMOS reference's fourteenth feed unit makes up the PMOS array's higher drain voltage, so the "
        "two kinds of unit carry nearly the same current and the DAC is neutral near code 31, where the bit-5 "
        "sink and source currents balance. The model bench reads that code from the switch currents, on the "
        "assumption that the main stage weighs a unit on either read node alike, and gives the amplifier's own "
        "offset at it. The untrimmed bench gives the offset at code 32, the step of one code and the code at "
        "which the offset crosses zero. All offsets are at OUT.",
        "",
        *table(["Corner", "Offset at code 32", "Step of one code", "Zero crossing, code",
                "Amplifier's own offset (model)", "DAC's neutral code (model)"], untrimmed),
        "",
        f"Over the mismatch set the offset at code 32 has a {sigma_text}. With the supply settled before the search, "
        f"the search settles at the code just below the zero crossing, so the offset left after calibration is "
        f"one-sided, between zero and minus one step; while the supply still rises during the search, the code can "
        f"land above it. In the recorded 1 ms ramps with IBIAS rising with VDDA, outside the host's stated "
        f"power-up condition, it landed one code above at slow_cold and two above at fast_hot; with IBIAS at "
        f"10 uA from VDDA 2.0 V each 1 ms ramp ended at its 20 us ramp's code (Recorded runs, Ramps, output "
        f"stage extracted). The code is found once, at power-up, and held, so the offset figures hold at the "
        f"temperature of calibration; a later change of temperature is not trimmed out, and a power cycle "
        f"calibrates again.",
        "",
    ]

    # Results
    for title, report, folder, about, rows in (
        ("Whole-circuit results", circuit, circuit_folder, "the whole circuit and its blocks",
         [row for row in circuit.rows if not is_current_mode(row)]),
        ("Output stage results", stage, stage_folder, "the drawn output stage alone", stage.rows),
    ):
        mode = " The current mode's rows are under Current mode." if report is circuit and mode_rows else ""
        lines += [
            f"## {title}",
            "",
            f"Rows for {about}.{mode} The figures are those of {run_identity(report, folder)} {table_words(rows)}",
            "",
            *table(RESULTS_HEADER, results_rows(report, rows)),
            "",
        ]
        checks = checks_rows(report)
        extra = [[f"`{key}`", large_number(value)] for key, value in sorted(report_figures(report).items())]
        if checks:
            lines += ["Other checks of this run:", "", *table(["Check", "Item", "Status", "Result"], checks), ""]
        if extra:
            lines += [*table(["Figure", "Value"], extra), ""]
        quiet = quiet_checks(report)
        if quiet:
            lines += [f"Checks that had nothing to judge in this run: {', '.join(quiet)}.", ""]

    # Plots
    lines += ["## Plots", ""]
    for name in ("calibration_typical.png", "closed_loop.png", "zout.png", "short.png", "layout_output_stage.png"):
        if name in FIXED_CAPTIONS:
            if not (DOC / name).is_file():
                raise ReportError(f"no plot {DOC / name}")
            caption = FIXED_CAPTIONS[name]
        else:
            description = png_text(DOC / name).get("Description")
            if not description:
                raise ReportError(f"{DOC / name} does not name the run that made it")
            caption = f"{CURVE_CAPTIONS[name]} From the {description}, plotted by `make plots` (`doc/plot_curves.py`)."
        lines += [f"![{caption.split('. ')[0].rstrip('.')}]({name})", "", caption, ""]
    return "\n".join(lines).rstrip() + "\n"


def report_figures(report):
    """Figures of a report that no specification row holds, such as the layout's area."""
    figures = {}
    for name, check in report.checks.items():
        for key, figure in check.get("figures", {}).items():
            if key.startswith("spec."):
                continue
            if not isinstance(figure, dict) or not isinstance(figure.get("value"), (int, float)):
                raise ReportError(f"{report.name}: check {name} has an unreadable figure {key}")
            figures[key] = figure["value"]
    return figures


def large_number(value):
    return f"{value:,.0f}" if abs(value) >= 1000 else number(value)


def main(arguments):
    if len(arguments) != 5:
        sys.exit(USAGE)
    circuit_config, circuit_folder, stage_config, stage_folder, output = arguments
    try:
        circuit = load_report(circuit_config, circuit_folder)
        stage = load_report(stage_config, stage_folder)
        text = write(circuit, stage, circuit_folder.rstrip("/"), stage_folder.rstrip("/"))
    except ReportError as error:
        sys.exit(f"datasheet.py: {error}")
    Path(output).write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
