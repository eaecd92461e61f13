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

    yosys = tool("yosys")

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


# ABC's own Liberty reader, which abc -liberty and the flow's synthesis use

ABC_SUMMARY = re.compile(r'^Library "(\S+)" from "(.+)" has (\d+) cells \((\d+) skipped', re.MULTILINE)
ABC_CELL_COUNT = re.compile(r"^Library with only \d+ cell classes cannot be used\.$", re.MULTILINE)
# ABC goes on with exit status 0 after a file it cannot open
ABC_FAILURE = re.compile(r"error|assert|abort|cannot open|segmentation", re.IGNORECASE)
# a crash, as against ABC's "cmd error: aborting" after a refusal
ABC_CRASH = re.compile(r"Assertion .* failed|\bAborted\b|core dumped|Segmentation fault")


@dataclass(frozen=True)
class AbcRead:
    library: str
    cells: int
    skipped: int
    notes: tuple[str, ...]


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise MappingError(f"{name} not found on PATH")
    return path


def abc_reads(liberty: Path) -> AbcRead:
    """yosys-abc -c "read_lib LIB": fails on an abort, an error line, a nonzero exit or no summary."""
    liberty = Path(liberty).resolve()
    if not liberty.is_file():
        raise MappingError(f"{liberty}: Liberty file not found")
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        run = subprocess.run([tool("yosys-abc"), "-c", f"read_lib {liberty}"], env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, timeout=YOSYS_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise MappingError(f"yosys-abc did not read {liberty} within {YOSYS_TIMEOUT_S} s") from error
    lines = [line.strip() for line in run.stdout.splitlines() if line.strip()]
    failures = [line for line in lines if ABC_FAILURE.search(line)]
    if run.returncode != 0 or failures:
        detail = (failures or lines or ["no output"])[-1]
        raise MappingError(f"yosys-abc read_lib {liberty} exited with {run.returncode}: {detail}")
    summary = ABC_SUMMARY.search(run.stdout)
    if summary is None or Path(summary.group(2)).resolve() != liberty:
        raise MappingError(f"yosys-abc read_lib {liberty} printed no summary of the library")
    notes = tuple(line for line in lines if ABC_CELL_COUNT.fullmatch(line))
    return AbcRead(summary.group(1), int(summary.group(3)), int(summary.group(4)), notes)


def abc_liberty(liberty: Path, out_dir: Path) -> str:
    """Yosys's abc -liberty on the counter: "mapped", or ABC's refusal for too few cell classes.

    Any other failure, a crash of ABC's reader among them, raises."""
    liberty = Path(liberty).resolve()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    script = out_dir / "abc_liberty.ys"
    script.write_text(f"read_verilog {SCRIPT.parent / 'counter.v'}\nsynth -top counter\n"
                      f"dfflibmap -liberty {liberty}\nabc -liberty {liberty}\n")
    log = out_dir / "abc_liberty.log"
    env = dict(os.environ, TMPDIR="/tmp")
    try:
        run = subprocess.run([tool("yosys"), "-s", str(script)], env=env, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, timeout=YOSYS_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise MappingError(f"yosys abc -liberty did not finish within {YOSYS_TIMEOUT_S} s") from error
    log.write_text(run.stdout)
    if run.returncode == 0:
        return "mapped"
    refusal = ABC_CELL_COUNT.search(run.stdout)
    if refusal and not ABC_CRASH.search(run.stdout):
        return f"refused: {refusal.group(0)}"
    lines = [line.strip() for line in run.stdout.splitlines() if line.strip()]
    detail = ([line for line in lines if ABC_CRASH.search(line) or "ERROR" in line] or lines or ["no output"])[0]
    raise MappingError(f"yosys abc -liberty exited with {run.returncode}: {detail} (log {log})")


def check(mapped: Mapped, library_cells: set[str]) -> None:
    unmapped = {cell: n for cell, n in mapped.counts.items() if cell not in library_cells}
    if unmapped:
        listing = ", ".join(f"{cell} x{n}" for cell, n in sorted(unmapped.items()))
        raise MappingError(f"unmapped cells in {mapped.netlist}: {listing}")
    if mapped.flops == 0:
        raise MappingError(f"no flip-flops in {mapped.netlist}")


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) >= 2 and args[0] == "read-lib":
        return read_lib_main(args[1:])
    if len(args) != 2:
        print("usage: python -m umsel.mapping LIBERTY OUTDIR | read-lib LIBERTY...", file=sys.stderr)
        return 2
    liberty, out_dir = Path(args[0]), Path(args[1])

    try:
        cells, _ = read_cells(liberty)
        mapped = map_counter(liberty, out_dir)
        check(mapped, cells)
        refusal = abc_liberty(liberty, out_dir)
    except MappingError as error:
        print(f"mapping failed: {error}", file=sys.stderr)
        return 1

    width = max(len(cell) for cell in mapped.counts)
    for cell, n in sorted(mapped.counts.items()):
        print(f"{cell:<{width}}  {n}")
    print(f"{'flip-flops':<{width}}  {mapped.flops}")
    print(f"abc -liberty: {refusal}")
    return 0


def read_lib_main(paths: list[str]) -> int:
    failed = 0
    for path in paths:
        try:
            read = abc_reads(Path(path))
        except MappingError as error:
            print(f"ABC read FAILED: {error}", file=sys.stderr)
            failed += 1
            continue
        notes = "".join(f"; {note}" for note in read.notes)
        print(f"ABC read {path}: {read.cells} cells, {read.skipped} skipped{notes}")
    if failed:
        print(f"ABC read failed on {failed} of {len(paths)} libraries", file=sys.stderr)
        return 1
    print(f"ABC read passed on {len(paths)} libraries")
    return 0


if __name__ == "__main__":
    sys.exit(main())
