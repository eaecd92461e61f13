"""Each source's share of a few leakage states, beside our written figure and the kit's."""

from __future__ import annotations

import argparse
import json
import statistics
import sys
from pathlib import Path

from umsel import decks, leakage, logic
from umsel.cells import Cell
from umsel.leakage_check import Unseen, against_kit
from umsel.spice import Job, run_all

# states with a large gap to the kit, and the inverter, whose split a test sets against single devices
STATES = (
    ("sg13g2_inv_1", "!A"),
    ("sg13g2_inv_1", "A"),
    ("sg13g2_nand2_1", "A&!B"),
    ("sg13g2_dfrbpq_1", "!CLK&D&RESET_B&Q"),
    ("sg13g2_dfrbp_2", "CLK&D&RESET_B&Q&!Q_N"),
)

# The kit's figures are met when every MOS finger has 1 pS across drain-bulk, source-bulk and
# drain-source. ngspice's gmin option does not reach the PSP devices, so the shunts are resistors.
SHUNT = 1e-12
SHUNTED = ("d", "b"), ("s", "b"), ("d", "s")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# what the sources of one instance deliver must cancel to this, in amperes
BALANCE = 1e-14

PLAIN, WITH_SHUNTS = 0, 1


class SplitError(RuntimeError):
    pass


# netlist with shunts

def shunted_name(cell: str) -> str:
    return f"{cell}_shunted"


def shunted(netlist, cell: str) -> str:
    """The converted subcircuit under a name of its own, with a shunt resistor a finger on every
    pair of MOS terminals that are not the same net."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise SplitError(f"{cell}: cannot read netlist {netlist}: {error}") from None

    lines = []
    inside = closed = False
    count = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = True
            lines.append(f".subckt {shunted_name(cell)} {' '.join(fields[2:])}")
            continue
        if not inside:
            continue
        if keyword == ".ends":
            lines.append(f".ends {shunted_name(cell)}")
            inside, closed = False, True
            continue
        lines.append(line)

        positional = [item for item in fields if "=" not in item]
        if len(positional) != 6 or positional[-1] not in MOS_MODELS:
            raise SplitError(f"{cell}: no shunts are known for {line.strip()!r}")
        terminals = dict(zip("dgsb", positional[1:5]))
        parameters = dict(item.split("=", 1) for item in fields if "=" in item)
        try:
            fingers = int(parameters.get("ng", "1")) * int(parameters.get("m", "1"))
        except ValueError:
            raise SplitError(f"{cell}: cannot read ng and m of {line.strip()!r}") from None
        for one, other in SHUNTED:
            if terminals[one].lower() != terminals[other].lower():
                count += 1
                lines.append(f"rshunt{count} {terminals[one]} {terminals[other]} {1 / (SHUNT * fingers):.6g}")
    if not closed:
        raise SplitError(f"{cell}: no subcircuit {cell} in {netlist}")
    return "\n".join(lines) + "\n"


# deck

def deck(cell: Cell, netlist, ports: list[str], corner: dict, state: leakage.State, internal: list[str],
         title: str) -> tuple[str, list[str]]:
    """One state twice, plain and with shunts, each instance with its own sources: the preset
    transient and the operating point as umsel.leakage runs them."""
    vdd = corner["vdd"]
    waves, stop = leakage._waves(cell, state, vdd)
    sources = [*leakage.SUPPLIES, *cell.inputs]
    instances = []
    figures = []
    for index, subckt in ((PLAIN, cell.name), (WITH_SHUNTS, shunted_name(cell.name))):
        ends = [(leakage.end_figure(index, number), node, leakage.nodeset_parameter(index, number))
                for number, node in enumerate(leakage.nodes(cell, internal, index))]
        levels = {leakage._node(pin, index): f"{level * vdd:.6g}" for pin, level in state.inputs.items()}
        measured = [(leakage.current_figure(index, source), f"i(v{leakage._node(source, index)})")
                    for source in sources]
        measured += [(leakage.output_figure(index, output), f"v({leakage._node(output, index)})")
                     for output in cell.outputs]
        measured.append((leakage.input_figure(index),
                         " + ".join(f"abs(v({node}) - {level})" for node, level in levels.items()) or "0"))
        saved = [f"i(v{leakage._node(source, index)})" for source in sources]
        saved += [f"v({leakage._node(pin, index)})" for pin in [*cell.outputs, *cell.inputs]]
        figures += [name for name, _, _ in ends] + [name for name, _ in measured]
        instances.append({
            "index": index, "subckt": subckt, "ports": leakage._ports(cell, ports, index),
            "sources": {leakage._node(pin, index): f"pwl({' '.join(wave)})" for pin, wave in waves.items()},
            "levels": levels, "ends": ends, "measured": measured, "saved": saved,
        })
    text = decks.render(
        "leakage_split.sp.j2", title=title, cell=cell.name, when=state.when, corner=corner,
        netlist=str(Path(netlist).resolve()), shunted=shunted(netlist, cell.name), shunt=f"{SHUNT:g}",
        instances=instances, stop=f"{stop:.6g}", max_step=logic.MAX_STEP,
        preset_reltol=leakage.PRESET_RELTOL, preset_abstol=leakage.PRESET_ABSTOL, start=f"{vdd:.6g}",
        gmin=leakage.GMIN, reltol=leakage.OP_RELTOL, abstol=leakage.OP_ABSTOL,
    )
    return text, figures


# results

def _figure(value: float) -> float:
    return float(f"{value:.6g}") + 0.0


def split(cell: Cell, state: leakage.State, values: dict[str, float], vdd: float) -> dict:
    """Power of both instances in pW, and each source's share of the plain one."""
    try:
        plain, with_shunts = leakage.judge(cell, [state, state], values, vdd, "1pW")
    except leakage.LeakageError as error:
        raise SplitError(str(error)) from None

    voltages = {"VDD": vdd, "VSS": 0.0, **{pin: level * vdd for pin, level in state.inputs.items()}}
    for row, label in ((plain, "plain"), (with_shunts, "with shunts")):
        balance = sum(row.delivered.values())
        if not abs(balance) <= BALANCE:
            raise SplitError(f"{cell.name} {state.when}: the sources of the {label} instance deliver "
                             f"{balance:.4g} A in all, where they must cancel within {BALANCE:g} A")
    shares = {source: voltages[source] * current * 1e12 for source, current in plain.delivered.items()}
    return {
        "total": plain.power * 1e12,
        "shares": shares,
        "currents": {source: current * 1e12 for source, current in plain.delivered.items()},
        "balance": sum(plain.delivered.values()) * 1e12,
        "shunted": with_shunts.power * 1e12,
    }


def _percent(value: float, reference: float | None) -> float | None:
    return None if reference is None else _figure(100 * (value - reference) / reference)


def judged(cell: str, when: str, found: dict, written: float, kit: float | None, kit_when: str | None) -> dict:
    """One state's record, which fails when the plain total does not meet the written value."""
    check = Unseen(cell, when, written, found["total"], 1e-12)
    if not check.ok:
        raise SplitError(f"{cell} {when}: the split deck gives {found['total']:.6g} pW, the library "
                         f"{written:.6g} pW, {check.error:.3g} pW apart where {check.allowed:.3g} pW are allowed")
    return {
        "cell": cell, "when": when, "kit_when": kit_when,
        "total": _figure(found["total"]),
        "shares": {source: _figure(value) for source, value in found["shares"].items()},
        "currents": {source: _figure(value) for source, value in found["currents"].items()},
        "balance": _figure(found["balance"]),
        "written": _figure(written), "allowed": _figure(check.allowed),
        "kit": None if kit is None else _figure(kit),
        "error_pct": _percent(found["total"], kit),
        "shunted": _figure(found["shunted"]),
        "shunted_error_pct": _percent(found["shunted"], kit),
        "shunt_power": _figure(found["shunted"] - found["total"]),
    }


def chosen_states(library, kit_library, names: list[str]) -> list[tuple]:
    """Cell, when, written and kit values in pW, and the kit's when: the fixed states, each of
    which must have a kit state, or with cells named every written state of theirs."""
    if names:
        rows = against_kit(Path(library), Path(kit_library), names)
        return [(row.cell, row.when, row.ours * 1e12, None if row.kit is None else row.kit * 1e12, row.kit_when)
                for row in rows]

    rows = against_kit(Path(library), Path(kit_library), list(dict.fromkeys(cell for cell, _ in STATES)))
    by_state = {(row.cell, row.when): row for row in rows}
    found = []
    for cell, when in STATES:
        row = by_state.get((cell, when))
        if row is None:
            raise SplitError(f"{library}: {cell} has no state {when}")
        if row.kit is None:
            raise SplitError(f"{kit_library}: no kit state of {cell} matches {when}")
        found.append((cell, when, row.ours * 1e12, row.kit * 1e12, row.kit_when))
    return found


def measure(library, kit_library, names: list[str], corner_name: str, workers: int | None = None) -> list[dict]:
    from umsel.workspace import BUILD, CORNERS, prepare

    states = chosen_states(library, kit_library, names)
    cells = list(dict.fromkeys(cell for cell, *_ in states))
    _, cell_map, ports = prepare(cells, corner_name)
    corner = CORNERS[corner_name]

    jobs = []
    reached = []
    for number, (name, when, *_) in enumerate(states):
        cell = cell_map[name]
        netlist = BUILD / "netlists" / f"{name}.sp"
        state = leakage.reach(cell, when)
        base = f"split_{number}_{name}_{corner_name}"
        text, figures = deck(cell, netlist, ports[name], corner, state,
                             leakage.nets(netlist, name, ports[name]), f"umsel {base}")
        jobs.append(Job(base, text, figures))
        reached.append(state)
    results = run_all(jobs, workers=workers, root=BUILD / "runs" / corner_name / "leakage_split")

    records = []
    for (name, when, written, kit, kit_when), state, result in zip(states, reached, results):
        found = split(cell_map[name], state, result.values, corner["vdd"])
        records.append(judged(name, when, found, written, kit, kit_when))
    return records


def report(records: list[dict], generator: str, corner: dict, library, kit_library) -> dict:
    covered = [record for record in records if record["kit"] is not None]
    return {
        "generated": f"by {generator}; do not edit, run it again",
        "corner": corner["name"], "vdd": corner["vdd"], "temperature": corner["temperature"],
        "library": str(library), "kit_library": Path(kit_library).name, "unit": "pW", "current_unit": "pA",
        "shunt": {"conductance": SHUNT, "across": ["-".join(pair) for pair in SHUNTED], "per": "MOS finger"},
        "median_error_pct": _figure(statistics.median(abs(record["error_pct"]) for record in covered)),
        "median_shunted_error_pct": _figure(statistics.median(abs(record["shunted_error_pct"]) for record in covered)),
        "states": records,
    }


def main(argv=None) -> int:
    from umsel import kit
    from umsel.workspace import CORNERS

    parser = argparse.ArgumentParser(prog="python -m umsel.leakage_split")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--library", default=None, help="written library, liberty/umsel_CORNER.lib unless given")
    parser.add_argument("--out", default=None, help="JSON file, reports/leakage_split_CORNER.json unless given")
    parser.add_argument("--generator", default=None, help="the make target that runs this, for the file's first line")
    parser.add_argument("cells", nargs="*", help="every kit-covered state of these cells instead of the fixed list")
    arguments = parser.parse_args(argv)
    library = Path(arguments.library or f"liberty/umsel_{arguments.corner}.lib")
    out = Path(arguments.out or f"reports/leakage_split_{arguments.corner}.json")

    try:
        kit_library = kit.kit_liberty(arguments.corner)
        records = measure(library, kit_library, arguments.cells, arguments.corner)
        command = "python -m umsel.leakage_split"
        generator = f"{arguments.generator} ({command})" if arguments.generator else command
        text = json.dumps(report(records, generator, CORNERS[arguments.corner], library, kit_library),
                          indent=1) + "\n"
    except Exception as error:
        print(f"leakage split FAILED: {error}")
        return 1

    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for record in records:
        kit_figure = "none" if record["kit"] is None else f"{record['kit']:.2f}"
        print(f"{record['cell']} {record['when']}: {record['total']:.2f} pW ("
              + ", ".join(f"{source} {share:.2f}" for source, share in record["shares"].items())
              + f"), written {record['written']:.2f}, kit {kit_figure}, with shunts {record['shunted']:.2f}")
    print(f"leakage split written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
