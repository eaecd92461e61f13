"""Release report of one corner: our library against the kit's, what ran and what did not, and the kit's findings."""

from __future__ import annotations

import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from umsel import cells, kit, leakage_check, liberty, pending, window
from umsel.report import ReportError, entry, listing, mapping, read_json, table, text

GENERATOR = "`make release` (python -m umsel.release)"
REFERENCE_COLUMNS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
# RELATED-PIN, and @CONDITION for a conditional arc
ARC = re.compile(r"(\w+)-(\w+)(?:@([\w!&|]+))?")

# a kit entry is a finding past the specification's unseen-point bound
CONSTRAINT_REL, CONSTRAINT_ABS = 0.05, 3.0
LEAKAGE_REL, LEAKAGE_ABS = 0.02, 1.0
# leakage rows hold watts, and the leakage bound is in pW
PW = 1e12

# the kit entries that the plain testbenches of tests/findings_plain.py run
BENCHED = 5

DELAY_TABLES = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew"}
CLASSES = [
    "setup", "hold", "latch setup", "latch hold", "clock-gate setup", "clock-gate hold",
    "clock to output delay", "clock to output slew", "clear and preset delay", "clear and preset slew",
    "combinational delay", "combinational slew", "leakage",
]


class ReleaseError(ReportError):
    pass


def sha256(path: Path) -> str:
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise ReleaseError(f"cannot read {path}: {error}") from None


def bound(value: float, rel: float, absolute: float) -> float:
    return max(rel * abs(value), absolute)


# the kit comparison

@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    ours: float
    kit: float

    @property
    def error(self) -> float:
        """The kit's error against our run, in ps; below zero the kit is optimistic for sign-off."""
        return self.kit - self.ours

    @property
    def constraint(self) -> bool:
        return self.table in ("rise_constraint", "fall_constraint")

    @property
    def pins(self) -> tuple[str, str]:
        related, pin, _ = ARC.fullmatch(self.arc).groups()
        return pin, related

    @property
    def label(self) -> str:
        pin, related = self.pins
        condition = ARC.fullmatch(self.arc).group(3)
        when = f" when {condition}" if condition else ""
        return f"{self.cell} {pin} from {related} {self.timing_type}{when} {self.table}"


def read_reference(path: Path) -> list[Entry]:
    path = Path(path)
    if not path.is_file():
        raise ReleaseError(f"{path}: file not found")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != REFERENCE_COLUMNS:
            raise ReleaseError(f"{path}: columns {header} are not {REFERENCE_COLUMNS}")
        entries = []
        for number, row in enumerate(reader, 2):
            if len(row) != len(REFERENCE_COLUMNS) or not all(row[:5]):
                raise ReleaseError(f"{path}:{number}: garbled row {row}")
            if not ARC.fullmatch(row[1]) or not re.fullmatch(r"\d+ \d+|\d+", row[4]):
                raise ReleaseError(f"{path}:{number}: garbled arc or index in {row}")
            try:
                ours, kit_value = float(row[5]), float(row[6])
            except ValueError:
                raise ReleaseError(f"{path}:{number}: a value is not a number: {row}") from None
            if not (math.isfinite(ours) and math.isfinite(kit_value)):
                raise ReleaseError(f"{path}:{number}: a value is not finite: {row}")
            entries.append(Entry(*row[:5], ours, kit_value))
    if not entries:
        raise ReleaseError(f"{path}: no entries")
    return entries


def constraint_class(kind: str, timing_type: str) -> str:
    side = "setup" if timing_type.startswith("setup") else "hold"
    prefix = {"flipflop": "", "latch": "latch ", "clock_gate": "clock-gate "}[kind]
    return prefix + side


def entry_class(found: Entry, kinds: dict[str, str]) -> str:
    if found.cell not in kinds:
        raise ReleaseError(f"{found.label}: {found.cell} is not in the cell list")
    if found.constraint:
        if not found.timing_type.startswith(("setup", "hold")):
            raise ReleaseError(f"{found.label}: no class for {found.timing_type}")
        return constraint_class(kinds[found.cell], found.timing_type)
    if found.table not in DELAY_TABLES:
        raise ReleaseError(f"{found.label}: unknown table {found.table}")
    quantity = DELAY_TABLES[found.table]
    if found.timing_type == "rising_edge":
        return f"clock to output {quantity}"
    if found.timing_type in ("clear", "preset"):
        return f"clear and preset {quantity}"
    if found.timing_type == "combinational":
        return f"combinational {quantity}"
    raise ReleaseError(f"{found.label}: no class for {found.timing_type}")


def signed_error(found: Entry) -> float:
    """Constraints in ps, delays and slews in % of our value."""
    if found.constraint:
        return found.error
    if found.ours <= 0:
        raise ReleaseError(f"{found.label} at {found.index}: our value {found.ours} ps is not positive")
    return 100 * found.error / found.ours


def leakage_error(row: leakage_check.KitRow) -> float:
    return 100 * (row.kit - row.ours) / row.ours


@dataclass
class Summary:
    count: int
    median: float
    p90: float
    largest: float
    optimistic: int


def summarise(errors: list[float]) -> Summary:
    if not errors:
        raise ReleaseError("a class without entries has no summary")
    magnitudes = sorted(abs(value) for value in errors)
    p90 = magnitudes[min(len(magnitudes) - 1, math.ceil(0.9 * len(magnitudes)) - 1)]
    largest = max(errors, key=lambda value: (abs(value), -value))
    return Summary(len(errors), statistics.median(errors), p90, largest, sum(value < 0 for value in errors))


def histogram(errors: list[float], name: str, unit: str, path: Path) -> Path:
    figure = Figure(figsize=(4.0, 2.4), dpi=80)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot(1, 1, 1)
    axes.hist(errors, bins=30, color="#4a7ab5", edgecolor="white")
    axes.axvline(0.0, color="black", linewidth=0.8)
    axes.set_xlabel(f"kit - ours ({unit}), below 0 the kit is optimistic")
    axes.set_ylabel("entries")
    axes.set_title(name, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    return path


# findings

@dataclass
class Finding:
    key: str
    entries: list
    worst: object
    optimistic: int


def is_finding(ours: float, kit_value: float, rel: float, absolute: float) -> bool:
    return abs(kit_value - ours) > bound(ours, rel, absolute)


def constraint_findings(entries: list[Entry]) -> list[Finding]:
    groups: dict[str, list[Entry]] = {}
    for found in entries:
        if found.constraint and is_finding(found.ours, found.kit, CONSTRAINT_REL, CONSTRAINT_ABS):
            groups.setdefault(found.label, []).append(found)
    findings = [Finding(label, group, max(group, key=lambda item: (abs(item.error), -item.error, item.index)),
                        sum(item.error < 0 for item in group))
                for label, group in groups.items()]
    return sorted(findings, key=lambda item: (-abs(item.worst.error), item.key))


def most_optimistic(entries: list[Entry], count: int = BENCHED) -> list[Entry]:
    """The most optimistic finding of each table, for the `count` tables where it is most optimistic."""
    best: dict[str, Entry] = {}
    for found in entries:
        if not (found.constraint and found.error < 0 and
                is_finding(found.ours, found.kit, CONSTRAINT_REL, CONSTRAINT_ABS)):
            continue
        held = best.get(found.label)
        if held is None or (found.error, found.index) < (held.error, held.index):
            best[found.label] = found
    return sorted(best.values(), key=lambda item: (item.error, item.label))[:count]


def leakage_findings(rows: list[leakage_check.KitRow]) -> list[Finding]:
    groups: dict[str, list] = {}
    for row in rows:
        if row.kit is not None and is_finding(row.ours * PW, row.kit * PW, LEAKAGE_REL, LEAKAGE_ABS):
            groups.setdefault(row.cell, []).append(row)
    findings = [Finding(cell, group, max(group, key=lambda row: (abs(row.kit - row.ours), row.when)),
                        sum(row.kit < row.ours for row in group))
                for cell, group in groups.items()]
    return sorted(findings, key=lambda item: item.key)


# the run that is described

def read_config(path: Path) -> tuple[str, list[str], Path]:
    """The name, cell list and tt library of a signoff configuration."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReleaseError(f"{path}: cannot read the configuration: {error}") from None
    name = data.get("name", path.stem)
    corners = [corner for corner in data.get("corner", []) if corner.get("name") == "tt"]
    if len(corners) != 1 or len(corners[0].get("lib", [])) != 1:
        raise ReleaseError(f"{path}: expected one tt corner with one lib")
    names = data.get("library", {}).get("cells")
    if not names:
        raise ReleaseError(f"{path}: no [library] cells")
    return name, list(names), Path(corners[0]["lib"][0])


def judged_cells(report: dict, where: str) -> list[str]:
    checks = mapping(entry(report, "checks", where), f"{where} checks")
    items = listing(entry(mapping(entry(checks, "logic", where), where), "items", where), f"{where} logic items")
    return sorted({text(entry(item, "name", where), where).split("/")[0] for item in items})


def check_judged(report: dict, where: str, name: str, names: list[str], library: Path) -> None:
    """The signoff run must be the configuration's, on this very library file and cell list."""
    if report.get("name") != name:
        raise ReleaseError(f"{where}: the run is {report.get('name')!r}, not the configuration's {name!r}")
    inputs = mapping(entry(report, "inputs", where), f"{where} inputs")
    if inputs.get(str(library)) != sha256(library):
        raise ReleaseError(f"{where}: the run judged another {library} than the one on disk")
    written = sorted(liberty.library_tables(library, delays=True))
    if sorted(names) != written:
        raise ReleaseError(f"{where}: the configuration lists {sorted(names)}, the library holds {written}")
    if judged_cells(report, where) != sorted(names):
        raise ReleaseError(f"{where}: the run judged {judged_cells(report, where)}, not {sorted(names)}")


# what ran and what did not

ARC_KINDS = {
    "combinational": ["delay and slew", "leakage"],
    "flipflop": ["clock to output", "setup and hold", "clear and preset", "recovery and removal",
                 "pulse width", "leakage"],
    "latch": ["data to output", "clock to output", "setup and hold", "pulse width", "leakage"],
    "clock_gate": ["clock to output", "setup and hold", "pulse width", "leakage"],
}
PENDING = {"recovery and removal": "spec:recovery_removal", "pulse width": "spec:min_pulse_width"}
CORNERS = {"ss": "spec:corner_ss", "ff": "spec:corner_ff"}


# what a combinational arc is in a cell of each kind
COMBINATIONAL = {"combinational": "delay and slew", "latch": "data to output", "clock_gate": "clock to output"}


def written_kinds(kind: str, delays: dict, constraints: dict, leaking: bool) -> set[str]:
    found = set()
    for (_, _, timing_type, _) in delays:
        base = timing_type.split(" when ")[0]
        if base == "rising_edge":
            found.add("clock to output")
        elif base in ("clear", "preset"):
            found.add("clear and preset")
        elif base == "combinational":
            found.add(COMBINATIONAL[kind])
        if " when " in timing_type:
            found.add("scan mode")
    if constraints:
        found.add("setup and hold")
    if leaking:
        found.add("leakage")
    return found


def coverage(listed: dict[str, cells.Cell], library: Path, rows: set[str]) -> list[list[str]]:
    delays = liberty.library_tables(library, delays=True)
    constraints = liberty.library_tables(library)
    _, leaking = leakage_check.read_library(library, list(listed))
    leakage_cells = {name for name, held in leaking.items() if held.states}
    found = []
    for name, cell in listed.items():
        kinds = list(ARC_KINDS[cell.kind])
        if cell.scan:
            kinds.insert(1, "scan mode")
        if cell.kind == "flipflop" and not cell.asyncs:
            kinds = [kind for kind in kinds if kind not in ("clear and preset", "recovery and removal")]
        written = written_kinds(cell.kind, delays.get(name, {}), constraints.get(name, {}), name in leakage_cells)
        for kind in kinds:
            if kind in written:
                tt = "built"
            elif kind in PENDING and PENDING[kind] in rows:
                tt = f"pending ({PENDING[kind]})"
            else:
                raise ReleaseError(f"{name} {kind} is neither in {library} nor on the pending list")
            corners = []
            for corner, row in CORNERS.items():
                if row not in rows:
                    raise ReleaseError(f"{name} {kind} at {corner} is neither built nor on the pending list")
                corners.append(f"pending ({row})")
            found.append([name, kind, tt, *corners])
    return found


# the markdown

def fmt(value: float, digits: int = 1) -> str:
    return f"{round(value, digits) + 0.0:.{digits}f}"


def slug(name: str) -> str:
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def build(corner: str, config: Path, report_path: Path, reference: Path, out: Path, root: Path = Path("."),
          findings_path: Path | None = None, split_path: Path | None = None,
          bias_path: Path | None = None, records_path: Path | None = None) -> Path:
    name, names, library = read_config(config)
    where = str(report_path)
    report = read_json(report_path).data
    check_judged(report, where, name, names, library)
    listed = cells.load()
    missing = [cell for cell in names if cell not in listed]
    if missing:
        raise ReleaseError(f"{config}: {missing} are not in the cell list")
    listed = {cell: listed[cell] for cell in names}
    kinds = {cell: listed[cell].kind for cell in names}

    entries = read_reference(reference)
    unknown = sorted({found.cell for found in entries} - set(names))
    if unknown:
        raise ReleaseError(f"{reference}: cells {unknown} are not the judged library's")
    kit_rows = leakage_check.against_kit(library, kit.kit_liberty(corner), names)
    rows = {row.key for row in pending.check(root / "signoff" / "pending")}

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    lines = [f"Generated by {GENERATOR} from {report_path}, {reference}, {library}, the kit's Liberty and "
             f"signoff/pending.", "", f"# Release report at {corner}", ""]

    # the library and the runs
    generated = next((line.strip(" /*") for line in library.read_text().splitlines()[:5] if "enerated" in line),
                     None)
    if generated is None:
        raise ReleaseError(f"{library}: no generated line in its first comment")
    lines += [f"The library is `{library}` (sha256 {sha256(library)[:16]}), {len(names)} cells: "
              f"{', '.join(names)}. It says: \"{generated}\". `signoff run {config}` judged this file and this "
              f"cell list, with the verdict {entry(report, 'verdict', where)}. Every figure of ours below "
              f"comes from the ngspice runs of that `make lib`; the kit's are its shipped Liberty "
              f"(`{kit.kit_liberty(corner).name}`), as signoff's kit comparison reads it.", ""]

    # histograms
    errors: dict[str, list[float]] = {name: [] for name in CLASSES}
    for found in entries:
        errors[entry_class(found, kinds)].append(signed_error(found))
    errors["leakage"] = [leakage_error(row) for row in kit_rows if row.kit is not None]
    lines += ["## Error against the kit", "",
              "The error is the kit's value minus ours, in ps for constraints and in % of ours for delays, "
              "slews and leakage, so a negative error is an entry on which the kit is optimistic for sign-off "
              "(a constraint or delay that is too small, a leakage that is too low). The kit is compared at our "
              "grid points, its own table interpolated there, and leakage state by state.", ""]
    summary_rows = []
    for name in CLASSES:
        if not errors[name]:
            raise ReleaseError(f"no entries of class {name}")
        unit = "ps" if name.split()[-1] in ("setup", "hold") else "%"
        found = summarise(errors[name])
        picture = histogram(errors[name], name, unit, out / f"{corner}_{slug(name)}.png")
        summary_rows.append([name, str(found.count), unit, fmt(found.median), fmt(found.p90), fmt(found.largest),
                             f"{found.optimistic} ({fmt(100 * found.optimistic / found.count, 0)} %)",
                             f"![{name}]({picture.name})"])
    lines += table(["class", "entries", "unit", "median", "90th percentile of size", "largest",
                    "kit optimistic", "histogram"], summary_rows)
    lines += [""]

    # what ran
    lines += ["## What ran and what did not", "",
              "Each arc kind of each cell is built at a corner by `make lib`, or it is left out of the library "
              "and named by its row of `signoff/pending`.", ""]
    lines += table(["cell", "arc kind", "tt", "ss", "ff"], coverage(listed, library, rows))
    lines += [""]
    check_rows = []
    for check, result in mapping(entry(report, "checks", where), f"{where} checks").items():
        items = listing(entry(result, "items", where), where)
        passed = sum(item.get("status") == "pass" for item in items)
        check_rows.append([f"signoff {check}", text(entry(result, "status", where), where),
                           f"{passed} of {len(items)} items passed"])
    for fault in listing(entry(mapping(entry(report, "checks", where), where).get("faults", {}), "items", where),
                         where):
        check_rows.append([f"fault {fault['name']}", fault["status"], fault.get("text", "").strip() or "caught"])
    tables = liberty.library_tables(library)
    narrow = []
    for cell in names:
        for label, widths, _ in window.library_windows(tables.get(cell, {}), cell):
            narrow.append(window.narrowest(widths))
    if narrow:
        least = min(narrow, key=lambda item: item.width)
        check_rows.append(["window (setup plus hold at every grid point)",
                           "pass" if least.width >= 0 else "fail",
                           f"{len(narrow)} pairs, narrowest {fmt(least.width * 1e3, 2)} ps ({least.label})"])
    median, passed = leakage_check.verdict(kit_rows)
    check_rows.append(["leakage against the kit (median)", "pass" if passed else "fail",
                       f"{fmt(100 * median)} % over {len(errors['leakage'])} states, limit "
                       f"{fmt(100 * leakage_check.KIT_MEDIAN, 0)} %"])
    records_path = Path(records_path or root / "reports" / f"checks_{corner}.json")
    record = read_json(records_path).data
    if mapping(entry(record, "library", str(records_path)), str(records_path)).get("sha256") != sha256(library):
        raise ReleaseError(f"{records_path}: the record is of another {library}")
    for part in ("unseen_constraints", "unseen_leakage"):
        found = mapping(entry(mapping(entry(record, "checks", str(records_path)), str(records_path)), part,
                              str(records_path)), str(records_path))
        check_rows.append([f"{part.replace('_', ' ')} (record `{records_path.name}`)",
                           text(entry(found, "verdict", str(records_path)), str(records_path)),
                           f"{entry(found, 'points', str(records_path))} points"])
    period = mapping(entry(mapping(entry(record, "checks", str(records_path)), str(records_path)),
                           "counter_period", str(records_path)), str(records_path))
    figures = mapping(entry(period, "worst", str(records_path)), str(records_path))
    check_rows.append([f"counter period (record `{records_path.name}`)",
                       text(entry(period, "verdict", str(records_path)), str(records_path)),
                       f"ngspice {entry(figures, 'ngspice_period_ns', str(records_path)):g} ns, OpenSTA "
                       f"{entry(figures, 'sta_period_ns', str(records_path)):g} ns"])
    lines += table(["check", "verdict", "what"], check_rows)
    lines += ["", "The mapping of the counter, its timed paths (`make paths`), OpenSTA through the clock gate and "
              "the SDF round trip are parts of `make check` on this library and not repeated here.", ""]

    # findings
    findings = constraint_findings(entries)
    lines += ["## Shipped-library findings", "",
              f"A kit entry of a setup, hold, latch or clock-gate table is a finding where it differs from ours by "
              f"more than {fmt(100 * CONSTRAINT_REL, 0)} % of ours or {fmt(CONSTRAINT_ABS, 0)} ps, whichever is "
              f"larger, and a kit leakage state where it differs by more than {fmt(100 * LEAKAGE_REL, 0)} % or "
              f"{fmt(LEAKAGE_ABS, 0)} pW. {sum(len(item.entries) for item in findings)} constraint entries in "
              f"{len(findings)} tables are findings.", ""]
    finding_rows = []
    for item in findings:
        worst = item.worst
        finding_rows.append([item.key, str(len(item.entries)), str(item.optimistic), worst.index,
                             fmt(worst.ours), fmt(worst.kit), fmt(worst.error),
                             "optimistic" if worst.error < 0 else "pessimistic"])
    lines += table(["table", "findings", "kit optimistic", "worst at (our index)", "ours (ps)", "kit (ps)",
                    "kit - ours (ps)", "worst is"], finding_rows)
    lines += [""]
    leak = leakage_findings(kit_rows)
    lines += table(["cell", "leakage findings", "kit below ours", "worst state", "ours (pW)", "kit (pW)"],
                   [[item.key, str(len(item.entries)), str(item.optimistic), item.worst.when,
                     fmt(item.worst.ours * PW, 2), fmt(item.worst.kit * PW, 2)] for item in leak])
    lines += [""]

    # the benches at the kit's own values
    benched = most_optimistic(entries)
    findings_path = Path(findings_path or root / "reports" / f"findings_{corner}.json")
    runs = mapping(entry(read_json(findings_path).data, "findings", str(findings_path)), str(findings_path))
    if len(runs) != len(benched):
        raise ReleaseError(f"{findings_path}: {len(runs)} bench runs for {len(benched)} most optimistic entries")
    bench_rows = []
    for found in benched:
        pin, related = found.pins
        key = (found.cell, pin, related, found.timing_type, found.table)
        matching = [(name, run) for name, run in runs.items()
                    if isinstance(run, dict) and isinstance(run.get("row"), dict) and
                    tuple(run["row"].get(field) for field in ("cell", "constrained_pin", "related_pin",
                                                              "timing_type", "table")) == key]
        if len(matching) != 1:
            raise ReleaseError(f"{findings_path}: {len(matching)} bench runs of {found.label}, expected one")
        name, run = matching[0]
        run_where = f"{findings_path}: {name}"
        row = mapping(entry(run, "row", run_where), run_where)
        if not (math.isclose(float(entry(row, "kit_ps", run_where)), found.kit, abs_tol=0.01) and
                math.isclose(float(entry(row, "ours_ps", run_where)), found.ours, abs_tol=0.01)):
            raise ReleaseError(f"{run_where}: the bench ran at other values than the comparison gives")
        outcome = []
        for side in ("kit", "ours"):
            result = mapping(entry(run, side, run_where), f"{run_where} {side}")
            pushout = result.get("worst_pushout_percent")
            failures = listing(result.get("fails_by", []), f"{run_where} {side} fails_by")
            outcome += [str(entry(result, "captured", run_where)),
                        "no crossing" if pushout is None else fmt(float(pushout), 3),
                        ", ".join(failures) or "passes"]
        side_state = ", ".join(f"{pin_name}={level}" for pin_name, level in
                               mapping(run.get("side_state", {}), run_where).items()) or "none"
        bench_rows.append([found.label, found.index, side_state, fmt(found.kit), outcome[0], outcome[1], outcome[2],
                           fmt(found.ours), outcome[3], outcome[4], outcome[5]])
    lines += [f"The {len(benched)} tables where the kit is most optimistic were run at their worst entry with a "
              f"plain testbench (`tests/findings_plain.py`, decks in `tests/cases/findings/`, one pytest each, "
              f"results in `{findings_path}`), once with the constrained pin moved at the kit's value and once "
              f"at ours.", ""]
    lines += table(["table", "at (our index)", "side state", "kit (ps)", "captured", "pushout (%)", "verdict",
                    "ours (ps)", "captured", "pushout (%)", "verdict"], bench_rows)
    lines += ["", f"The criterion is ours: {text(entry(read_json(findings_path).data, 'criterion', str(findings_path)), str(findings_path))}.", ""]
    lines += [""]

    # the leakage bias
    bias_path = Path(bias_path or root / "doc" / "leakage_bias.md")
    split_path = Path(split_path or root / "reports" / f"leakage_split_{corner}.json")
    if not bias_path.is_file():
        raise ReleaseError(f"{bias_path}: the leakage paragraph is missing")
    read_json(split_path)
    below = sum(row.kit is not None and row.kit > row.ours for row in kit_rows)
    compared = sum(row.kit is not None for row in kit_rows)
    paragraph = [line for line in bias_path.read_text().splitlines() if line and not line.startswith("#")]
    lines += ["## Leakage bias", "", f"Our states lie below the kit's in {below} of {compared} states. "
              f"The split of each state's power by source is in `{split_path}` (`make leakage-split`).", "",
              *paragraph, ""]

    path = out / f"{corner}.md"
    path.write_text("\n".join(lines))
    return path


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m umsel.release")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--config", type=Path, required=True)
    parser.add_argument("--signoff", type=Path, required=True, help="report.json of signoff run on --config")
    parser.add_argument("--reference", type=Path, required=True, help="signoff's kit comparison (reference.CORNER.csv)")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        path = build(arguments.corner, arguments.config, arguments.signoff, arguments.reference, arguments.out)
    except (ReportError, liberty.LibertyError, leakage_check.LeakageCheckError, pending.PendingError,
            window.WindowError, kit.KitError) as error:
        print(f"release report FAILED: {error}", file=sys.stderr)
        return 1
    print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
