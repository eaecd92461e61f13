from pathlib import Path

import pytest

from umsel import pending
from umsel.pending import PendingError, check

CASES = Path(__file__).parent / "cases" / "pending"


def write(tmp_path: Path, *lines: str) -> Path:
    path = tmp_path / "pending"
    path.write_text("\n".join(lines) + "\n")
    return path


# valid lists

def test_valid_list_passes():
    rows = check(CASES / "valid")
    assert [row.key for row in rows] == [
        "spec:latch",
        "spec:scan_flops",
        "umsel:arcs:dfrbp_1/Q_N",
        "umsel:leakage",
    ]
    assert rows[1].item is None and rows[1].name == "spec"
    assert rows[3].item is None
    assert rows[2].reason.startswith("tool:")


def test_comments_and_blank_lines_only(tmp_path):
    assert check(write(tmp_path, "# nothing pending", "", "   ")) == []


def test_spec_row_may_mention_median(tmp_path):
    rows = check(write(tmp_path, "spec:latch   not built yet, kit median comparison follows"))
    assert rows[0].name == "spec"


def test_part_row_with_an_item_fails(tmp_path):
    with pytest.raises(PendingError, match="spec:PART"):
        check(write(tmp_path, "spec:latch:setup   not built yet"))


def test_signoff_spec_row_naming_a_gate_fails(tmp_path):
    with pytest.raises(PendingError, match="accuracy gate"):
        check(write(tmp_path, "umsel:spec:timed_paths   not built yet"))


# accuracy gates

def test_goals_row_for_kit_median_fails():
    with pytest.raises(PendingError, match="accuracy gate"):
        check(CASES / "goals_median")


def test_unseen_row_fails():
    with pytest.raises(PendingError, match="unseen"):
        check(CASES / "unseen")


def test_arcs_row_naming_timed_paths_fails():
    with pytest.raises(PendingError, match="timed paths"):
        check(CASES / "arcs_timed_paths")


@pytest.mark.parametrize(
    "line",
    [
        "umsel:arcs:dfrbp_1   tool: rerun against the reference",
        "umsel:arcs:dfrbp_1   tool: Median error not measured",
        "umsel:sta:timed_path   tool: OpenSTA run pending",
        "umsel:sta:setup   waits for the timed path report",
        "umsel:reference   tool: ngspice deck pending",
    ],
)
def test_non_spec_row_naming_gate_fails(tmp_path, line):
    with pytest.raises(PendingError, match="accuracy gate"):
        check(write(tmp_path, line))


def test_tool_row_without_gate_passes(tmp_path):
    rows = check(write(tmp_path, "umsel:sta:setup   tool: OpenSTA run pending"))
    assert rows[0].reason == "tool: OpenSTA run pending"


# spec rows

def test_spec_row_without_not_built_fails():
    with pytest.raises(PendingError, match="not built"):
        check(CASES / "spec_built")


def test_spec_row_with_not_built_passes(tmp_path):
    assert len(check(write(tmp_path, "spec:latch   Not built yet"))) == 1


# garbled and missing input

def test_key_without_reason_fails():
    with pytest.raises(PendingError, match="no reason"):
        check(CASES / "no_reason")


def test_key_with_four_fields_fails():
    with pytest.raises(PendingError, match="NAME:CHECK"):
        check(CASES / "long_key")


@pytest.mark.parametrize("key", ["umsel", ":spec:latch", "umsel::latch", "umsel:spec:"])
def test_malformed_key_fails(tmp_path, key):
    with pytest.raises(PendingError, match="NAME:CHECK"):
        check(write(tmp_path, f"{key}   not built yet"))


def test_every_bad_line_is_reported(tmp_path):
    path = write(tmp_path, "spec:latch   not built yet", "umsel:unseen:x   tool: sweep", "garbled")
    with pytest.raises(PendingError) as error:
        check(path)
    assert "line 2" in str(error.value)
    assert "line 3" in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PendingError, match="not found"):
        check(tmp_path / "pending")


# command line

def test_main_prints_heading(capsys):
    path = str(CASES / "valid")
    assert pending.main([path]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == f"{path} (4 rows)"
    assert len(out) == 5


def test_main_fails_on_bad_list(capsys):
    assert pending.main([str(CASES / "unseen")]) != 0
    assert "unseen" in capsys.readouterr().err


def test_main_fails_on_missing_file(tmp_path, capsys):
    assert pending.main([str(tmp_path / "pending")]) != 0
    assert "not found" in capsys.readouterr().err
