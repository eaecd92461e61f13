"""Corners, the build folder, and the kit header, cells and netlists that a run works on."""

from __future__ import annotations

from pathlib import Path

from umsel import cells, kit, netlist

CORNERS = {
    "tt": {"name": "tt", "process": "tt", "section": "mos_tt", "vdd": 1.2, "temperature": 25.0},
    "ss": {"name": "ss", "process": "ss", "section": "mos_ss", "vdd": 1.08, "temperature": 125.0},
    "ff": {"name": "ff", "process": "ff", "section": "mos_ff", "vdd": 1.32, "temperature": -40.0},
}
DELAY_TEMPLATE = "TIMING_DELAY_7x7ds1"
CONSTRAINT_TEMPLATE = "CONSTRAINT_4x4"
BUILD = Path("build")


class WorkspaceError(RuntimeError):
    pass


def prepare(names: list[str], corner: str) -> tuple[dict, dict[str, cells.Cell], dict[str, list[str]]]:
    """The kit's header, the named cells and the port order of each netlist, converted into the build folder."""
    if corner not in CORNERS:
        raise WorkspaceError(f"unknown corner {corner}")
    header = kit.read_header(kit.kit_liberty("tt"))
    cell_list = cells.load()
    unknown = [name for name in names if name not in cell_list]
    if unknown:
        raise WorkspaceError(f"not in the cell list: {', '.join(unknown)}")
    ports = {}
    for name in names:
        ports[name] = netlist.convert(kit.kit_cdl(), name, BUILD / "netlists" / f"{name}.sp")
    return header, {name: cell_list[name] for name in names}, ports


def probes_path(library: Path) -> Path:
    """The stored probes of a written library, beside it."""
    library = Path(library)
    return library.with_name(library.name.removesuffix(".lib") + ".probes.json")
