"""Records of the own checks, from stubbed check results on a small case; none runs a deck."""

import json
import os
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from umsel import leakage_check, records, spice, validate

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "records"
VERSION = "** ngspice-45 : Circuit level simulation program"
NAMES = ["sg13g2_inv_1", "sg13g2_dlhq_1"]
TABLES = ["sg13g2_dlhq_1.D.hold_falling.rise_constraint", "sg13g2_dlhq_1.D.setup_falling.rise_constraint"]
NGSPICE = "ihp-sg13g2/libs.tech/ngspice"
# the kit files that a record names: the .spiceinit, what a deck reaches from it and from
# cornerMOSlv.lib at tt, and the CDL the netlists are converted from
KIT_FILES = [f"{NGSPICE}/.spiceinit", f"{NGSPICE}/models/cornerMOSlv.lib", f"{NGSPICE}/models/sg13g2_moslv_mod.lib",
             f"{NGSPICE}/models/sg13g2_moslv_parm.lib", f"{NGSPICE}/osdi/psp103.osdi",
             f"{NGSPICE}/osdi/psp103_nqs.osdi", f"{NGSPICE}/osdi/r3_cmc.osdi", f"{NGSPICE}/osdi/mosvar.osdi",
             "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"]


def real_kit() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the kit"
    return Path(root)


def copy_kit(target: Path) -> Path:
    source = real_kit()
    for name in KIT_FILES:
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, target / name)
    return target


def flip_byte(path: Path, old: bytes, new: bytes) -> None:
    data = path.read_bytes()
    assert data.count(old) >= 1 and len(old) == len(new), old
    path.write_bytes(data.replace(old, new, 1))


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the parts of the project that a record names, beside a copy of the kit files."""
    root = tmp_path / "project"
    (root / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "sg13g2.toml", root / "cells")
    (root / "liberty").mkdir()
    for name in ("umsel_tt.lib", "umsel_tt.probes.json"):
        shutil.copy(CASE / name, root / "liberty")
    shutil.copytree(ROOT / "umsel", root / "umsel", ignore=shutil.ignore_patterns("__pycache__"))
    monkeypatch.setenv("PDK_ROOT", str(copy_kit(tmp_path / "pdk_a")))
    monkeypatch.setattr(spice, "ngspice_version", lambda: VERSION)
    monkeypatch.setattr(records, "tool_versions", lambda: {"yosys": "Yosys 0.69", "sta": "3.1.0"})
    (root / "synth").mkdir()
    for name in ("map.tcl", "counter.v"):
        shutil.copy(ROOT / "synth" / name, root / "synth")
    monkeypatch.chdir(root)
    return SimpleNamespace(tmp=tmp_path, root=root, package=root / "umsel", library=root / "liberty" / "umsel_tt.lib",
                           record=root / "reports" / "checks_tt.json")


PERIODS = {"ngspice_period_ns": 0.741, "sta_period_ns": 0.7896}


def stub_checks(monkeypatch, *, skip_table=None, skip_state=None, constraint_miss=False, leakage_miss=False,
                sta_period=PERIODS["sta_period_ns"]):
    """Both checks answer from the written library, without a deck: every window holds, and every
    figure is met again within 0.01 pW, unless told otherwise."""
    def run_constraints(library, names, corner):
        tables, _ = records.judged_now(library, names)
        rows = [validate.Unseen(label, x, y, 0.2, 0.19, 0.21) for label in tables if label != skip_table
                for x, y in validate.POINTS.values()]
        if constraint_miss:
            rows[0].measured = 0.25
        return rows, None

    def run_leakage(library, names, corner):
        unit, written = leakage_check.read_library(library, names)
        rows = []
        for name in names:
            for when, value in [*written[name].states, ("cell_leakage_power", written[name].total)]:
                if (name, when) != skip_state:
                    rows.append(leakage_check.Unseen(name, when, value, value + 0.01, 1e-12))
        if leakage_miss:
            rows[0].measured = rows[0].written * 1.5
        return rows, unit

    def run_period(library, corner):
        return {**PERIODS, "sta_period_ns": sta_period, "search": [{}] * 14,
                "arrival": {"launch_pin": "_46_/Q", "capture": "_49_", "d_arrival_ns": 0.666}}

    monkeypatch.setattr(validate, "run", run_constraints)
    monkeypatch.setattr(leakage_check, "run_unseen", run_leakage)
    monkeypatch.setattr(records, "counter_period", run_period)


def make(project, monkeypatch, **stubs) -> int:
    stub_checks(monkeypatch, **stubs)
    return records.make(project.library, "tt", project.record, "python -m umsel.records make --corner tt LIB",
                        project.root, project.package)


def problems(project) -> list[str]:
    return records.problems(project.library, "tt", project.record, project.root, project.package, VERSION)


def verify(project, capsys) -> tuple[int, list[str]]:
    capsys.readouterr()
    code = records.verify(project.library, "tt", project.record, project.root, project.package, VERSION)
    return code, capsys.readouterr().out.splitlines()


def edit_record(project, change) -> None:
    record = json.loads(project.record.read_text())
    change(record)
    project.record.write_text(json.dumps(record, indent=1))


@pytest.fixture
def made(project, monkeypatch, capsys):
    assert make(project, monkeypatch) == 0
    capsys.readouterr()
    return project


# a fresh record

def test_fresh_record_passes(made, capsys):
    code, lines = verify(made, capsys)
    assert code == 0, lines
    assert lines[-1].startswith("records check passed")


def test_record_holds_the_library_key_verdicts_judged_lists_and_run(made):
    text = made.record.read_text()
    record = json.loads(text)
    assert list(record)[0] == "generated" and "make records" in record["generated"]
    assert "python -m umsel.records" in record["generated"]
    assert record["library"] == {"path": "liberty/umsel_tt.lib",
                                 "sha256": records._sha256(made.library)}
    assert record["cells"] == NAMES
    assert record["ngspice"] == VERSION
    assert record["key"] == records.key(record["inputs"], VERSION)
    names = set(record["inputs"])
    assert {"cells/sg13g2.toml", "liberty/umsel_tt.probes.json", "umsel/records.py", "umsel/validate.py",
            "umsel/decks/constraint.sp.j2", "umsel/decks/leakage.sp.j2", "build/netlists/sg13g2_inv_1.sp",
            "build/netlists/sg13g2_dlhq_1.sp"} <= names
    assert {f"$PDK_ROOT/{name}" for name in KIT_FILES} <= names
    assert str(made.tmp) not in text

    constraints = record["checks"]["unseen_constraints"]
    assert constraints["verdict"] == "pass" and constraints["points"] == 4 and constraints["by_window"] == 4
    assert constraints["worst"] == {"every_window_held": True}
    assert constraints["judged"] == TABLES
    leakage = record["checks"]["unseen_leakage"]
    assert leakage["verdict"] == "pass" and leakage["points"] == 5
    assert leakage["judged"] == {"sg13g2_inv_1": ["!A", "A", "cell_leakage_power"],
                                 "sg13g2_dlhq_1": ["D&GATE&Q", "cell_leakage_power"]}
    assert leakage["worst"]["cell"] == "sg13g2_inv_1" and leakage["worst"]["state"] == "!A"
    assert leakage["worst"]["allowed"] == pytest.approx(1.0)
    assert set(record["run"]) == {"command", "commit", "uncommitted_changes", "date"}


def test_run_is_not_verified(made, capsys):
    def change(record):
        record["run"].update(command="python -m umsel.records make --corner tt other.lib", commit="0" * 40, uncommitted_changes=True, date="1970-01-01")
    edit_record(made, change)
    assert verify(made, capsys)[0] == 0


def test_run_names_the_commit_and_changes_other_than_the_record(tmp_path):
    import subprocess

    def git(*arguments):
        subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *arguments], cwd=tmp_path, check=True,
                       capture_output=True)
    git("init", "-q")
    (tmp_path / "a.txt").write_text("a\n")
    git("add", "a.txt")
    git("commit", "-q", "-m", "a")
    record = tmp_path / "reports" / "checks_tt.json"
    record.parent.mkdir()
    record.write_text("{}\n")
    run = records.run_info("python -m umsel.records make", tmp_path, record)
    assert re.fullmatch(r"[0-9a-f]{40}", run["commit"]) and run["uncommitted_changes"] is False
    assert run["command"] == "python -m umsel.records make" and run["date"]
    (tmp_path / "a.txt").write_text("b\n")
    assert records.run_info("c", tmp_path, record)["uncommitted_changes"] is True


# stale

@pytest.mark.parametrize("where, old, new, named", [
    ("liberty/umsel_tt.lib", b"value : 80;", b"value : 81;", "liberty/umsel_tt.lib has SHA-256"),
    ("cells/sg13g2.toml", b"characterised by umsel", b"characterised by umseL", "cells/sg13g2.toml changed"),
    ("build/netlists/sg13g2_inv_1.sp", b"converted", b"Converted", "build/netlists/sg13g2_inv_1.sp changed"),
    ("umsel/decks/leakage.sp.j2", b".lib", b".LIB", "umsel/decks/leakage.sp.j2 changed"),
    ("synth/map.tcl", b"dfflibmap", b"dffLibmap", "synth/map.tcl changed"),
])
def test_one_changed_byte_makes_the_record_stale(made, capsys, where, old, new, named):
    flip_byte(made.root / where, old, new)
    code, lines = verify(made, capsys)
    assert code == 1
    assert any(named in line for line in lines), lines
    assert "make records CORNER=tt" in lines[-1]
    flip_byte(made.root / where, new, old)
    assert verify(made, capsys)[0] == 0


def test_changed_model_file_and_ngspice_make_the_record_stale(made, capsys):
    model = made.tmp / "pdk_a" / NGSPICE / "models" / "sg13g2_moslv_parm.lib"
    data = model.read_bytes()
    flip_byte(model, b"0", b"1")
    assert problems(made) == [f"stale: $PDK_ROOT/{NGSPICE}/models/sg13g2_moslv_parm.lib changed"]
    model.write_bytes(data)
    assert records.problems(made.library, "tt", made.record, made.root, made.package, VERSION + " rebuilt") == [
        f"stale: ngspice is '{VERSION} rebuilt', the record has '{VERSION}'"]


def test_a_new_module_makes_the_record_stale(made):
    (made.package / "extra.py").write_text("")
    assert problems(made) == ["stale: umsel/extra.py is new since the record"]


def test_record_made_under_another_pdk_root_matches(made, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(copy_kit(made.tmp / "pdk_b")))
    assert problems(made) == []
    # the kit's files still count under the other root
    flip_byte(made.tmp / "pdk_b" / NGSPICE / "osdi" / "psp103.osdi", b"ELF", b"ELV")
    assert problems(made) == [f"stale: $PDK_ROOT/{NGSPICE}/osdi/psp103.osdi changed"]


def test_missing_netlist_is_converted_again_from_the_kit(made):
    netlist = made.root / "build" / "netlists" / "sg13g2_dlhq_1.sp"
    text = netlist.read_text()
    netlist.unlink()
    assert problems(made) == []
    assert netlist.read_text() == text


def test_unset_pdk_root_fails(made, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    found = problems(made)
    assert len(found) == 1 and found[0].startswith("unreadable: the inputs of the key: ") and "PDK_ROOT" in found[0]


# judged lists

def test_table_missing_from_the_judged_list_fails(project, monkeypatch, capsys):
    assert make(project, monkeypatch, skip_table=TABLES[1]) == 0
    code, lines = verify(project, capsys)
    assert code == 1
    assert any(f"the library holds the constraint table {TABLES[1]}, which the record did not judge" in line
               for line in lines), lines


def test_table_missing_from_an_edited_judged_list_fails(made):
    edit_record(made, lambda record: record["checks"]["unseen_constraints"]["judged"].remove(TABLES[0]))
    found = problems(made)
    assert f"incomplete: the library holds the constraint table {TABLES[0]}, which the record did not judge" in found


def test_leakage_state_missing_from_the_judged_list_fails(project, monkeypatch):
    assert make(project, monkeypatch, skip_state=("sg13g2_dlhq_1", "D&GATE&Q")) == 0
    assert problems(project) == [
        "incomplete: the library holds the leakage figure of sg13g2_dlhq_1 D&GATE&Q, which the record did not judge"]


def test_table_added_to_the_library_fails(made):
    gate = "    pin (GATE) {\n      direction : input;\n      clock : true;\n"
    table = ('      timing () {\n        related_pin : "D";\n        timing_type : hold_rising;\n'
             '        rise_constraint (constraint_2x2) {\n          index_1 ("0.0186, 2.5074");\n'
             '          index_2 ("0.0186, 2.5074");\n          values ("0.1, 0.2", "0.3, 0.4");\n        }\n'
             '      }\n')
    text = made.library.read_text()
    assert text.count(gate) == 1
    made.library.write_text(text.replace(gate, gate + table))
    found = problems(made)
    assert found[0].startswith("stale: ") and "liberty/umsel_tt.lib has SHA-256" in found[0]
    assert found[1:] == ["incomplete: the library holds the constraint table "
                         "sg13g2_dlhq_1.GATE.hold_rising.rise_constraint, which the record did not judge"]


# missing, unreadable, incomplete, failing

def test_missing_record_fails(project, capsys):
    code, lines = verify(project, capsys)
    assert code == 1
    assert lines[0].startswith("reports/checks_tt.json: missing")
    assert "make records CORNER=tt" in lines[-1]


@pytest.mark.parametrize("text", ['{"generated": "by make records", "corner": ', "", "not json", "\x00\x01"])
def test_garbled_record_fails(made, capsys, text):
    made.record.write_text(text)
    code, lines = verify(made, capsys)
    assert code == 1
    assert "unreadable" in lines[0] and "make records CORNER=tt" in lines[-1]


@pytest.mark.parametrize("field", ["generated", "key", "inputs", "library.sha256", "cells", "ngspice",
                                   "checks.unseen_constraints", "checks.unseen_constraints.judged",
                                   "checks.unseen_leakage.worst", "checks.unseen_leakage.verdict",
                                   "checks.unseen_leakage.points", "run.commit", "run"])
def test_record_with_a_field_missing_fails(made, capsys, field):
    def drop(record):
        *parents, last = field.split(".")
        for part in parents:
            record = record[part]
        del record[last]
    edit_record(made, drop)
    assert problems(made) == [f"incomplete: no field {field}"]
    code, lines = verify(made, capsys)
    assert code == 1 and "make records CORNER=tt" in lines[-1]


@pytest.mark.parametrize("field, value", [("cells", "sg13g2_inv_1"), ("checks.unseen_constraints.points", "4"),
                                          ("checks.unseen_leakage.points", True), ("checks", [])])
def test_record_with_a_field_of_another_kind_fails(made, field, value):
    def replace(record):
        *parents, last = field.split(".")
        for part in parents:
            record = record[part]
        record[last] = value
    edit_record(made, replace)
    found = problems(made)
    assert len(found) == 1 and found[0].startswith(f"unreadable: field {field} is not")


def test_failing_constraint_verdict_fails(project, monkeypatch, capsys):
    assert make(project, monkeypatch, constraint_miss=True) == 1
    record = json.loads(project.record.read_text())
    constraints = record["checks"]["unseen_constraints"]
    assert constraints["verdict"] == "fail"
    assert constraints["worst"]["table"] == TABLES[0] and constraints["worst"]["error_ps"] == pytest.approx(50)
    assert constraints["worst"]["allowed_ps"] == pytest.approx(12.5)
    code, lines = verify(project, capsys)
    assert code == 1
    assert [line for line in lines if "failing" in line] == [
        f"reports/checks_tt.json: failing: the unseen constraint check has verdict 'fail': {TABLES[0]}: 50.00 ps "
        f"at (0.12385, 0.37235) ns, allowed 12.50 ps"]


def test_failing_leakage_verdict_fails(project, monkeypatch):
    assert make(project, monkeypatch, leakage_miss=True) == 1
    found = problems(project)
    assert len(found) == 1 and found[0].startswith("failing: the unseen leakage check has verdict 'fail': "
                                                   "sg13g2_inv_1 !A: written 40, rerun 60")


@pytest.mark.parametrize("sta_period, verdict", [(0.6670, "pass"), (0.6668, "fail")])
def test_counter_period_just_inside_and_past_the_gate(project, monkeypatch, sta_period, verdict):
    # 0.741 ns in ngspice allows OpenSTA down to 0.6669 ns
    assert make(project, monkeypatch, sta_period=sta_period) == (0 if verdict == "pass" else 1)
    record = json.loads(project.record.read_text())
    assert record["checks"]["counter_period"]["verdict"] == verdict
    found = problems(project)
    if verdict == "pass":
        assert found == []
    else:
        assert len(found) == 1 and found[0].startswith("failing: the counter period check has verdict 'fail': "
                                                       "OpenSTA's period 0.6668 ns is optimistic")


def test_a_passing_period_whose_figures_miss_the_gate_fails(made):
    edit_record(made, lambda record: record["checks"]["counter_period"]["worst"].update(sta_period_ns=0.6))
    found = problems(made)
    assert len(found) == 1 and "OpenSTA's period 0.6 ns is optimistic" in found[0]


def test_another_yosys_makes_the_record_stale(made, monkeypatch):
    monkeypatch.setattr(records, "tool_versions", lambda: {"yosys": "Yosys 0.70", "sta": "3.1.0"})
    assert any("version of yosys" in line for line in problems(made))


def test_pass_with_a_worst_figure_past_its_allowance_fails(made):
    def change(record):
        record["checks"]["unseen_leakage"]["worst"]["error"] = 2.0
    edit_record(made, change)
    assert len(problems(made)) == 1 and "is 2 off, allowed 1" in problems(made)[0]


def test_point_count_off_the_judged_list_fails(made):
    edit_record(made, lambda record: record["checks"]["unseen_constraints"].update(points=3))
    assert problems(made) == [
        "incomplete: the unseen constraint check counts 3 points on 2 tables, not 2 a table"]


def test_every_problem_is_one_line(made, capsys):
    flip_byte(made.library, b"value : 80;", b"value : 81;")
    flip_byte(made.package / "decks" / "delay.sp.j2", b".lib", b".LIB")
    edit_record(made, lambda record: record["checks"]["unseen_leakage"].update(verdict="fail"))
    code, lines = verify(made, capsys)
    assert code == 1
    assert len(lines) == 4 and all(line.startswith("reports/checks_tt.json: ") for line in lines[:3])
    assert lines[-1] == ("records check FAILED: 3 problems with reports/checks_tt.json; "
                         "run `make records CORNER=tt` and commit reports/checks_tt.json")


# the key follows what a deck reaches

def test_every_deck_reaches_the_models_through_one_line():
    for template in sorted((ROOT / "umsel" / "decks").glob("*.j2")):
        lines = template.read_text().splitlines()
        reaching = [line for line in lines if re.match(r"\s*(\.lib|\.inc(?:lude)?|osdi|pre_osdi)\b", line, re.IGNORECASE)]
        assert reaching == [".lib cornerMOSlv.lib {{ corner.section }}", ".include {{ netlist }}"], template


# the committed record

@pytest.mark.kit
def test_committed_record_is_fresh_and_passing(capsys):
    """Reads the real kit and `ngspice --version`; runs no deck."""
    code = records.verify(ROOT / "liberty" / "umsel_tt.lib", "tt", ROOT / "reports" / "checks_tt.json", ROOT)
    output = capsys.readouterr().out
    assert code == 0, output
