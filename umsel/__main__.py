"""Command line: python -m umsel SUBCOMMAND."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m umsel")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="characterise cells and write per-cell Liberty")
    run.add_argument("--corner", default="tt")
    run.add_argument("--no-refine", action="store_true", help="keep the kit's index points")
    run.add_argument("--library", default=None)
    run.add_argument("--generator", default="make lib")
    run.add_argument("--crosscheck", choices=["all", "one"], default="all",
                     help="Nelder-Mead on every constraint table, or on one setup and one hold table")
    run.add_argument("--from", dest="seed", default=None,
                     help="a written library whose constraint grids and values seed the searches")
    run.add_argument("cells", nargs="+")

    probes = commands.add_parser("probes", help="merge per-cell probe files beside a merged library")
    probes.add_argument("--out", required=True)
    probes.add_argument("--generator", default="make lib")
    probes.add_argument("files", nargs="+")

    sweep = commands.add_parser("sweep", help="the study's 300 ps to 0 sweep at the smallest slews")
    sweep.add_argument("--corner", default="tt")
    sweep.add_argument("cell")
    sweep.add_argument("pin")

    point = commands.add_parser("point", help="setup or hold of both data edges at one grid point")
    point.add_argument("--corner", default="tt")
    point.add_argument("--kind", choices=["setup", "hold"], default="setup")
    point.add_argument("--out", required=True)
    point.add_argument("cell")
    point.add_argument("pin")
    point.add_argument("index_1", type=float, help="data slew (ns)")
    point.add_argument("index_2", type=float, help="related pin slew (ns)")

    validate = commands.add_parser("validate", help="own checks on a written library")
    validate.add_argument("--corner", default="tt")
    validate.add_argument("--report", default=None)
    validate.add_argument("liberty")
    validate.add_argument("cells", nargs="+")

    unseen = commands.add_parser("leakage-check", help="every leakage state of a written library, run again from its when")
    unseen.add_argument("--corner", default="tt")
    unseen.add_argument("--report", default=None)
    unseen.add_argument("liberty")
    unseen.add_argument("cells", nargs="+")

    against = commands.add_parser("leakage-kit", help="leakage states of a written library against the kit's")
    against.add_argument("--corner", default="tt")
    against.add_argument("--out", required=True, help="folder for the markdown table and the histogram")
    against.add_argument("liberty")
    against.add_argument("cells", nargs="+")

    arguments = parser.parse_args(argv)
    if arguments.command == "characterise":
        from umsel.characterise import Options, characterise
        seed = Path(arguments.seed) if arguments.seed else None
        characterise(arguments.cells, Options(corner=arguments.corner, refine=not arguments.no_refine,
                                              crosscheck=arguments.crosscheck, seed=seed),
                     library=arguments.library, generator=arguments.generator)
        return 0
    if arguments.command == "probes":
        from umsel.characterise import merge_probes
        print(merge_probes([Path(name) for name in arguments.files], Path(arguments.out), arguments.generator))
        return 0
    if arguments.command == "sweep":
        from umsel.characterise import sweep
        print(sweep(arguments.cell, arguments.pin, arguments.corner))
        return 0
    if arguments.command == "point":
        from umsel.characterise import point
        print(point(arguments.cell, arguments.pin, arguments.kind, (arguments.index_1, arguments.index_2),
                    Path(arguments.out), arguments.corner))
        return 0
    if arguments.command == "validate":
        from umsel.validate import main as validate_main
        return validate_main(arguments)
    if arguments.command == "leakage-check":
        from umsel.leakage_check import unseen_main
        return unseen_main(arguments)
    if arguments.command == "leakage-kit":
        from umsel.leakage_check import kit_main
        return kit_main(arguments)
    return 2


if __name__ == "__main__":
    sys.exit(main())
