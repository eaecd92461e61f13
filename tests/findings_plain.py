"""Plain testbenches for the constraint entries where the kit is most optimistic against umsel, kept apart from umsel.decks and umsel.constraint."""

import argparse
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

if __name__ == "__main__":
    # a run as a script takes umsel from this checkout ahead of any installed copy
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from umsel import kit, netlist

CASES = Path(__file__).parent / "cases" / "findings"
NETLIST = "cell.sp"
WAVEFORM = "outputs.txt"
VDD = 1.2

# times in ns
SETTLED = 1.0
REFERENCE_TAIL = 10.0
SLOW_SLEW = 0.5

DELAY_LIMIT = 1.10
BAND = 0.10
HOLD_DELAYS = 2
SETTLE_DELAYS = 10

# .meas prints six digits, so a 50 % point past 10 ns is only known to 0.05 ps
PLACEMENT_TOLERANCE = 1e-4
TIMEOUT = 120


class FindingError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    """One table entry of the signoff comparison (slews in ns, values in ps) and the deck that runs it."""
    name: str
    cell: str
    pin: str
    related: str
    related_edge: str
    timing_type: str
    table: str
    data_slew: float
    clock_slew: float
    ours: float
    kit: float
    side: tuple
    deck: str
    outputs: tuple = ("Q", "Q_N")
    # the value that the measured edge must store
    captured: int = 1
    latch: bool = False
    # No measured ramp starts before this time (ns), which is 1 ns after the last preset edge of
    # a flip-flop deck and 1 ns into the latch's run.
    free: float = 2.0

    @property
    def check(self):
        return self.timing_type.split("_")[0]

    def row(self):
        return {
            "cell": self.cell,
            "constrained_pin": self.pin,
            "related_pin": self.related,
            "related_edge": self.related_edge,
            "timing_type": self.timing_type,
            "table": self.table,
            "constrained_slew_ns": self.data_slew,
            "related_slew_ns": self.clock_slew,
            "ours_ps": self.ours,
            "kit_ps": self.kit,
        }


# Both SCE entries were set by the side state D=1, SCD=0 (the origin of the entry in the fold files
# that make lib writes to build/tt/fold/), so their benches run in that state.
FINDINGS = [
    Finding("sdfbbp_1_sce_hold_rise", "sg13g2_sdfbbp_1", "SCE", "CLK", "rising", "hold_rising", "rise_constraint",
            2.5074, 2.5074, -134.259, -374.845, (("D", 1), ("SCD", 0), ("RESET_B", 1), ("SET_B", 1)),
            "sdfbbp_sce_hold_rise.sp"),
    Finding("dfrbp_2_d_hold_fall", "sg13g2_dfrbp_2", "D", "CLK", "rising", "hold_rising", "fall_constraint",
            2.5074, 0.0186, -278.916, -420.117, (("RESET_B", 1),), "dfrbp_2_d_hold_fall.sp"),
    Finding("sdfbbp_1_sce_setup_fall", "sg13g2_sdfbbp_1", "SCE", "CLK", "rising", "setup_rising", "fall_constraint",
            0.14304, 2.5074, 56.5568, -80.3657, (("D", 1), ("SCD", 0), ("RESET_B", 1), ("SET_B", 1)),
            "sdfbbp_sce_setup_fall.sp"),
    Finding("dfrbp_1_d_hold_fall", "sg13g2_dfrbp_1", "D", "CLK", "rising", "hold_rising", "fall_constraint",
            2.5074, 0.0186, -280.805, -414.72, (("RESET_B", 1),), "dfrbp_1_d_hold_fall.sp"),
    Finding("dlhq_1_d_setup_rise", "sg13g2_dlhq_1", "D", "GATE", "falling", "setup_falling", "rise_constraint",
            0.0186, 2.5074, 270.828, 138.445, (), "dlhq_d_setup_rise.sp", outputs=("Q",), latch=True, free=1.0),
]
BY_NAME = {finding.name: finding for finding in FINDINGS}


# stimulus

def ramp(slew):
    return slew / 0.6


def lead(finding, constraint):
    """How far the data 50 % point lies ahead of the clock's (ns) for a constraint value (ns)."""
    if finding.check == "setup":
        return constraint
    if finding.check == "hold":
        return -constraint
    raise FindingError(f"{finding.name}: timing type {finding.timing_type} is neither setup nor hold")


def reference_constraint(finding):
    """Constraint value (ns) of the reference run: the data ramp ends 1 ns before the clock ramp
    starts (setup), or starts 1 ns after it ends (hold)."""
    return ramp(finding.data_slew) / 2 + ramp(finding.clock_slew) / 2 + SETTLED


def clock_time(finding, constraints):
    """One clock 50 % time for all runs of a finding, late enough that no measured ramp starts before `free`."""
    earliest = finding.free + ramp(finding.clock_slew) / 2
    for constraint in constraints:
        earliest = max(earliest, finding.free + ramp(finding.data_slew) / 2 + lead(finding, constraint))
    return math.ceil(earliest * 100 - 1e-9) / 100


def data_time(finding, tc, constraint):
    return tc - lead(finding, constraint)


def ramps_end(finding, tc, constraint):
    return max(tc + ramp(finding.clock_slew) / 2, data_time(finding, tc, constraint) + ramp(finding.data_slew) / 2)


def step(finding, scale=1.0):
    return (0.010 if min(finding.data_slew, finding.clock_slew) >= SLOW_SLEW else 0.005) * scale


# deck

def _ns(value):
    return f"{value:.12g}n"


def fill(template, values):
    """Deck text with the named .param values replaced. Every name must be set exactly once."""
    text = template
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\s{re.escape(name)}=)\S+", re.MULTILINE | re.IGNORECASE)
        text, count = pattern.subn(lambda match: match.group(1) + value, text)
        if count != 1:
            raise FindingError(f"deck: .param {name} is set {count} times, expected once")
    return text


def render(finding, tc, constraint, stop, step_scale=1.0):
    try:
        template = (CASES / finding.deck).read_text(encoding="utf-8")
    except OSError as error:
        raise FindingError(f"{finding.name}: cannot read deck {finding.deck}: {error}") from None
    values = {"tc": _ns(tc), "constraint": _ns(constraint), "tstep": _ns(step(finding, step_scale)), "tstop": _ns(stop)}
    return fill(template, values)


def measure_names(text):
    return re.findall(r"^\.meas\s+tran\s+(\w+)", text, re.MULTILINE | re.IGNORECASE)


def key(output):
    """Measure prefix of an output: q for Q, qn for Q_N."""
    return output.lower().replace("_", "")


def is_delay(name):
    return name.endswith("_delay")


# ngspice output

def parse(text, names, where):
    """Measures of one run in seconds and volts. A delay whose output never crossed is None."""
    values = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.MULTILINE):
        if name not in names:
            continue
        if name in values:
            raise FindingError(f"{where}: measure {name} printed twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise FindingError(f"{where}: measure {name} is not a number: {value!r}") from None
        if not math.isfinite(values[name]):
            raise FindingError(f"{where}: measure {name} is not finite: {value!r}")

    failed = set(re.findall(r"^\s*\.meas\w*\s+tran\s+(\w+)\b.*failed!\s*$", text, re.MULTILINE | re.IGNORECASE))
    for name in names:
        if name in values and name in failed:
            raise FindingError(f"{where}: measure {name} both printed and failed")
        if name in values:
            continue
        if is_delay(name) and name in failed:
            values[name] = None
        else:
            raise FindingError(f"{where}: no figure for measure {name}")

    trouble = _trouble(text)
    if trouble:
        raise FindingError(f"{where}: ngspice reports: {trouble}")
    return values


def _trouble(text):
    # an output that never crossed is reported as a measure error, anything else is trouble
    for line in re.findall(r"^.*(?:timestep too small|singular matrix|aborted|error|warning).*$", text,
                           re.MULTILINE | re.IGNORECASE):
        if not re.match(r"\s*Error: measure\s+(\w+_delay)\s", line):
            return line.strip()
    return None


def read_waveform(path, outputs):
    """Time (ns) and the volts of each output from an ngspice wrdata file with a header line."""
    path = Path(path)
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise FindingError(f"waveform {path} was not written") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FindingError(f"cannot read waveform {path}: {error}") from None

    header = ["time"] + [f"v({output.lower()})" for output in outputs]
    if not lines or lines[0].split() != header:
        raise FindingError(f"{path}: header is not {' '.join(header)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise FindingError(f"{path} line {number}: expected {len(header)} columns, found {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FindingError(f"{path} line {number}: not a number: {line.strip()!r}") from None
    if len(rows) < 2:
        raise FindingError(f"{path}: fewer than two points")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FindingError(f"{path}: a value is not finite")
    times = data[:, 0] * 1e9
    if np.any(np.diff(times) <= 0):
        raise FindingError(f"{path}: time does not increase at every point")
    return times, {output: data[:, column] for column, output in enumerate(outputs, start=1)}


def prepare(folder, cell):
    folder = Path(folder)
    try:
        folder.mkdir(parents=True, exist_ok=False)
    except FileExistsError:
        raise FindingError(f"run folder {folder} exists already") from None
    netlist.convert(kit.kit_cdl(), cell, folder / NETLIST)
    spiceinit = kit.kit_path() / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise FindingError(f"kit file {spiceinit} does not exist")
    text = spiceinit.read_text(encoding="utf-8")
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n", encoding="utf-8")


def simulate(folder, name, text, outputs):
    """Measures and waveform of one run in a folder made by `prepare`."""
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise FindingError("ngspice is not on PATH")
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text, encoding="utf-8")

    environment = dict(os.environ, PDK=kit.KIT)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise FindingError(f"{deck}: ngspice ran longer than {TIMEOUT} s") from None
    output = result.stdout + result.stderr
    log.write_text(output, encoding="utf-8")
    if result.returncode != 0:
        trouble = _trouble(output)
        reason = f" ({trouble})" if trouble else ""
        raise FindingError(f"{deck}: ngspice exited with {result.returncode}{reason}, see {log}")
    values = parse(output, measure_names(text), deck)
    times, volts = read_waveform(folder / WAVEFORM, outputs)
    return values, times, volts


# judging a run

REQUIRED = ("clock_mid", "data_mid")


def required(finding):
    return REQUIRED + tuple(f"{key(output)}_{name}" for output in finding.outputs for name in ("before", "delay"))


def final_level(output, value):
    """The level (0 or 1) that an output takes when the cell stores `value`."""
    return value if output == "Q" else 1 - value


def stored_value(finding, volts):
    """Which stored value the outputs hold at the end of the run, None when they agree on neither."""
    for value in (0, 1):
        if all(abs(volts[output][-1] - final_level(output, value) * VDD) <= BAND * VDD for output in finding.outputs):
            return value
    return None


def held(times, volts, level, start, stop):
    """True when the output stays within the band around `level` (V) from `start` to `stop` (ns)."""
    if not times[0] <= start <= stop <= times[-1] + 1e-6:
        raise FindingError(f"window {start:.6g} to {stop:.6g} ns lies outside the run ({times[0]:.6g} to {times[-1]:.6g} ns)")
    inside = (times > start) & (times <= stop)
    window = np.concatenate(([np.interp(start, times, volts)], volts[inside]))
    return bool(np.all(np.abs(window - level) <= BAND * VDD))


def check_placement(finding, values, tc, tdat, where):
    for label, measured, wanted in (("clock", values["clock_mid"] * 1e9, tc), ("data", values["data_mid"] * 1e9, tdat)):
        if abs(measured - wanted) > PLACEMENT_TOLERANCE:
            raise FindingError(f"{where}: the {label} edge crossed 50 % at {measured:.7g} ns, expected {wanted:.7g} ns")
    for output in finding.outputs:
        level = (1 - final_level(output, finding.captured)) * VDD
        before = values[f"{key(output)}_before"]
        if abs(before - level) > BAND * VDD:
            raise FindingError(f"{where}: {output} is {before:.3g} V before the measured edge, not the stored {level:g} V")


def measure(finding, values, volts):
    """The stored value at the end of a run and the delays (ps), None where an output never crossed."""
    delays = {}
    for output in finding.outputs:
        delay = values[f"{key(output)}_delay"]
        delays[output] = None if delay is None else delay * 1e12
    return {"captured": stored_value(finding, volts), "delay_ps": delays}


def judge(finding, run, times, volts, tc, tdat, stop, reference):
    """Pushout (% of the reference delay), hold and verdict of a run against reference delays (ps)."""
    run["pushout_percent"] = {}
    run["held"] = {}
    for output in finding.outputs:
        delay, limit = run["delay_ps"][output], reference[output]
        run["pushout_percent"][output] = None if delay is None else 100 * (delay / limit - 1)
        # the latch's window opens after the later of its two edges
        start = (max(tdat, tc) if finding.latch else tc) + HOLD_DELAYS * limit / 1000
        level = final_level(output, finding.captured) * VDD
        run["held"][output] = held(times, volts[output], level, start, stop)

    pushouts = list(run["pushout_percent"].values())
    run["worst_pushout_percent"] = None if None in pushouts else max(pushouts)
    reasons = []
    if run["captured"] != finding.captured:
        reasons.append("wrong value")
    if None in pushouts:
        reasons.append("no crossing")
    if any(delay is not None and delay > DELAY_LIMIT * reference[output] for output, delay in run["delay_ps"].items()):
        reasons.append("pushout above 10 %")
    if not all(run["held"].values()):
        reasons.append("not held")
    run["passes"] = not reasons
    run["fails_by"] = reasons
    return run


# benches

class Bench:
    """The three runs of one finding, each in its own folder under `root`."""

    def __init__(self, finding, root, step_scale=1.0):
        self.finding = finding
        self.root = Path(root)
        self.step_scale = step_scale
        self.reference_value = reference_constraint(finding)
        self.tc = clock_time(finding, (self.reference_value, finding.kit / 1000, finding.ours / 1000))

    def _run(self, label, constraint, stop):
        finding = self.finding
        folder = self.root / label
        prepare(folder, finding.cell)
        text = render(finding, self.tc, constraint, stop, self.step_scale)
        where = folder / f"{label}.sp"
        missing = [name for name in required(finding) if name not in measure_names(text)]
        if missing:
            raise FindingError(f"{where}: the deck has no measure {', '.join(missing)}")

        values, times, volts = simulate(folder, label, text, finding.outputs)
        if times[-1] < stop - 1e-6:
            raise FindingError(f"{where}: run ended at {times[-1]:.6g} ns, before the judged end {stop:.6g} ns")
        tdat = data_time(finding, self.tc, constraint)
        check_placement(finding, values, self.tc, tdat, where)
        run = {"constraint_ps": constraint * 1000, "clock_ns": self.tc, "stop_ns": stop, "max_step_ps": step(finding, self.step_scale) * 1000}
        run.update(measure(finding, values, volts))
        return run, times, volts, tdat

    def reference(self):
        finding = self.finding
        stop = ramps_end(finding, self.tc, self.reference_value) + REFERENCE_TAIL
        run, times, volts, tdat = self._run("reference", self.reference_value, stop)
        where = self.root / "reference"
        delays = run["delay_ps"].values()
        if run["captured"] != finding.captured or None in delays:
            raise FindingError(f"{where}: the reference run did not capture {finding.captured}")
        if min(delays) <= 0:
            raise FindingError(f"{where}: reference delays {run['delay_ps']} ps are not positive")
        if SETTLE_DELAYS * max(delays) / 1000 > REFERENCE_TAIL:
            raise FindingError(f"{where}: reference delays {run['delay_ps']} ps are too long for the {REFERENCE_TAIL:g} ns tail")

        # the reference must hold its own capture
        judge(finding, run, times, volts, self.tc, tdat, stop, run["delay_ps"])
        if not run["passes"]:
            raise FindingError(f"{where}: the reference run fails its own criterion ({', '.join(run['fails_by'])})")
        return {name: run[name] for name in ("constraint_ps", "clock_ns", "stop_ns", "max_step_ps", "captured", "delay_ps", "held")}

    def at(self, label, value_ps, reference):
        finding = self.finding
        constraint = value_ps / 1000
        stop = ramps_end(finding, self.tc, constraint) + SETTLE_DELAYS * max(reference["delay_ps"].values()) / 1000
        run, times, volts, tdat = self._run(label, constraint, stop)
        return judge(finding, run, times, volts, self.tc, tdat, stop, reference["delay_ps"])


def run_finding(finding, root, step_scale=1.0):
    """Reference, kit and our value of one finding, with the verdict at the kit's value."""
    bench = Bench(finding, root, step_scale)
    reference = bench.reference()
    kit_run = bench.at("kit", finding.kit, reference)
    ours_run = bench.at("ours", finding.ours, reference)
    return {"row": finding.row(), "side_state": dict(finding.side), "expected_capture": finding.captured,
            "reference": reference, "kit": kit_run, "ours": ours_run,
            "verdict": "passes" if kit_run["passes"] else "fails"}


# report

def ngspice_version():
    if shutil.which("ngspice") is None:
        raise FindingError("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=30)
    for line in result.stdout.splitlines():
        match = re.search(r"ngspice-\S+", line)
        if match:
            return match.group(0)
    raise FindingError("ngspice --version names no version")


def rounded(item):
    if isinstance(item, float):
        return round(item, 5)
    if isinstance(item, dict):
        return {name: rounded(value) for name, value in item.items()}
    if isinstance(item, (list, tuple)):
        return [rounded(value) for value in item]
    return item


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Run the plain benches of the signoff findings and write their results.")
    parser.add_argument("--out", type=Path, required=True, help="JSON file to write")
    parser.add_argument("--work", type=Path, help="folder for the runs, kept afterwards; a temporary one by default")
    parser.add_argument("--only", action="append", choices=sorted(BY_NAME), help="run only this finding; repeat for more")
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="factor on the largest time step (5 ps, or 10 ps where both slews are 0.5 ns or more)")
    options = parser.parse_args(arguments)
    if not 0 < options.step_scale <= 1:
        parser.error("--step-scale must lie in (0, 1]")

    given = sys.argv[1:] if arguments is None else arguments
    command = " ".join(["python", "tests/findings_plain.py", *map(shlex.quote, given)])
    chosen = [BY_NAME[name] for name in options.only] if options.only else FINDINGS
    record = {
        "generated": f"by {command}",
        "ngspice": ngspice_version(),
        "criterion": "the run passes when the outputs end on the expected stored value, each crosses 50 % within "
                     "1.10 of its reference delay (clock to output, D to Q for the latch) and stays within 10 % of "
                     "the swing from two reference delays after the clock (the later edge for the latch) to the end "
                     "of the window, ten reference delays after both ramps",
        "findings": {},
    }

    with tempfile.TemporaryDirectory(prefix="findings_") as scratch:
        root = options.work or Path(scratch)
        for finding in chosen:
            result = run_finding(finding, root / finding.name, options.step_scale)
            record["findings"][finding.name] = rounded(result)
            for label in ("kit", "ours"):
                run = result[label]
                print(f"{finding.name} at {label} value {run['constraint_ps']:g} ps: captured {run['captured']}, "
                      f"worst pushout {run['worst_pushout_percent']} %, {', '.join(run['fails_by']) or 'passes'}",
                      flush=True)

    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(json.dumps(record, indent=2) + "\n", encoding="utf-8")


if __name__ == "__main__":
    main()
