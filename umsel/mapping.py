"""Map the test counter onto a Liberty library with Yosys and check the result."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "synth" / "map.tcl"
YOSYS_TIMEOUT_S = 300

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "parameter"}
INSTANCE = re.compile(r"^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(")
OPERATOR = re.compile(r"[~!&|^?+*<>=%/-]")


class MappingError(Exception):
    pass


@dataclass(frozen=True)
class Mapped:
    counts: dict[str, int]
    flop_cells: frozenset[str]
    netlist: Path
    log: Path

    @property
    def flops(self) -> int:
        return sum(n for cell, n in self.counts.items() if cell in self.flop_cells)


def read_cells(liberty: Path) -> tuple[set[str], set[str]]:
    """Return the cell names of a Liberty file and the subset with an ff group."""
    if not liberty.is_file():
        raise MappingError(f"{liberty}: Liberty file not found")
    try:
        library = parse_liberty(liberty.read_text())
    except Exception as error:
        raise MappingError(f"{liberty}: cannot parse Liberty: {error}") from error

    cells, flops = set(), set()
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        cells.add(name)
        if cell.get_groups("ff"):
            flops.add(name)
    if not cells:
        raise MappingError(f"{liberty}: no cells in library")
    return cells, flops


def read_netlist(netlist: Path) -> dict[str, int]:
    """Count cell instances by type in a netlist from write_verilog -noexpr."""
    counts: Counter[str] = Counter()
    for number, line in enumerate(netlist.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith(("//", "/*")):
            continue

        # Logic left as an expression is logic that no cell implements.
        if words[0] in ("always", "initial"):
            raise MappingError(f"{netlist}:{number}: behavioural block in mapped netlist")
        if words[0] == "assign":
            if OPERATOR.search(line.partition("=")[2]):
                raise MappingError(f"{netlist}:{number}: logic expression in mapped netlist: {line.strip()}")
            continue
        if words[0] in KEYWORDS:
            continue

        match = INSTANCE.match(line)
        if match:
            counts[match.group(1).removeprefix("\\")] += 1
    return dict(counts)


def map_counter(liberty: Path, out_dir: Path) -> Mapped:
    liberty = Path(liberty).resolve()
    out_dir = Path(out_dir)
    _, flops = read_cells(liberty)

    yosys = shutil.which("yosys")
    if yosys is None:
        raise MappingError("yosys not found on PATH")

    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = (out_dir / "counter_mapped.v").resolve()
    log = out_dir / "yosys.log"
    netlist.unlink(missing_ok=True)

    # ABC hangs when TMPDIR is a long path, so Yosys gets /tmp.
    env = dict(os.environ, TMPDIR="/tmp", UMSEL_LIBERTY=str(liberty), UMSEL_NETLIST=str(netlist))
    try:
        run = subprocess.run(
            [yosys, "-c", str(SCRIPT)],
            env=env,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=YOSYS_TIMEOUT_S,
        )
    except subprocess.TimeoutExpired as error:
        log.write_text(error.stdout if isinstance(error.stdout, str) else "")
        raise MappingError(f"yosys did not finish within {YOSYS_TIMEOUT_S} s") from error
    log.write_text(run.stdout)

    if run.returncode != 0:
        lines = [line.strip() for line in run.stdout.splitlines() if line.strip()]
        errors = [line for line in lines if "ERROR" in line]
        detail = (errors or lines or ["no output"])[-1]
        raise MappingError(f"yosys exited with {run.returncode}: {detail} (log {log})")
    if not netlist.is_file():
        raise MappingError(f"yosys wrote no netlist {netlist} (log {log})")

    return Mapped(read_netlist(netlist), frozenset(flops), netlist, log)


def check(mapped: Mapped, library_cells: set[str]) -> None:
    unmapped = {cell: n for cell, n in mapped.counts.items() if cell not in library_cells}
    if unmapped:
        listing = ", ".join(f"{cell} x{n}" for cell, n in sorted(unmapped.items()))
        raise MappingError(f"unmapped cells in {mapped.netlist}: {listing}")
    if mapped.flops == 0:
        raise MappingError(f"no flip-flops in {mapped.netlist}")


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python -m umsel.mapping LIBERTY OUTDIR", file=sys.stderr)
        return 2
    liberty, out_dir = Path(args[0]), Path(args[1])

    try:
        cells, _ = read_cells(liberty)
        mapped = map_counter(liberty, out_dir)
        check(mapped, cells)
    except MappingError as error:
        print(f"mapping failed: {error}", file=sys.stderr)
        return 1

    width = max(len(cell) for cell in mapped.counts)
    for cell, n in sorted(mapped.counts.items()):
        print(f"{cell:<{width}}  {n}")
    print(f"{'flip-flops':<{width}}  {mapped.flops}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
