"""Window check: a setup and the hold of the same pin and data edge never sum below zero."""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

from umsel import grid

# the check that opens the window, and the one that closes it
PAIRS = (
    ("setup_rising", "hold_rising"),
    ("setup_falling", "hold_falling"),
    ("recovery_rising", "removal_rising"),
    ("recovery_falling", "removal_falling"),
    ("non_seq_setup_rising", "non_seq_hold_rising"),
    ("non_seq_setup_falling", "non_seq_hold_falling"),
)


class WindowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Window:
    label: str
    x: float
    y: float
    opening: float
    closing: float

    @property
    def width(self) -> float:
        return self.opening + self.closing


def points(opening: dict, closing: dict) -> list[tuple[float, float]]:
    """The grid points of both tables and the midpoint of every cell of their union grid.

    On each cell of the union grid both tables are bilinear, so their sum is a convex combination
    of its values at the cell's corners, and the grid points decide. The midpoints are checked too.
    """
    index_1 = sorted({*opening["index_1"], *closing["index_1"]})
    index_2 = sorted({*opening["index_2"], *closing["index_2"]})
    found = [(x, y) for x in index_1 for y in index_2]
    found += [((x0 + x1) / 2, (y0 + y1) / 2) for x0, x1 in zip(index_1, index_1[1:])
              for y0, y1 in zip(index_2, index_2[1:])]
    return found


def widths(label: str, opening: dict, closing: dict) -> list[Window]:
    for name, table in (("opening", opening), ("closing", closing)):
        for key in ("index_1", "index_2", "values"):
            if key not in table:
                raise WindowError(f"{label}: the {name} table has no {key}")
    for axis in ("index_1", "index_2"):
        if (opening[axis][0], opening[axis][-1]) != (closing[axis][0], closing[axis][-1]):
            raise WindowError(f"{label}: the two tables span different {axis} ranges")
    rows = []
    for x, y in points(opening, closing):
        rows.append(Window(label, x, y, grid.bilinear(opening["index_1"], opening["index_2"], opening["values"], x, y),
                           grid.bilinear(closing["index_1"], closing["index_2"], closing["values"], x, y)))
    return rows


def narrowest(rows: list[Window]) -> Window:
    if not rows:
        raise WindowError("no window to judge")
    return min(rows, key=lambda row: row.width)


def library_windows(tables: dict, cell: str) -> list[tuple[str, list[Window], bool]]:
    """Every pair of a cell's written constraint tables: (label, widths, on one grid).

    tables maps (pin, related, timing_type, table) to its index and values."""
    found = []
    for (pin, related, timing_type, kind), table in sorted(tables.items()):
        for opening_type, closing_type in PAIRS:
            if timing_type != opening_type:
                continue
            label = f"{cell}.{pin}.{opening_type}+{closing_type}.{kind}"
            other = tables.get((pin, related, closing_type, kind))
            if other is None:
                raise WindowError(f"{label}: the library has {opening_type} but no {closing_type} table")
            shared = table["index_1"] == other["index_1"] and table["index_2"] == other["index_2"]
            found.append((label, widths(label, table, other), shared))
    for (pin, related, timing_type, kind) in tables:
        for opening_type, closing_type in PAIRS:
            if timing_type == closing_type and (pin, related, opening_type, kind) not in tables:
                raise WindowError(f"{cell}.{pin}.{closing_type}.{kind}: the library has no {opening_type} table")
    return found


def main(argv: list[str] | None = None) -> int:
    from umsel.liberty import written_tables

    args = sys.argv[1:] if argv is None else argv
    if len(args) not in (1, 2):
        print("usage: python -m umsel.window LIBERTY [REPORT]", file=sys.stderr)
        return 2
    library = Path(args[0])
    lines = ["| pair | points | one grid | narrowest (ps) | at (ns) |", "|---|---|---|---|---|"]
    failed = []
    try:
        if not library.is_file():
            raise WindowError(f"{library}: library not found")
        cells = re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", library.read_text(), re.MULTILINE)
        pairs = [pair for cell in cells for pair in library_windows(written_tables(library, cell), cell)]
        if not pairs:
            raise WindowError(f"{library}: no setup and hold pair to judge")
        for label, rows, shared in pairs:
            row = narrowest(rows)
            lines.append(f"| {label} | {len(rows)} | {'yes' if shared else 'no'} | {row.width * 1e3:.2f} | "
                         f"({row.x:.6g}, {row.y:.6g}) |")
            if not shared:
                failed.append(f"{label}: the two tables are not on one grid")
            if row.width < 0:
                failed.append(f"{label}: setup plus hold is {row.width * 1e3:.2f} ps at ({row.x:.6g}, {row.y:.6g}) ns")
    except Exception as error:
        print(f"window check FAILED: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines)
    print(text)
    if len(args) == 2:
        Path(args[1]).write_text(text + "\n")
    if failed:
        print("window check FAILED:\n  " + "\n  ".join(failed))
        return 1
    print(f"window check passed on {len(pairs)} pairs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
