"""Characterise cells at one corner and write one Liberty file per cell."""

from __future__ import annotations

import json
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from umsel import capacitance, cells, constraint, crosscheck, delay, kit, leakage, liberty, logic, scan
from umsel.cache import Cache
from umsel.liberty import timing_key, written_tables
from umsel.workspace import BUILD, CONSTRAINT_TEMPLATE, CORNERS, DELAY_TEMPLATE, prepare, probes_path


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Options:
    corner: str = "tt"
    refine: bool = True
    workers: int | None = None
    step_scale: float = 1.0
    reltol: float = 1e-4
    # Nelder-Mead and the convergence reruns at the corners of every constraint table ("all"), or at
    # the slowest-slew corner of the first setup and hold tables ("one")
    crosscheck: str = "all"
    # a written library whose constraint grids and values seed the searches, and its stored probes
    seed: Path | None = None


def table_dict(refined) -> dict:
    return {"index_1": list(refined.index_1), "index_2": list(refined.index_2),
            "values": [list(row) for row in refined.values]}


def report_dict(refined) -> dict:
    return {**table_dict(refined), "passes": refined.passes, "measured": refined.measured_count,
            "probes": [list(probe) for probe in refined.probes]}


def delay_groups(cell: cells.Cell) -> list[list[cells.Arc]]:
    groups: dict[tuple[str, str, str, str | None], list[cells.Arc]] = {}
    for arc in cells.arcs(cell):
        groups.setdefault((arc.related, arc.output, arc.timing_type, arc.when), []).append(arc)
    return list(groups.values())


def read_seed(library: Path, cell: cells.Cell) -> dict:
    """Constraint tables of one cell from a written library, and its stored probes by table label."""
    tables = written_tables(library, cell.name)
    stored = probes_path(library)
    if not stored.exists():
        raise CharacteriseError(f"{stored} not found: a seed library needs its stored probes")
    probes = json.loads(stored.read_text())
    probes.pop("generated", None)
    pass_fail = probes.pop("pass_fail", {})
    seeds = {}
    for check in constraint.checks(cell):
        key = (check.pin, check.related, check.timing_type, check.table)
        if key not in tables:
            raise CharacteriseError(f"{library}: no {check.timing_type} {check.table} on {cell.name} {check.pin}")
        if check.label not in probes:
            raise CharacteriseError(f"{stored}: no probes stored for {check.label}")
        table = tables[key]
        values = {(x, y): table["values"][i][j] for i, x in enumerate(table["index_1"])
                  for j, y in enumerate(table["index_2"])}
        seeds[check] = {"index_1": table["index_1"], "index_2": table["index_2"], "values": values,
                        "probes": [tuple(probe) for probe in probes[check.label]],
                        "pass_fail": {(x, y): value for x, y, value in pass_fail.get(check.label, [])}}
    return seeds


def stored_pass_fail(seed: dict | None, point: tuple[float, float]) -> float | None:
    """The pass-fail value that a seed library stored at a table corner, if any."""
    for (x, y), value in (seed or {}).get("pass_fail", {}).items():
        if constraint.on_grid(x, [point[0]]) and constraint.on_grid(y, [point[1]]):
            return value
    return None


def delay_grids(written: dict, arc: cells.Arc, quantities: list[str], where: str) -> dict:
    """The grids of an arc's tables in a written library, which a seeded run keeps."""
    grids = {}
    for quantity in quantities:
        key = (arc.output, arc.related, timing_key(arc.timing_type, arc.when), quantity)
        if key not in written:
            raise CharacteriseError(f"{where}: no {key[2]} {quantity} from {arc.related} to {arc.output} "
                                    f"on {arc.cell}")
        grids[quantity] = (written[key]["index_1"], written[key]["index_2"])
    return grids


def shared_grids(grids: dict[tuple[str, str, str, str], list]) -> dict[tuple[str, str, str, str], tuple[list, list]]:
    """One grid for every (pin, related, timing_type, table) key: the union of the refined grids of
    all its side states and of the other timing types of the same pin, related pin and data edge."""
    members: dict[tuple[str, str, str], list] = {}
    for (pin, related, _, table), refined in grids.items():
        members.setdefault((pin, related, table), []).extend(refined)
    unions = {}
    for (pin, related, timing_type, table) in grids:
        found = members[(pin, related, table)]
        unions[(pin, related, timing_type, table)] = (sorted({x for grid in found for x in grid.index_1}),
                                                      sorted({y for grid in found for y in grid.index_2}))
    return unions


def characterise_cell(cell: cells.Cell, header: dict, ports: dict, options: Options, cache: Cache) -> dict:
    corner = CORNERS[options.corner]
    started = time.perf_counter()
    runs_root = BUILD / "runs" / options.corner / cell.name
    relative = {name: f"../../../../../netlists/{name}.sp" for name in ports}
    netlist_path = BUILD / "netlists" / f"{cell.name}.sp"

    # logic and leakage; the pin capacitance runs beside the tables
    # what the outputs do with every asynchronous pin asserted at once is measured, not assumed
    asserted = None
    if logic.needs_asserted(cell):
        asserted = logic.measure_asserted(cell, netlist_path, ports[cell.name], corner, runs_root / "logic", cache)
    logic.check(cell, netlist_path, ports[cell.name], corner, runs_root / "logic", cache, asserted=asserted)
    leaked = leakage.measure(cell, netlist_path, ports[cell.name], corner, runs_root / "leakage", cache,
                             header["leakage_power_unit"], chosen=leakage.states(cell, asserted),
                             workers=options.workers)

    delay_template = header["templates"][DELAY_TEMPLATE]
    constraint_template = header["templates"][CONSTRAINT_TEMPLATE]
    delay_setup = delay.Setup(corner=corner, netlists=relative, ports=ports,
                              preset_slew=delay_template["index_1"][0], reltol=options.reltol,
                              step_scale=options.step_scale, cache=cache, workers=options.workers)
    constraint_setup = constraint.Setup(corner=corner, netlists=relative, ports=ports,
                                        preset_slew=constraint_template["index_1"][0],
                                        slowest_data_slew=constraint_template["index_1"][-1],
                                        reltol=options.reltol, step_scale=options.step_scale,
                                        cache=cache, workers=options.workers)

    # every table starts from the index of the kit's own table of that arc
    indices = kit.cell_indices(cell.name, kit.kit_liberty(options.corner))

    def run_delay(group):
        first = group[0]
        setup = delay.Setup(**{**delay_setup.__dict__, "runs": [],
                               "root": runs_root / (f"delay_{first.related}_{first.output}_{first.timing_type}"
                                                    + (f"_when_{first.when}" if first.when else ""))})
        arc_group = delay.ArcGroup(group, cell.inputs, setup)
        index_1, index_2, source = kit.start_index(
            indices, [(first.output, first.related, first.timing_type, first.when, quantity)
                      for quantity in arc_group.quantities], delay_template)
        started = time.perf_counter()
        if options.seed:
            tables = arc_group.on_grids(delay_seed(first, arc_group.quantities))
        else:
            tables = arc_group.tables(index_1, index_2, refine=options.refine)
        largest = max(tables.values(), key=lambda table: len(table.index_1) * len(table.index_2))
        print(f"{cell.name}.{first.related}.{first.output}.{timing_key(first.timing_type, first.when)}: "
              f"{len(largest.index_1)}x"
              f"{len(largest.index_2)} largest grid, {len(arc_group.points)} points, "
              f"{len(arc_group.points) * len(group)} runs, {time.perf_counter() - started:.0f} s", flush=True)

        # numerical convergence at the fastest slew and smallest load
        point = (index_1[0], index_2[0])
        rerun = arc_group.rerun(point)
        converged = {}
        for quantity in arc_group.quantities:
            found = crosscheck.convergence(arc_group.points[point][quantity], rerun[quantity])
            if not found.ok:
                raise CharacteriseError(
                    f"{first.label} {quantity} at {point}: the tighter rerun moved {found.moved * 1e3:.2f} ps, "
                    f"more than the allowed {found.allowed * 1e3:.2f} ps")
            converged[quantity] = {"point": list(point), **found.__dict__}
        return group, tables, setup.runs, converged, source, arc_group.stepped

    seeds = read_seed(options.seed, cell) if options.seed and cell.storing else {}
    written_delays = written_tables(options.seed, cell.name, delays=True) if options.seed else {}

    def delay_seed(arc, quantities):
        return delay_grids(written_delays, arc, quantities, f"{options.seed}")

    def run_constraint(check):
        setup = constraint.Setup(**{**constraint_setup.__dict__, "runs": [],
                                    "root": runs_root})
        seed = seeds.get(check)
        table = constraint.Table(cell, check, setup, seed=seed["values"] if seed else None)
        index_1, index_2, source = kit.start_index(
            indices, [(check.pin, check.related, check.timing_type, None, check.table)], constraint_template)
        started = time.perf_counter()
        if seed:
            refined = table.refined(seed["index_1"], seed["index_2"], seed["probes"])
        elif options.refine:
            refined = table.refined(index_1, index_2)
        else:
            table.simulate([(x, y) for x in index_1 for y in index_2])
            refined = constraint.grid.Refined(list(index_1), list(index_2),
                                              [[table.points[(x, y)].value for y in index_2] for x in index_1])
        searched = [*table.points.values(), *table.held.values()]
        cost = {"grid": [len(refined.index_1), len(refined.index_2)], "points": len(table.points),
                "held": len(table.held), "runs": sum(search.runs for search in searched),
                "seconds": sum(result.seconds for name, result in setup.runs if name.startswith("constraint_")),
                "jobs": sum(name.startswith("constraint_") for name, _ in setup.runs),
                "cached": sum(name.startswith("constraint_") and result.cached for name, result in setup.runs),
                "seeded": bool(seed), "start": source}
        print(f"{check.label}: {cost['grid'][0]}x{cost['grid'][1]} grid, {len(searched)} points, {cost['runs']} runs, "
              f"{time.perf_counter() - started:.0f} s", flush=True)

        # pass-fail points at the four corners of the first side state of a pin; Nelder-Mead and the
        # convergence reruns there too, or only at the slowest corner of the rise tables
        first = check.side == firsts[check.pin]
        slowest = (refined.index_1[-1], refined.index_2[-1])
        if options.crosscheck == "all":
            checked = constraint.corners(refined.index_1, refined.index_2)
            converged = [(refined.index_1[0], refined.index_2[0]), slowest]
        else:
            checked = converged = [slowest] if check.edge == "rise" else []
        found = {}
        for point in constraint.corners(refined.index_1, refined.index_2) if first else []:
            pushout = table.points[point]
            pass_fail = table.pass_fail(point, stored_pass_fail(seed, point))
            entry = {"pushout": {"value": pushout.value, "runs": pushout.runs},
                     "pass_fail": {"value": pass_fail.value, "runs": pass_fail.runs}}
            if point in checked:
                result, start, step = table.nelder_mead(point)
                entry["nelder_mead"] = {"value": result.value, "evaluations": result.evaluations,
                                        "figure": result.figure, "counted": result.counted,
                                        "agrees": result.agrees, "start": start, "step": step,
                                        "message": result.message}
                jump = None if result.counted else table.step(point)
                if jump is not None:
                    # reported as not counted, and listed in signoff/pending by table
                    entry["nelder_mead"]["jump"] = {"passing_share": jump[0], "failing_share": jump[1],
                                                    "passing": pushout.value, "failing": pushout.failing}
                elif not result.agrees:
                    raise CharacteriseError(
                        f"{check.label} at {point}: Nelder-Mead {result.value:.5f} ns (figure {result.figure:.4f}, "
                        f"{result.evaluations} runs) does not confirm the bisection {pushout.value:.5f} ns")
            found[f"{point[0]:.6g},{point[1]:.6g}"] = entry

        # numerical convergence at the fastest corner and at the slowest, which runs with the larger step
        convergence = []
        for point in converged if first else []:
            converged = table.convergence(point)
            convergence.append({"point": list(point), **converged.__dict__})
        return check, refined, table, setup.runs, found, convergence, cost

    tasks = delay_groups(cell)
    checks = constraint.checks(cell) if cell.storing else []
    firsts = {}
    for check in checks:
        firsts.setdefault(check.pin, check.side)
    with ThreadPoolExecutor(max_workers=max(1, len(tasks) + len(checks) + 1)) as pool:
        # the capacitance deck is one ngspice process, so it runs beside the tables
        pins_future = pool.submit(capacitance.measure, cell, netlist_path, ports[cell.name], corner,
                                  runs_root / "capacitance", cache, asserted=asserted)
        delay_futures = [pool.submit(run_delay, group) for group in tasks]
        constraint_futures = [pool.submit(run_constraint, check) for check in checks]
        delay_results = [future.result() for future in delay_futures]
        constraint_results = [future.result() for future in constraint_futures]
        pins = pins_future.result()

    # pins
    liberty_pins = []
    roles = {pin: role for role, pin in (cell.gating or {}).items() if role != "type"}
    nextstate = scan.nextstate_types(cell)
    for pin in cell.inputs:
        entry = {"name": pin, "direction": "input",
                 "capacitance": pins[pin]["capacitance"],
                 "rise_capacitance": pins[pin]["rise_capacitance"],
                 "fall_capacitance": pins[pin]["fall_capacitance"]}
        if pin == cell.clock:
            entry["clock"] = True
        if pin in nextstate:
            entry["nextstate_type"] = nextstate[pin]
        if pin in roles:
            entry["clock_gate"] = roles[pin]
        liberty_pins.append(entry)
    for pin in cell.outputs:
        entry = {"name": pin, "direction": "output", "function": cell.function[pin]}
        if pin in roles:
            entry["clock_gate"] = roles[pin]
        liberty_pins.append(entry)

    # delay arcs
    timing = []
    report = {"cell": cell.name, "corner": options.corner, "delay": [], "constraint": [], "runs": {}}
    for group, tables, runs, converged, source, stepped in delay_results:
        first = group[0]
        timing.append({
            "pin": first.output, "related_pin": first.related, "timing_type": first.timing_type,
            "timing_sense": first.timing_sense,
            **({"when": first.when, "sdf_cond": first.sdf_cond} if first.when else {}),
            "tables": {name: table_dict(table) for name, table in tables.items()},
        })
        report["delay"].append({
            "related": first.related, "output": first.output, "timing_type": first.timing_type,
            "when": first.when, "start": source, "smaller_step": stepped,
            "states": [arc.label for arc in group],
            "tables": {name: report_dict(table) for name, table in tables.items()},
            "convergence": converged,
        })
        for name, result in runs:
            report["runs"][name] = {"seconds": result.seconds, "cached": result.cached}

    # constraints, folded over side states
    report["folds"] = []
    groups: dict[tuple[str, str, str, str], list] = {}
    for check, refined, table, runs, corners, convergence, cost in constraint_results:
        groups.setdefault((check.pin, check.related, check.timing_type, check.table), []).append((check, refined, table))
        report["constraint"].append({
            "label": check.label, "pin": check.pin, "related": check.related, "kind": check.kind,
            "edge": check.edge, "side": dict(check.side), "table": report_dict(refined),
            "references": {f"{slew:.6g}": delays for slew, delays in table.refs.items()},
            "corners": corners,
            "convergence": convergence,
            "cost": cost,
            "searches": {f"{x!r},{y!r}": {"value": search.value, "failing": search.failing, "runs": search.runs}
                         for (x, y), search in table.points.items()},
            "windows": {f"{x!r},{y!r}": {"high": search.value, "low": search.failing, "runs": search.runs}
                        for (x, y), search in table.held.items()},
        })
        for name, result in runs:
            report["runs"][name] = {"seconds": result.seconds, "cached": result.cached}

    # Every side state of a written table, and the setup with the hold of the same data edge, is
    # searched on the union of their grids, so that the fold and the sum of a pair are taken on the
    # same points. The setup and hold tables are then folded apart.
    unions = shared_grids({key: [refined for _, refined, _ in group] for key, group in groups.items()})
    with ThreadPoolExecutor(max_workers=max(1, len(constraint_results))) as pool:
        futures = []
        for key, group in groups.items():
            union = [(x, y) for x in unions[key][0] for y in unions[key][1]]
            futures += [pool.submit(table.simulate, union, True, "_union")
                        for _, _, table in group if any(point not in table.points for point in union)]
        for future in futures:
            future.result()
    written: dict[tuple[str, str, str], dict] = {}
    for key, group in sorted(groups.items()):
        index_1, index_2 = unions[key]
        states = {check.label: constraint.grid.Refined(index_1, index_2, [[table.points[(x, y)].value for y in index_2]
                                                                          for x in index_1])
                  for check, _, table in group}
        table, origin = constraint.fold(states)
        written.setdefault(key[:3], {})[key[3]] = table_dict(table)
        if len(group) > 1:
            report["folds"].append({"pin": key[0], "related": key[1], "timing_type": key[2], "table": key[3],
                                    "states": {label: table_dict(state) for label, state in states.items()},
                                    "origin": origin})
        for _, _, state_table in group:
            for name, result in state_table.setup.runs:
                report["runs"][name] = {"seconds": result.seconds, "cached": result.cached}
    for (pin, related, timing_type), tables in sorted(written.items()):
        timing.append({"pin": pin, "related_pin": related, "timing_type": timing_type, "tables": tables})

    # the kit's layout class and flow marks, which no run measures
    marks = kit.cell_marks(cell.name, kit.kit_liberty(options.corner))
    model = {"name": cell.name, "area": kit.cell_area(cell.name), "pins": liberty_pins, "timing": timing,
             "leakage": leaked.liberty(), "dont_touch": marks["dont_touch"], "dont_use": marks["dont_use"]}
    if marks["footprint"]:
        model["footprint"] = marks["footprint"]
    report["leakage"] = leaked.report()
    for name, result in leaked.runs:
        report["runs"][name] = {"seconds": result.seconds, "cached": result.cached}
    if cell.ff:
        model["ff"] = dict(cell.ff)
        if asserted:
            model["ff"].update(logic.clear_preset_vars(cell, asserted))
    if cell.scan:
        # after the ff, so that the two ff groups agree
        model["test_cell"] = scan.test_cell(cell, model["ff"])
    if cell.latch:
        model["latch"] = dict(cell.latch)
    if cell.gating:
        model["clock_gating_integrated_cell"] = cell.gating["type"]
    report["seconds"] = time.perf_counter() - started
    report["simulated_seconds"] = sum(run["seconds"] for run in report["runs"].values() if not run["cached"])
    report["capacitance"] = pins
    report["asserted"] = asserted
    return {"model": model, "report": report}


def characterise(names: list[str], options: Options, library: str = None, generator: str = "make lib") -> Path:
    header, cell_map, ports = prepare(names, options.corner)
    corner = CORNERS[options.corner]
    out = BUILD / options.corner
    (out / "cells").mkdir(parents=True, exist_ok=True)
    (out / "reports").mkdir(parents=True, exist_ok=True)
    cache = Cache(BUILD / "cache")
    library = library or f"umsel_{options.corner}"
    liberty.write_header(header, corner, library, out / "header.lib", generator)
    for name in names:
        result = characterise_cell(cell_map[name], header, ports, options, cache)
        liberty.write_cell(result["model"], out / "cells" / f"{name}.lib")
        (out / "reports" / f"{name}.json").write_text(json.dumps(result["report"], indent=1))
        (out / "probes").mkdir(exist_ok=True)
        stored = {entry["label"]: [[probe[0], probe[1], probe[5]] for probe in entry["table"]["probes"]]
                  for entry in result["report"]["constraint"]}
        # the pass-fail points, which a seeded run starts its searches from
        stored["pass_fail"] = {entry["label"]: [[*map(float, key.split(",")), corner["pass_fail"]["value"]]
                                                for key, corner in entry["corners"].items()]
                               for entry in result["report"]["constraint"] if entry["corners"]}
        (out / "probes" / f"{name}.json").write_text(json.dumps(stored, indent=1) + "\n")
        for fold in result["report"]["folds"]:
            (out / "fold").mkdir(exist_ok=True)
            path = out / "fold" / f"{name}.{fold['pin']}.{fold['timing_type']}.{fold['table']}.json"
            path.write_text(json.dumps({"generated": f"by {generator} (python -m umsel characterise); the side "
                                                     f"states of one written table on one grid, and the state "
                                                     f"that set each entry", "cell": name, **fold}, indent=1) + "\n")
        print(f"{name}: {result['report']['seconds']:.0f} s, "
              f"{result['report']['simulated_seconds']:.0f} s simulated", flush=True)
    return out


def merge_probes(paths: list[Path], out: Path, generator: str) -> Path:
    """One probe file for a merged library, from the per-cell files."""
    merged = {"generated": f"by {generator} (python -m umsel probes); the refinement probes of every "
                           f"constraint table, as (index_1, index_2, axis)"}
    pass_fail = {}
    for path in paths:
        found = json.loads(Path(path).read_text())
        for label, points in found.pop("pass_fail", {}).items():
            if label in pass_fail:
                raise CharacteriseError(f"{path}: pass-fail points of {label} are stored twice")
            pass_fail[label] = points
        for label, probes in found.items():
            if label in merged:
                raise CharacteriseError(f"{path}: probes of {label} are stored twice")
            merged[label] = probes
    merged["pass_fail"] = pass_fail
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(merged, indent=1) + "\n")
    return out


def sweep(cell_name: str, pin: str, corner: str = "tt") -> Path:
    """The study's sweep, 300 ps down to 0 in 10 ps steps, at the smallest slews, for each data edge."""
    header, cell_map, ports = prepare([cell_name], corner)
    cell = cell_map[cell_name]
    template = header["templates"][CONSTRAINT_TEMPLATE]
    point = (template["index_1"][0], template["index_2"][0])
    setup = constraint.Setup(corner=CORNERS[corner], netlists={cell_name: f"../../../../../netlists/{cell_name}.sp"},
                             ports=ports, preset_slew=template["index_1"][0],
                             slowest_data_slew=template["index_1"][-1],
                             root=BUILD / "runs" / corner / cell_name, cache=Cache(BUILD / "cache"))
    offsets = [step / 1000 for step in range(300, -1, -10)]
    edges = {}
    for check in constraint.checks(cell):
        if check.pin != pin or check.kind != "setup":
            continue
        table = constraint.Table(cell, check, setup)
        steps = table.sweep(point, offsets)
        pushout = table.simulate([point], neighbour=False)[0]
        pass_fail = table.pass_fail(point)
        edges[check.edge] = {
            "runs": len(steps),
            "estimate": crosscheck.sweep_estimate([(step.offset, step.passed) for step in steps]),
            "pushout": pushout.value,
            "pass_fail": pass_fail.value,
            "steps": [step.__dict__ for step in steps],
        }
    if not edges:
        raise CharacteriseError(f"{cell_name} has no setup check on {pin}")
    out = BUILD / corner / f"sweep_{cell_name}_{pin}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"cell": cell_name, "pin": pin, "related": cell.clock, "kind": "setup",
                               "point": list(point), "edges": edges}, indent=1))
    return out


def point(cell_name: str, pin: str, kind: str, at: tuple[float, float], out: Path, corner: str = "tt") -> Path:
    """One grid point of a cell's setup or hold tables, searched from the study's bracket for both
    data edges: what a fault build remakes, and what a plain testbench compares with."""
    header, cell_map, ports = prepare([cell_name], corner)
    cell = cell_map[cell_name]
    template = header["templates"][CONSTRAINT_TEMPLATE]
    setup = constraint.Setup(corner=CORNERS[corner], netlists={cell_name: f"../../../../../netlists/{cell_name}.sp"},
                             ports=ports, preset_slew=template["index_1"][0],
                             slowest_data_slew=template["index_1"][-1],
                             root=BUILD / "runs" / corner / cell_name, cache=Cache(BUILD / "cache"))
    found = {}
    for check in constraint.checks(cell):
        if check.pin != pin or check.kind != kind:
            continue
        search = constraint.Table(cell, check, setup).simulate([at], neighbour=False)[0]
        found["timing_type"] = check.timing_type
        found[check.table] = search.value
    if not found:
        raise CharacteriseError(f"{cell_name} has no {kind} check on {pin}")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"generated": "by python -m umsel point", "cell": cell_name, "pin": pin,
                               "index_1": at[0], "index_2": at[1], **found}, indent=1) + "\n")
    return out
