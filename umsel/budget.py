"""Unit cost of a constraint run inside the real control loop, at the four corner slew pairs."""

from __future__ import annotations

import argparse
import sys
import time

from umsel import constraint
from umsel.cache import Cache
from umsel.workspace import BUILD, CONSTRAINT_TEMPLATE, CORNERS, prepare


def measure(cell_name: str, corner: str, kind: str, edge: str) -> list[dict]:
    header, cell_map, ports = prepare([cell_name], corner)
    cell = cell_map[cell_name]
    template = header["templates"][CONSTRAINT_TEMPLATE]
    index_1, index_2 = template["index_1"], template["index_2"]
    rows = []
    check = next(item for item in constraint.checks(cell) if item.kind == kind and item.edge == edge)
    for x in (index_1[0], index_1[-1]):
        for y in (index_2[0], index_2[-1]):
            # no cache and a fresh table, so every run is simulated
            setup = constraint.Setup(
                corner=CORNERS[corner], netlists={cell_name: f"../../../../../netlists/{cell_name}.sp"},
                ports=ports, preset_slew=index_1[0], slowest_data_slew=index_1[-1],
                root=BUILD / "runs" / corner / "budget", cache=None, workers=1)
            table = constraint.Table(cell, check, setup)
            table.reference([y])
            started = time.perf_counter()
            search = table.simulate([(x, y)], neighbour=False, tag="_budget")[0]
            seconds = time.perf_counter() - started
            rows.append({"data_slew": x, "clock_slew": y, "runs": search.runs, "seconds": seconds,
                         "unit": seconds / search.runs, "value": search.value})
    return rows


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m umsel.budget")
    parser.add_argument("--cell", default="sg13g2_dfrbp_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--kind", default="setup")
    parser.add_argument("--edge", default="rise")
    arguments = parser.parse_args(argv)
    rows = measure(arguments.cell, arguments.corner, arguments.kind, arguments.edge)
    print(f"| data slew (ns) | clock slew (ns) | runs | seconds | seconds a run | {arguments.kind} (ns) |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['data_slew']:g} | {row['clock_slew']:g} | {row['runs']} | {row['seconds']:.1f} | "
              f"{row['unit']:.3f} | {row['value']:.4f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
