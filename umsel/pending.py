"""Check the list of pending sign-off items (signoff/pending)."""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

KEY = re.compile(r"^(?P<name>[\w.-]+):(?P<check>[\w.-]+)(?::(?P<item>[\w./*-]+))?$")

# Accuracy gates always run, so no row but a spec:PART row for an unbuilt part may name one.
GATE = re.compile(r"median|reference|unseen|timed[\s_-]*paths?", re.IGNORECASE)


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    name: str
    check: str
    item: str | None
    reason: str
    line: int


def parse_line(text: str, number: int) -> Row:
    fields = text.split(None, 1)
    if len(fields) < 2:
        raise PendingError(f"line {number}: no reason after key: {text.strip()}")
    key, reason = fields[0], fields[1].strip()

    match = KEY.match(key)
    if not match:
        raise PendingError(f"line {number}: key is not NAME:CHECK or NAME:CHECK:ITEM: {key}")
    return Row(key, match["name"], match["check"], match["item"], reason, number)


def check_row(row: Row) -> None:
    # spec:PART rows are our own (signoff leaves keys of other names alone) and hold unbuilt parts
    if row.name == "spec":
        if row.item is not None:
            raise PendingError(f"line {row.line}: a part not built is listed as spec:PART, not {row.key}")
        if "not built" not in row.reason.lower():
            raise PendingError(f"line {row.line}: spec row {row.key} does not say the part is not built")
        return

    gate = GATE.search(row.key) or GATE.search(row.reason)
    if gate:
        raise PendingError(
            f"line {row.line}: {row.key} names an accuracy gate ({gate.group(0)}), "
            "which must not wait on the pending list"
        )


def check(path: Path) -> list[Row]:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: pending list not found")

    rows, problems = [], []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        stripped = text.strip()
        if not stripped or stripped.startswith("#"):
            continue
        try:
            row = parse_line(stripped, number)
            check_row(row)
        except PendingError as error:
            problems.append(f"{path}: {error}")
            continue
        rows.append(row)

    if problems:
        raise PendingError("\n".join(problems))
    return rows


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m umsel.pending PENDING", file=sys.stderr)
        return 2
    path = Path(args[0])

    try:
        rows = check(path)
    except PendingError as error:
        print(error, file=sys.stderr)
        return 1

    print(f"{args[0]} ({len(rows)} rows)")
    width = max((len(row.key) for row in rows), default=0)
    for row in rows:
        print(f"  {row.key:<{width}}  {row.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
