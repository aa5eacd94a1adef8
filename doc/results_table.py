#!/usr/bin/env python3
"""Sign-off report reader shared by the README's results table and the datasheet; run alone, it prints the table."""
import csv
import hashlib
import itertools
import json
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

# Benches that judge something other than the IP's netlists
OWN_SOURCES = {"model": "model against the whole circuit", "sar_bench": "logic simulation", "sar_reset": "logic simulation",
               "stim_bench": "logic simulation", "sar_flow": "routed logic"}

# Where a row's figures came from, as the datasheet and the README say it
SOURCE_WORDS = {
    "schematic": "schematic",
    "stage": "schematic, output stage extracted",
    "layout": "extracted layout",
}
README_PHRASES = {
    "schematic": "on the schematic",
    "stage": "with the output stage extracted",
    "layout": "on the extracted layout",
}

STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<verdict>[a-z ]+?)(?: on the [a-z ]+)?: ")
# Places in the values table: a corner, then a row's conditions (at), then a sample or a statistic
PLAIN_WHERE = re.compile(r"^(?P<corner>\w+)(?P<at>(?: \w+=\S+)*)$")
SAMPLE_WHERE = re.compile(r"^(?P<corner>\w+)(?P<at>(?: \w+=\S+)*) sample (?P<index>\d+)$")
STATISTIC_WHERE = re.compile(r"^(?P<corner>\w+)(?P<at>(?: \w+=\S+)*), (?P<statistic>[\w/]+) of (?P<count>\d+) samples$")


class ReportError(Exception):
    pass


@dataclass
class Row:
    name: str
    about: str
    figure: str
    unit: str
    limit: str
    bound: str
    stretch: bool
    at: dict = field(default_factory=dict)  # conditions, as configured
    corners: list = field(default_factory=list)  # the row's own corners; empty for all
    sample_runs: int = 0  # mismatch runs asked for at each place
    values: list = field(default_factory=list)  # (corner, where, value) at the corners
    samples: list = field(default_factory=list)
    sample_groups: dict = field(default_factory=dict)  # (corner, conditions): the samples' values
    statistics: list = field(default_factory=list)  # (name, count, conditions, value)
    netlists: set = field(default_factory=set)
    verdict: str = "not measured"
    pending: str = ""
    source: str = None

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def measured(self):
        return bool(self.values or self.samples or self.statistics)

    @property
    def statistic(self):
        """(name, count, value) of a row with one statistic, or None."""
        if not self.statistics:
            return None
        if len(self.statistics) > 1:
            raise ReportError(f"row {self.name} has {len(self.statistics)} statistics, one for each of its conditions")
        name, count, _, value = self.statistics[0]
        return name, count, value

    def sample_counts(self):
        """Samples at each set of conditions, as a sorted list of the different counts."""
        return sorted({len(values) for values in self.sample_groups.values()})

    def conditions(self):
        """The places that the row's conditions give: ' name=value' strings, as the report writes them."""
        # signoff sorts the names, lowers them and writes each value as Python prints it
        names = sorted(self.at.items())
        choices = [value if isinstance(value, list) else [value] for _, value in names]
        return {"".join(f" {name.lower()}={value}" for (name, _), value in zip(names, chosen))
                for chosen in itertools.product(*choices)}

    def at_corner(self, corner):
        return [value for name, _, value in self.values if name == corner]

    def source_words(self):
        return SOURCE_WORDS.get(self.source, self.source) if self.measured else ""


@dataclass
class Report:
    config: str
    folder: Path
    name: str
    version: str
    verdict: str
    digest: str
    corners: list
    rows: list
    checks: dict

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise ReportError(f"{self.name} has no row {name}")

    def figure(self, figure, corner):
        """A bench's figure at a corner: from a row that holds it, else from the run's log; None
        when the report holds no run of it."""
        for row in self.rows:
            if row.figure == figure:
                plain = [value for name, where, value in row.values if name == corner and where == corner]
                if plain:
                    return plain[0]
        bench, _, key = figure.partition(".")
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            return None
        # a deck's run writes run.log, a command bench's command.log
        log = folder / "run.log"
        if not log.is_file() and (folder / "command.log").is_file():
            log = folder / "command.log"
        return log_figure(log, key)


def number(value):
    # four significant digits, trailing zeros kept: -60.0045 dBc is -60.00, not -60
    return f"{float(value):#.4g}".rstrip(".")


def limit_text(row, with_unit=True):
    unit = row.get("unit", "") if with_unit else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}".strip()
    if "min" in row:
        return f">= {row['min']} {unit}".strip()
    if "max" in row:
        return f"<= {row['max']} {unit}".strip()
    return "reported"


def read_float(text, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: not a number: {text!r}") from None


def log_figure(log, key):
    """The last value that a run's log prints as 'key = number', or None if it prints none."""
    if not log.is_file():
        raise ReportError(f"run folder without its log: {log}")
    found = None
    for count, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        match = re.match(rf"^{re.escape(key)} = (.*)$", line)
        if match:
            found = read_float(match.group(1).strip(), f"{log} line {count}")
    return found


def load_config(config):
    path = Path(config)
    if not path.is_file():
        raise ReportError(f"no configuration {config}")
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    parts = [tomllib.loads(Path(include).read_text()) for include in ([includes] if isinstance(includes, str) else includes)]
    parts.append(data)
    corners = [corner for part in parts for corner in part.get("corner", [])]
    rows = [row for part in parts for row in part.get("spec", [])]
    return data.get("name", path.stem), corners, rows


def stage_form(netlist):
    """How a run's netlist holds the output stage: extracted, schematic or none."""
    lines = Path(netlist).read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", "output_stage"]]
    if not starts:
        return "none"
    if starts[0] > 0 and "extracted by Magic" in lines[starts[0] - 1]:
        return "extracted"
    return "schematic"


def bench_source(spec_dir, bench):
    """schematic or stage (output stage extracted) for a bench whose runs share one form."""
    netlists = sorted(Path(spec_dir, bench).glob("*/cells.spice"))
    if not netlists:
        raise ReportError(f"no run folder with a netlist for bench {bench} in {spec_dir}")
    found = {stage_form(netlist) for netlist in netlists}
    if len(found) != 1:
        raise ReportError(f"bench {bench} holds the output stage in more than one form: {sorted(found)}")
    return "stage" if found == {"extracted"} else "schematic"


def read_json(path):
    if not path.is_file():
        raise ReportError(f"no report {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: unreadable JSON ({error})") from None


def section(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise ReportError(f"{where} has no section {key}")
    return data[key]


def read_values(path, rows, corners):
    if not path.is_file():
        raise ReportError(f"no table of values {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ReportError(f"{path}: unexpected header {reader.fieldnames}")
        for count, line in enumerate(reader, 2):
            place = f"{path} line {count}"
            if None in line.values() or None in line:
                raise ReportError(f"{place}: wrong number of fields")
            row = rows.get(line["row"])
            if row is None:
                raise ReportError(f"{place}: row {line['row']} is not in the configuration")
            value = read_float(line["value"], place)
            if line["unit"] != row.unit:
                raise ReportError(f"{place}: unit {line['unit']!r} where the row has {row.unit!r}")
            # "configured" is a command bench's: its figures are the project's own
            if line["netlist"] not in ("schematic", "layout", "configured"):
                raise ReportError(f"{place}: unknown netlist {line['netlist']!r}")
            row.netlists.add(line["netlist"])

            where = line["where"]
            matches = [pattern.match(where) for pattern in (PLAIN_WHERE, SAMPLE_WHERE, STATISTIC_WHERE)]
            if not any(matches):
                raise ReportError(f"{place}: unparsed place {where!r}")
            match = next(match for match in matches if match)
            corner, at = match["corner"], match["at"]
            if corner not in corners:
                raise ReportError(f"{place}: unknown corner {corner!r}")
            if row.corners and corner not in row.corners:
                raise ReportError(f"{place}: row {row.name} is measured at {corner}, outside its corners {row.corners}")
            if at not in row.conditions():
                wanted = " or ".join(repr(text.strip()) for text in sorted(row.conditions()))
                raise ReportError(f"{place}: conditions {at.strip()!r} where row {row.name} has {wanted}; another run?")
            if matches[0]:
                row.values.append((corner, where, value))
            elif matches[1]:
                row.samples.append(value)
                row.sample_groups.setdefault((corner, at), []).append(value)
            else:
                row.statistics.append((matches[2]["statistic"], int(matches[2]["count"]), at.strip(), value))


def load_report(config, folder):
    """Rows of a configuration with the figures, verdicts and sources of one sign-off run."""
    folder = Path(folder)
    report = read_json(folder / "report.json")
    where = folder / "report.json"
    name, version, verdict = (section(report, key, where) for key in ("name", "version", "verdict"))
    figures = section(report, "figures", where)
    checks = section(report, "checks", where)
    spec = section(checks, "spec", f"{where} checks")
    items = {item.get("name"): item for item in section(spec, "items", f"{where} spec") if isinstance(item, dict)}
    notes = section(spec, "notes", f"{where} spec")
    inputs = section(report, "inputs", where)

    config_name, corner_list, specs = load_config(config)
    if config_name != name:
        raise ReportError(f"{where} is a run of {name}, not of {config_name}")
    corners = [corner["name"] for corner in corner_list]
    rows = {}
    for spec_row in specs:
        rows[spec_row["name"]] = Row(spec_row["name"], spec_row.get("about", spec_row["name"]), spec_row["figure"],
                                     spec_row.get("unit", ""), limit_text(spec_row), limit_text(spec_row, False),
                                     spec_row.get("stretch", False), spec_row.get("at", {}), spec_row.get("corners", []),
                                     spec_row.get("samples", 0))
    read_values(folder / "spec" / "values.csv", rows, corners)

    stretch_verdicts = {}
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            stretch_verdicts[match["name"]] = match["verdict"]

    sources = {}
    for row in rows.values():
        figure = figures.get(f"spec.{row.name}")
        everything = [value for _, _, value in row.values] + row.samples + [value for *_, value in row.statistics]
        if row.measured and figure is None:
            raise ReportError(f"{where} has no figure spec.{row.name}, yet its values table has the row")
        if figure is not None and not any(abs(figure - value) <= 1e-6 * max(abs(value), 1e-9) for value in everything):
            raise ReportError(f"{where}: figure spec.{row.name} = {figure} is none of the values table's; another run?")

        if row.stretch:
            if row.measured:
                if row.name not in stretch_verdicts:
                    raise ReportError(f"{where} has no note on stretch row {row.name}")
                row.verdict = stretch_verdicts[row.name]
        else:
            item = items.get(row.name)
            if item is None:
                raise ReportError(f"{where} has no spec item {row.name}")
            if item.get("status") == "pass":
                if not row.measured:
                    raise ReportError(f"{where}: row {row.name} passes with no value")
                row.verdict = "met"
            elif item.get("status") == "fail":
                row.verdict = "missed" if row.measured else "not measured"
                row.pending = item.get("pending", "")
            else:
                raise ReportError(f"{where}: row {row.name} has status {item.get('status')!r}")

        if not row.measured:
            continue
        if row.bench in OWN_SOURCES:
            row.source = OWN_SOURCES[row.bench]
        elif row.netlists == {"layout"}:
            row.source = "layout"
        elif row.netlists == {"schematic"}:
            if row.bench not in sources:
                sources[row.bench] = bench_source(folder / "spec", row.bench)
            row.source = sources[row.bench]
        else:
            raise ReportError(f"row {row.name} mixes netlists: {sorted(row.netlists)}")

    digest = hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()[:12]
    return Report(str(config), folder, name, version, verdict, digest, corner_list, list(rows.values()), checks)


def spread(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if low == high else f"{number(low)} to {number(high)}"


def readme_table(report):
    """The README's table: one column per corner, the mismatch set apart."""
    corners = [corner["name"] for corner in report.corners]
    runs = " or ".join(str(count) for count in sorted({count for row in report.rows for count in row.sample_counts()}))
    mismatch_header = f"mismatch set ({runs} runs, typical)" if runs else "mismatch set"
    lines = ["| Row | Limit | " + " | ".join(corners) + f" | {mismatch_header} | Status |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in report.rows:
        cells = [spread(row.at_corner(corner)) for corner in corners]
        mismatch = spread(row.samples + [value for *_, value in row.statistics])
        status = row.verdict
        if row.measured:
            status += " " + README_PHRASES.get(row.source, f"from the {row.source}")
        if row.stretch and row.measured:
            status += " (stretch)"
        lines.append(f"| {row.about} | {row.limit} | " + " | ".join(cells) + f" | {mismatch} | {status} |")
    return lines


def main(config, spec_dir):
    try:
        report = load_report(config, Path(spec_dir).parent)
    except ReportError as error:
        sys.exit(f"results_table.py: {error}")
    print("\n".join(readme_table(report)))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py CONFIG SPEC_DIR")
    main(sys.argv[1], sys.argv[2])
