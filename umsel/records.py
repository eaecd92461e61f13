"""Committed records of the own checks that run ngspice on a written library."""

from __future__ import annotations

import argparse
import datetime
import hashlib
import json
import os
import re
import shlex
import subprocess
import sys
from collections import Counter
from pathlib import Path

from umsel import cache, cells, counter_sim, kit, leakage_check, liberty, mapping, netlist, spice, validate
from umsel.workspace import BUILD, CORNERS, probes_path

PACKAGE = Path(__file__).resolve().parent
GENERATED = ("by make records (python -m umsel.records): the own checks that run ngspice, on exactly the "
             "bytes of the library with the code and kit of the key; do not edit, run make records again")
# the model line of every deck template, with the corner's section of cornerMOSlv.lib
MODELS = ".lib cornerMOSlv.lib {section}\n"
KIT_ROOT = "$PDK_ROOT"
CONSTRAINTS = "unseen_constraints"
LEAKAGE = "unseen_leakage"
PERIOD = "counter_period"
TITLES = {CONSTRAINTS: "unseen constraint check", LEAKAGE: "unseen leakage check",
          PERIOD: "counter period check"}
# what the counter period check maps and times besides the package
SYNTH = ("synth/map.tcl", "synth/counter.v")
# a cell group as umsel.window finds it
_CELL = re.compile(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", re.MULTILINE)


class RecordError(RuntimeError):
    pass


def record_path(corner: str, root: Path = Path(".")) -> Path:
    return Path(root) / "reports" / f"checks_{corner}.json"


def remedy(corner: str) -> str:
    return f"make records CORNER={corner}"


def _sha256(path: Path) -> str:
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None


def _absolute(path) -> Path:
    return Path(os.path.normpath(os.path.abspath(path)))


def _kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RecordError("PDK_ROOT is not set, so the kit cannot be found")
    return _absolute(root)


def _name(path: Path, root: Path, kit_root: Path) -> str:
    """A file's name in the key: below the kit as $PDK_ROOT/..., below the project relative to it."""
    path = _absolute(path)
    for base, prefix in ((kit_root, f"{KIT_ROOT}/"), (_absolute(root), "")):
        try:
            return prefix + path.relative_to(base).as_posix()
        except ValueError:
            continue
    return path.as_posix()


def held_cells(library: Path, root: Path = Path(".")) -> tuple[list[str], list[str]]:
    """The cells of the cell list that a library holds, in the list's order, and the cells it holds
    that the list does not name."""
    try:
        text = Path(library).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"cannot read library {library}: {error}") from None
    held = _CELL.findall(text)
    listed = cells.load(Path(root) / cells.CELL_LIST)
    return [name for name in listed if name in held], sorted(set(held) - set(listed))


def netlist_path(name: str, root: Path = Path(".")) -> Path:
    return Path(root) / BUILD / "netlists" / f"{name}.sp"


def inputs(library: Path, names: list[str], corner: str, root: Path = Path("."),
           package: Path = PACKAGE) -> dict[str, str]:
    """The SHA-256 of every file that can change a verdict, by its name in the key.

    A converted netlist that is not there yet is made from the kit CDL, as umsel.workspace.prepare
    makes it; one that is there is taken as it is."""
    if corner not in CORNERS:
        raise RecordError(f"unknown corner {corner}")
    root, package, kit_root = _absolute(root), _absolute(package), _kit_root()
    files = [probes_path(Path(library)), root / cells.CELL_LIST]
    files += sorted(path for path in package.rglob("*.py") if "__pycache__" not in path.parts)
    files += sorted((package / "decks").glob("*.j2"))
    cdl = kit.kit_cdl()
    for name in names:
        path = netlist_path(name, root)
        if not path.is_file():
            netlist.convert(cdl, name, path)
        files.append(path)
    files += [cdl, kit.kit_path() / "libs.tech" / "ngspice" / ".spiceinit"]
    files += [root / name for name in SYNTH]

    found = {}
    for path in files:
        if _absolute(path).is_relative_to(package):
            name = f"{package.name}/{_absolute(path).relative_to(package).as_posix()}"
        else:
            name = _name(path, root, kit_root)
        found[name] = _sha256(path)
    # every model file that a deck reaches, followed as the result cache follows it
    deck = MODELS.format(section=CORNERS[corner]["section"])
    reached = cache.reached_files(deck, spice.kit_spiceinit(), root / BUILD / "runs" / corner)
    for path, digest in reached.items():
        found[_name(path, root, kit_root)] = digest
    for tool, line in tool_versions().items():
        found[f"version of {tool}"] = line
    return dict(sorted(found.items()))


def tool_versions() -> dict[str, str]:
    """The version lines of Yosys and OpenSTA, which map and time the counter."""
    found = {}
    for tool, flag in (("yosys", "-V"), ("sta", "-version")):
        try:
            done = subprocess.run([mapping.tool(tool), flag], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except (OSError, mapping.MappingError) as error:
            raise RecordError(f"cannot read the version of {tool}: {error}") from None
        line = (done.stdout.strip().splitlines() or [""])[0]
        if done.returncode != 0 or not line:
            raise RecordError(f"{tool} {flag} printed no version (exit {done.returncode})")
        found[tool] = line
    return found


def counter_period(library: Path, corner: str) -> dict:
    """The counter mapped onto the library and simulated whole: its smallest period against OpenSTA's."""
    out = BUILD / corner / "synth" / "record"
    try:
        mapped = mapping.map_counter(Path(library), out)
        mapping.check(mapped, mapping.read_cells(Path(library))[0])
    except mapping.MappingError as error:
        raise RecordError(f"the counter does not map onto {library}: {error}") from None
    found = counter_sim.characterise(Path(library), mapped.netlist, BUILD / corner / "counter_sim.json", corner)
    (BUILD / corner / "counter_sim.json").write_text(json.dumps(found, indent=2) + "\n")
    return found


def period_summary(found: dict) -> dict:
    ngspice, sta = found["ngspice_period_ns"], found["sta_period_ns"]
    passed = counter_sim.gate(ngspice, sta)
    return {"verdict": "pass" if passed else "fail", "points": len(found["search"]),
            "worst": {"ngspice_period_ns": _figure(ngspice), "sta_period_ns": _figure(sta),
                      "difference_share": _figure((sta - ngspice) / ngspice), "allowed_share": counter_sim.GATE},
            "failures": [] if passed else [f"OpenSTA's period {sta:g} ns is optimistic by more than "
                                           f"{counter_sim.GATE:.0%} of ngspice's {ngspice:g} ns"],
            "arrival": found["arrival"]}


def key(found: dict[str, str], version: str) -> str:
    """SHA-256 over the sorted (name, SHA-256) of the inputs and the ngspice version line."""
    digest = hashlib.sha256()
    for name, file_digest in sorted(found.items()):
        digest.update(f"{name}\0{file_digest}\n".encode())
    digest.update(f"ngspice\0{version}\n".encode())
    return digest.hexdigest()


def table_label(cell: str, table: tuple[str, str, str, str]) -> str:
    """A written constraint table as the unseen constraint check names it."""
    pin, _, timing_type, name = table
    return f"{cell}.{pin}.{timing_type}.{name}"


def judged_now(library: Path, names: list[str]) -> tuple[list[str], dict[str, list[str]]]:
    """The constraint tables and the leakage figures that a library holds for the named cells."""
    tables = sorted(table_label(name, table) for name in names for table in liberty.written_tables(library, name))
    _, written = leakage_check.read_library(library, names)
    states = {name: [when for when, _ in written[name].states] + ["cell_leakage_power"] for name in names}
    return tables, states


# the record

def _figure(value: float) -> float:
    return float(f"{value:.6g}")


def constraint_summary(rows: list[validate.Unseen]) -> dict:
    failed = validate.failures(rows)
    searched = [row for row in rows if not row.held]
    summary = {"verdict": "fail" if failed else "pass", "points": len(rows),
               "by_window": len(rows) - len(searched)}
    if searched:
        row = validate.worst(rows)
        summary["worst"] = {"table": row.label, "point_ns": [row.x, row.y], "error_ps": _figure(row.error * 1e3),
                            "allowed_ps": _figure(row.allowed * 1e3)}
    else:
        summary["worst"] = {"every_window_held": True}
    summary["failures"] = failed
    summary["judged"] = sorted({row.label for row in rows})
    return summary


def leakage_summary(rows: list[leakage_check.Unseen], unit: str) -> dict:
    if not rows:
        raise RecordError("the unseen leakage check judged no figure")
    misses = [row for row in rows if not row.ok]
    row = max(rows, key=lambda item: item.error / item.allowed)
    judged: dict[str, list[str]] = {}
    for item in rows:
        judged.setdefault(item.cell, []).append(item.when)
    return {
        "verdict": "fail" if misses else "pass",
        "points": len(rows),
        "worst": {"cell": row.cell, "state": row.when, "unit": unit, "written": _figure(row.written),
                  "rerun": _figure(row.measured), "error": _figure(row.error), "allowed": _figure(row.allowed)},
        "failures": [f"{item.cell} {item.when}: written {item.written:.6g}, rerun {item.measured:.6g}, "
                     f"allowed {item.allowed:.3g} {unit}" for item in misses],
        "judged": judged,
    }


def run_info(command: str, root: Path = Path("."), record: Path | None = None) -> dict:
    """The command, the commit the tree was at and whether it had uncommitted changes other than
    the record itself, the date."""
    def git(*arguments) -> str | None:
        try:
            done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        except OSError:
            return None
        return done.stdout if done.returncode == 0 else None

    commit = git("rev-parse", "HEAD")
    mine = [] if record is None else [f":(exclude){_absolute(record)}"]
    status = git("status", "--porcelain", "--", _absolute(root).as_posix(), *mine)
    return {"command": command, "commit": commit.strip() if commit else None,
            "uncommitted_changes": None if status is None else bool(status.strip()),
            "date": datetime.datetime.now(datetime.timezone.utc).isoformat(timespec="seconds")}


def build(library: Path, corner: str, names: list[str], constraint_rows: list[validate.Unseen],
          leakage_rows: list[leakage_check.Unseen], unit: str, found: dict[str, str], version: str,
          run: dict, root: Path = Path("."), period: dict | None = None) -> dict:
    return {
        "generated": GENERATED,
        "corner": corner,
        "library": {"path": _name(library, root, _kit_root()), "sha256": _sha256(library)},
        "cells": list(names),
        "key": key(found, version),
        "ngspice": version,
        "inputs": dict(sorted(found.items())),
        "checks": {CONSTRAINTS: constraint_summary(constraint_rows), LEAKAGE: leakage_summary(leakage_rows, unit),
                   PERIOD: period_summary(period)},
        "run": run,
    }


def write(record: dict, path: Path) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(f".{path.name}.tmp")
    scratch.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(scratch, path)


# verification

NUMBER = (int, float)
FIELDS = [
    ("generated", str), ("corner", str), ("library", dict), ("library.path", str), ("library.sha256", str),
    ("cells", list), ("key", str), ("ngspice", str), ("inputs", dict), ("checks", dict),
    (f"checks.{CONSTRAINTS}", dict), (f"checks.{CONSTRAINTS}.verdict", str),
    (f"checks.{CONSTRAINTS}.points", int), (f"checks.{CONSTRAINTS}.by_window", int),
    (f"checks.{CONSTRAINTS}.worst", dict), (f"checks.{CONSTRAINTS}.failures", list),
    (f"checks.{CONSTRAINTS}.judged", list),
    (f"checks.{LEAKAGE}", dict), (f"checks.{LEAKAGE}.verdict", str), (f"checks.{LEAKAGE}.points", int),
    (f"checks.{LEAKAGE}.worst", dict), (f"checks.{LEAKAGE}.worst.error", NUMBER),
    (f"checks.{LEAKAGE}.worst.allowed", NUMBER), (f"checks.{LEAKAGE}.failures", list),
    (f"checks.{LEAKAGE}.judged", dict),
    (f"checks.{PERIOD}", dict), (f"checks.{PERIOD}.verdict", str), (f"checks.{PERIOD}.points", int),
    (f"checks.{PERIOD}.worst", dict), (f"checks.{PERIOD}.worst.ngspice_period_ns", NUMBER),
    (f"checks.{PERIOD}.worst.sta_period_ns", NUMBER), (f"checks.{PERIOD}.failures", list),
    ("run", dict), ("run.command", str), ("run.commit", (str, type(None))),
    ("run.uncommitted_changes", (bool, type(None))), ("run.date", str),
]


def _shape(record) -> list[str]:
    """The fields that a record lacks or holds in another form. FIELDS names each object before
    the fields inside it, and a field inside one that is missing or garbled is not looked at."""
    if not isinstance(record, dict):
        return [f"unreadable: it holds a {type(record).__name__}, not an object"]
    found, flagged = [], []
    for name, kind in FIELDS:
        if any(name.startswith(f"{other}.") for other in flagged):
            continue
        parent, _, last = name.rpartition(".")
        value = record
        for part in parent.split(".") if parent else []:
            value = value[part]
        if last not in value:
            flagged.append(name)
            found.append(f"incomplete: no field {name}")
            continue
        value = value[last]
        kinds = kind if isinstance(kind, tuple) else (kind,)
        if not isinstance(value, kinds) or isinstance(value, bool) and bool not in kinds:
            flagged.append(name)
            found.append(f"unreadable: field {name} is not {_kind(kinds)}")
    return found


def _kind(kinds: tuple) -> str:
    words = {str: "a string", dict: "an object", list: "a list", int: "a count", float: "a number",
             bool: "true or false", type(None): "null"}
    if kinds == NUMBER:
        return "a number"
    return " or ".join(words[kind] for kind in kinds)


def _differences(recorded: dict, now: dict, recorded_version: str, version: str) -> list[str]:
    found = [f"{name} changed" for name in sorted(set(recorded) & set(now)) if recorded[name] != now[name]]
    found += [f"{name} is new since the record" for name in sorted(set(now) - set(recorded))]
    found += [f"{name} is gone since the record" for name in sorted(set(recorded) - set(now))]
    if recorded_version != version:
        found.append(f"ngspice is '{version}', the record has '{recorded_version}'")
    return found


def _lists(what: str, recorded: list[str], now: list[str]) -> list[str]:
    recorded, now = Counter(recorded), Counter(now)
    found = [f"incomplete: the library holds {what} {name}, which the record did not judge"
             for name in sorted(now - recorded)]
    found += [f"stale: the record judged {what} {name}, which the library does not hold"
              for name in sorted(recorded - now)]
    return found


def _verdicts(checks: dict) -> list[str]:
    found = []
    constraints, leakage_record = checks[CONSTRAINTS], checks[LEAKAGE]
    for name, check in ((CONSTRAINTS, constraints), (LEAKAGE, leakage_record), (PERIOD, checks[PERIOD])):
        if check["verdict"] != "pass":
            reasons = "; ".join(str(reason) for reason in check["failures"]) or "no reason given"
            found.append(f"failing: the {TITLES[name]} has verdict '{check['verdict']}': {reasons}")
        elif check["failures"]:
            found.append(f"failing: the {TITLES[name]} passed with failures listed: "
                         + "; ".join(str(reason) for reason in check["failures"]))
    worst = constraints["worst"]
    if constraints["verdict"] == "pass" and worst.get("every_window_held") is not True:
        error, allowed = worst.get("error_ps"), worst.get("allowed_ps")
        if not all(isinstance(value, NUMBER) and not isinstance(value, bool) for value in (error, allowed)):
            found.append(f"unreadable: checks.{CONSTRAINTS}.worst holds neither every_window_held nor "
                         f"error_ps and allowed_ps")
        elif error > allowed:
            found.append(f"failing: the {TITLES[CONSTRAINTS]} passed, but its worst point {worst.get('table')} "
                         f"is {error:g} ps off, allowed {allowed:g} ps")
    worst = checks[PERIOD]["worst"]
    if checks[PERIOD]["verdict"] == "pass" and not counter_sim.gate(worst["ngspice_period_ns"],
                                                                    worst["sta_period_ns"]):
        found.append(f"failing: the {TITLES[PERIOD]} passed, but OpenSTA's period {worst['sta_period_ns']:g} ns "
                     f"is optimistic by more than {counter_sim.GATE:.0%} of ngspice's "
                     f"{worst['ngspice_period_ns']:g} ns")
    worst = leakage_record["worst"]
    if leakage_record["verdict"] == "pass" and worst["error"] > worst["allowed"]:
        found.append(f"failing: the {TITLES[LEAKAGE]} passed, but its worst figure {worst.get('cell')} "
                     f"{worst.get('state')} is {worst['error']:g} off, allowed {worst['allowed']:g}")
    tables = len(constraints["judged"])
    if constraints["points"] != len(validate.POINTS) * tables:
        found.append(f"incomplete: the {TITLES[CONSTRAINTS]} counts {constraints['points']} points on {tables} "
                     f"tables, not {len(validate.POINTS)} a table")
    figures = sum(len(states) for states in leakage_record["judged"].values()
                  if isinstance(states, list))
    if leakage_record["points"] != figures:
        found.append(f"incomplete: the {TITLES[LEAKAGE]} counts {leakage_record['points']} points, "
                     f"but judged {figures} figures")
    return found


def problems(library: Path, corner: str, path: Path | None = None, root: Path = Path("."),
             package: Path = PACKAGE, version=None) -> list[str]:
    """Every reason why the record does not show a passing check of exactly this library by exactly
    the current code and kit, one line each. `version` is the ngspice version line, or a function
    that reads it."""
    library, root = Path(library), Path(root)
    path = Path(path) if path is not None else record_path(corner, root)
    if version is None:
        version = spice.ngspice_version
    if not path.is_file():
        return [f"missing: there is no record {path} of the checks on {library}"]
    try:
        record = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        return [f"unreadable: {path}: {error}"]
    shape = _shape(record)
    if shape:
        return shape

    found = []
    if record["corner"] != corner:
        found.append(f"stale: the record is of corner {record['corner']}, not {corner}")
    try:
        digest = _sha256(library)
    except RecordError as error:
        return found + [f"missing: {error}"]
    if digest != record["library"]["sha256"]:
        found.append(f"stale: {library} has SHA-256 {digest[:16]}..., the record judged "
                     f"{record['library']['sha256'][:16]}...")
    try:
        names, unlisted = held_cells(library, root)
    except Exception as error:
        return found + [f"unreadable: {type(error).__name__}: {error}"]
    if unlisted:
        found.append(f"incomplete: {library} holds {', '.join(unlisted)}, which the cell list does not name, "
                     f"so no check judged them")
    if names != record["cells"]:
        found.append(f"stale: the record judged the cells {', '.join(map(str, record['cells'])) or 'none'}, "
                     f"the library holds {', '.join(names) or 'none'} of the cell list")

    try:
        line = version() if callable(version) else version
        now = inputs(library, names, corner, root, package)
    except Exception as error:
        found.append(f"unreadable: the inputs of the key: {type(error).__name__}: {error}")
    else:
        if key(now, line) != record["key"]:
            changes = _differences(record["inputs"], now, record["ngspice"], line)
            found += [f"stale: {change}" for change in changes] or [
                "stale: the key differs from the record's, though its listed inputs match"]

    checks = record["checks"]
    try:
        tables, states = judged_now(library, names)
    except Exception as error:
        found.append(f"unreadable: the library's tables and states: {type(error).__name__}: {error}")
    else:
        found += _lists("the constraint table", checks[CONSTRAINTS]["judged"], tables)
        judged = checks[LEAKAGE]["judged"]
        for name in sorted(set(states) | set(judged)):
            recorded = judged.get(name, [])
            found += _lists(f"the leakage figure of {name}", recorded if isinstance(recorded, list) else [],
                            states.get(name, []))
    return found + _verdicts(checks)


# command lines

def _display(path: Path) -> str:
    try:
        return _absolute(path).relative_to(_absolute(Path.cwd())).as_posix()
    except ValueError:
        return str(path)


def make(library: Path, corner: str, path: Path, command: str, root: Path = Path("."),
         package: Path = PACKAGE) -> int:
    what = "make records"
    library = Path(library)
    try:
        names, unlisted = held_cells(library, root)
        if unlisted:
            raise RecordError(f"{library} holds {', '.join(unlisted)}, which the cell list does not name")
        if not names:
            raise RecordError(f"{library} holds no cell of the cell list")
        before = _sha256(library)
        found = inputs(library, names, corner, root, package)
        constraint_rows, _ = validate.run(library, names, corner)
        leakage_rows, unit = leakage_check.run_unseen(library, names, corner)
        period = counter_period(library, corner)
        after = inputs(library, names, corner, root, package)
        if _sha256(library) != before:
            raise RecordError(f"{library} changed while the checks ran")
        if after != found:
            raise RecordError("the inputs changed while the checks ran: "
                              + ", ".join(_differences(found, after, "", "")))
        version = spice.ngspice_version()
        record = build(library, corner, names, constraint_rows, leakage_rows, unit, found, version,
                       run_info(command, root, path), root, period)
    except Exception as error:
        print(f"{what} FAILED: {type(error).__name__}: {error}")
        return 1

    reports = Path(root) / BUILD / corner
    reports.mkdir(parents=True, exist_ok=True)
    (reports / "unseen.md").write_text(validate.report(constraint_rows) + "\n")
    (reports / "leakage_unseen.md").write_text(leakage_check.unseen_table(leakage_rows, unit) + "\n")
    write(record, path)
    for name, check in record["checks"].items():
        print(f"{TITLES[name]}: {check['verdict']} on {check['points']} points, worst {json.dumps(check['worst'])}")
    print(f"wrote {_display(path)} for {_display(library)} ({len(names)} cells, key {record['key'][:16]}...)")
    failing = [TITLES[name] for name, check in record["checks"].items() if check["verdict"] != "pass"]
    if failing:
        print(f"{what} FAILED: {' and '.join(failing)} failed; the record keeps the failing verdict")
        return 1
    return 0


def verify(library: Path, corner: str, path: Path, root: Path = Path("."), package: Path = PACKAGE,
           version=None) -> int:
    found = problems(library, corner, path, root, package, version)
    shown = _display(path)
    for problem in found:
        print(f"{shown}: {problem}")
    if found:
        print(f"records check FAILED: {len(found)} problem{'s' if len(found) > 1 else ''} with {shown}; run "
              f"`{remedy(corner)}` and commit {shown}")
        return 1
    record = json.loads(Path(path).read_text())
    checks = record["checks"]
    print(f"records check passed: {shown} holds passing checks of exactly {_display(library)} "
          f"({len(record['cells'])} cells, {checks[CONSTRAINTS]['points']} unseen constraint points, "
          f"{checks[LEAKAGE]['points']} unseen leakage figures, the counter period "
          f"{checks[PERIOD]['worst']['ngspice_period_ns']:g} ns against OpenSTA's "
          f"{checks[PERIOD]['worst']['sta_period_ns']:g} ns) with the current code and kit")
    return 0


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m umsel.records", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("make", "run the checks on a library and write its record"),
                       ("verify", "fail unless the record is fresh, complete and passing")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--corner", default="tt", choices=sorted(CORNERS))
        command.add_argument("--record", type=Path, default=None,
                             help="the record file (default reports/checks_CORNER.json)")
        command.add_argument("liberty", type=Path)
    arguments = parser.parse_args(argv)
    path = arguments.record or record_path(arguments.corner)
    if arguments.command == "make":
        return make(arguments.liberty, arguments.corner, path, shlex.join(["python", "-m", "umsel.records", *argv]))
    return verify(arguments.liberty, arguments.corner, path)


if __name__ == "__main__":
    sys.exit(main())
