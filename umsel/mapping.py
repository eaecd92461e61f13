"""Map the test counter onto a Liberty library with Yosys, check the result and time it with OpenSTA."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "synth" / "map.tcl"
STA_SCRIPT = ROOT / "sta" / "counter.tcl"
YOSYS_TIMEOUT_S = 300
STA_TIMEOUT_S = 120
STA_PASS = "counter STA: PASS"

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


def yosys_failure(output: str) -> str:
    """What stopped Yosys: ABC's refusal of the library, a crash of ABC, or the last error line."""
    refusal = ABC_CELL_COUNT.search(output)
    if refusal:
        return f"ABC refused the library: {refusal.group(0)}"
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    crash = [line for line in lines if ABC_CRASH.search(line)]
    if crash:
        return f"ABC crashed: {crash[0]}"
    errors = [line for line in lines if "ERROR" in line]
    return (errors or lines or ["no output"])[-1]


def map_counter(liberty: Path, out_dir: Path) -> Mapped:
    liberty = Path(liberty).resolve()
    out_dir = Path(out_dir)
    _, flops = read_cells(liberty)

    yosys = tool("yosys")

    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = (out_dir / "counter_mapped.v").resolve()
    log = out_dir / "yosys.log"
    netlist.unlink(missing_ok=True)

    # ABC hangs when TMPDIR is a long path, so Yosys gets a short one of its own under /tmp. Its
    # own, because Yosys keeps ABC's converted library in TMPDIR keyed on the Liberty path and
    # trusts it while it is not older than the file, to the second: a library written again in
    # the same second, or by another run at the same path, would be mapped from the old copy.
    with tempfile.TemporaryDirectory(prefix="umsel-yosys-", dir="/tmp") as scratch:
        env = dict(os.environ, TMPDIR=scratch, UMSEL_LIBERTY=str(liberty), UMSEL_NETLIST=str(netlist))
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
        raise MappingError(f"yosys exited with {run.returncode}: {yosys_failure(run.stdout)} (log {log})")
    if not netlist.is_file():
        raise MappingError(f"yosys wrote no netlist {netlist} (log {log})")

    return Mapped(read_netlist(netlist), frozenset(flops), netlist, log)


# ABC's own Liberty reader, which abc -liberty and the flow's synthesis use

ABC_SUMMARY = re.compile(r'^Library "(\S+)" from "(.+)" has (\d+) cells \((\d+) skipped', re.MULTILINE)
ABC_CELL_COUNT = re.compile(r"^Library with only \d+ cell classes cannot be used\.$", re.MULTILINE)
# ABC goes on with exit status 0 after a file it cannot open
ABC_FAILURE = re.compile(r"error|assert|abort|cannot open|segmentation", re.IGNORECASE)
# a crash, as against ABC's "cmd error: aborting" after a refusal; Yosys 0.69 reports an ABC
# that died on a signal (the segmentation fault of &nf without a buffer) as "ABC failed with status"
ABC_CRASH = re.compile(r"Assertion .* failed|\bAborted\b|core dumped|Segmentation fault|ABC failed with status")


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


def check(mapped: Mapped, library_cells: set[str]) -> None:
    unmapped = {cell: n for cell, n in mapped.counts.items() if cell not in library_cells}
    if unmapped:
        listing = ", ".join(f"{cell} x{n}" for cell, n in sorted(unmapped.items()))
        raise MappingError(f"unmapped cells in {mapped.netlist}: {listing}")
    if mapped.flops == 0:
        raise MappingError(f"no flip-flops in {mapped.netlist}")


# OpenSTA on the mapped counter

def time_counter(liberty: Path, netlist: Path, out_dir: Path) -> Path:
    """sta/counter.tcl on the mapped counter; its last line decides. Returns the report."""
    report = Path(out_dir) / "sta_counter.txt"
    env = {key: value for key, value in os.environ.items() if not key.startswith("UMSEL_")}
    env.update(UMSEL_LIBERTY=str(Path(liberty).resolve()), UMSEL_NETLIST=str(Path(netlist).resolve()))
    try:
        run = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], env=env,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=STA_TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise MappingError(f"sta did not time the counter within {STA_TIMEOUT_S} s") from error
    report.write_text(run.stdout)
    lines = run.stdout.strip().splitlines()
    last = lines[-1] if lines else "no output"
    if run.returncode != 0 or last != STA_PASS:
        raise MappingError(f"sta exited with {run.returncode}: {last} (report {report})")
    return report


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
        report = time_counter(liberty, mapped.netlist, out_dir)
    except MappingError as error:
        print(f"mapping failed: {error}", file=sys.stderr)
        return 1

    width = max(len(cell) for cell in mapped.counts)
    for cell, n in sorted(mapped.counts.items()):
        print(f"{cell:<{width}}  {n}")
    print(f"{'flip-flops':<{width}}  {mapped.flops}")
    print(f"{STA_PASS} ({report})")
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
