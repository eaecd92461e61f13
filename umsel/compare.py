"""Two written libraries table by table: the largest change of each table kind, on the same grids."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from umsel import liberty

# a rebuild whose decks changed only where no answer should move keeps every entry within 0.05 ps
LIMIT = 0.05e-3


class CompareError(RuntimeError):
    pass


@dataclass
class Change:
    """The largest change (ns) of one table kind, where it happened, and how many entries it covers."""
    kind: str
    largest: float
    where: str
    entries: int


def kind_of(key: tuple[str, str, str, str]) -> str:
    """A table kind: its timing type and table name, such as setup_rising rise_constraint."""
    return f"{key[2]} {key[3]}"


def changes(old: dict, new: dict) -> tuple[list[Change], list[str]]:
    """The largest change of every table kind between two sets of tables by cell, and the
    differences in what the two hold (a cell, a table or a grid)."""
    largest: dict[str, Change] = {}
    problems = []
    for cell in sorted(set(old) | set(new)):
        if cell not in old or cell not in new:
            problems.append(f"{cell}: only in the {'new' if cell in new else 'old'} library")
            continue
        for key in sorted(set(old[cell]) | set(new[cell])):
            label = f"{cell} {key[0]} from {key[1]} {kind_of(key)}"
            if key not in old[cell] or key not in new[cell]:
                problems.append(f"{label}: only in the {'new' if key in new[cell] else 'old'} library")
                continue
            before, after = old[cell][key], new[cell][key]
            if before["index_1"] != after["index_1"] or before["index_2"] != after["index_2"]:
                problems.append(f"{label}: the grid changed")
                continue
            shape = (len(before["index_1"]), len(before["index_2"]))
            for values in (before["values"], after["values"]):
                if len(values) != shape[0] or any(len(row) != shape[1] for row in values):
                    raise CompareError(f"{label}: values do not fill the {shape[0]} x {shape[1]} grid")
            change = largest.setdefault(kind_of(key), Change(kind_of(key), 0.0, "", 0))
            for i, x in enumerate(before["index_1"]):
                for j, y in enumerate(before["index_2"]):
                    moved = abs(after["values"][i][j] - before["values"][i][j])
                    change.entries += 1
                    if moved > change.largest or not change.where:
                        change.largest = moved
                        change.where = f"{label} at ({x:g}, {y:g})"
    return [largest[kind] for kind in sorted(largest)], problems


def read(path: Path) -> dict:
    tables = liberty.library_tables(path, delays=True)
    for cell, found in liberty.library_tables(path).items():
        tables.setdefault(cell, {}).update(found)
    return tables


def report(rows: list[Change], problems: list[str]) -> str:
    lines = ["| table kind | entries | largest change (ps) | where |", "|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.kind} | {row.entries} | {row.largest * 1e3:.4f} | {row.where} |")
    lines += [f"- {problem}" for problem in problems]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m umsel.compare")
    parser.add_argument("old", type=Path)
    parser.add_argument("new", type=Path)
    parser.add_argument("--limit-ps", type=float, default=LIMIT * 1e3)
    arguments = parser.parse_args(argv)
    limit = arguments.limit_ps * 1e-3
    try:
        rows, problems = changes(read(arguments.old), read(arguments.new))
    except Exception as error:
        print(f"compare FAILED: {type(error).__name__}: {error}")
        return 1
    print(report(rows, problems))
    over = [row for row in rows if row.largest > limit]
    if problems or over or not rows:
        print(f"compare FAILED: {len(problems)} differences in what the libraries hold, {len(over)} table kinds "
              f"past {limit * 1e3:g} ps" + ("" if rows else ", and no table to compare"))
        return 1
    print(f"compare passed: {sum(row.entries for row in rows)} entries within {limit * 1e3:g} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
