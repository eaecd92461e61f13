"""The Liberty test_cell of a scan flip-flop, from its entry in the cell list."""

from __future__ import annotations

import itertools
import re

from umsel.cells import Cell, CellError, evaluate


class ScanError(ValueError):
    pass


def data_pin(cell: Cell) -> str:
    """The functional data input: the one pin that next_state follows with scan enable low, while
    it follows the scan input with scan enable high."""
    scan_in, enable = cell.scan["in"], cell.scan["enable"]
    asynchronous = {item.pin for item in cell.asyncs}
    candidates = [pin for pin in cell.inputs if pin not in (scan_in, enable, cell.clock, *asynchronous)]
    others = [pin for pin in cell.inputs if pin != enable]
    vectors = [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]
    try:
        if any(evaluate(cell.ff["next_state"], {**levels, enable: 1}) != levels[scan_in] for levels in vectors):
            raise ScanError(f"{cell.name}: next_state does not follow {scan_in} with {enable} high")
        found = [pin for pin in candidates
                 if all(evaluate(cell.ff["next_state"], {**levels, enable: 0}) == levels[pin] for levels in vectors)]
    except CellError as error:
        raise ScanError(f"{cell.name}: {error}") from None
    if len(found) != 1:
        raise ScanError(f"{cell.name}: next_state follows {found or 'no pin'} with {enable} low, not one data pin")
    return found[0]


def nextstate_types(cell: Cell) -> dict[str, str]:
    """The nextstate_type of each input that next_state reads, as DFT tools take it beside the test_cell:
    the one data pin of a flip-flop without scan, and the data, scan-in and scan-enable pins of a scan
    flip-flop."""
    if cell.kind != "flipflop":
        return {}
    if cell.scan is None:
        pins = [pin for pin in cell.inputs if re.search(rf"\b{re.escape(pin)}\b", cell.ff["next_state"])]
        return {pins[0]: "data"} if len(pins) == 1 else {}
    return {data_pin(cell): "data", cell.scan["in"]: "scan_in", cell.scan["enable"]: "scan_enable"}


def test_cell(cell: Cell, ff: dict) -> dict:
    """The test_cell entry of the Liberty model. `ff` is the cell's own ff group as it is written,
    clear_preset_var1 and clear_preset_var2 included, and the test ff differs from it only in
    next_state, which is the data pin."""
    if cell.scan is None or cell.kind != "flipflop" or not cell.ff:
        raise ScanError(f"{cell.name}: only a flip-flop with a scan entry has a test_cell")
    state = cell.state
    for role, variable in (("out", state[0]), ("out_inverted", state[1])):
        if cell.function[cell.scan[role]] != variable:
            raise ScanError(f"{cell.name}: scan {role} {cell.scan[role]} shows "
                            f"{cell.function[cell.scan[role]]}, not {variable}")

    signals = {
        cell.scan["in"]: "test_scan_in",
        cell.scan["enable"]: "test_scan_enable",
        cell.scan["out"]: "test_scan_out",
        cell.scan["out_inverted"]: "test_scan_out_inverted",
    }
    pins = []
    for pin in cell.inputs:
        pins.append({"name": pin, "direction": "input"})
    for pin in cell.outputs:
        pins.append({"name": pin, "direction": "output", "function": cell.function[pin]})
    for entry in pins:
        if entry["name"] in signals:
            entry["signal_type"] = signals[entry["name"]]
    return {"pins": pins, "ff": {**ff, "next_state": data_pin(cell)}}
