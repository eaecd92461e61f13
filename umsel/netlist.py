"""CDL to ngspice subcircuit conversion for the kit's standard cells."""

import argparse
import os
import re
import sys
import tempfile
from pathlib import Path

from umsel import kit


class NetlistError(Exception):
    pass


# Device models per instance letter, with the parameters we carry over.
# The kit's MOS and antenna diode models are subcircuits in ngspice, so every
# device becomes an X instance. Junction areas (as, ad, ps, pd) are dropped
# because the MOS model computes them itself when as is zero, and the antenna
# diode models derive a and p from w and l.
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
DIODE_MODELS = {"dantenna", "dpantenna"}
MOS_PARAMETERS = ("w", "l", "ng", "m")
DIODE_PARAMETERS = ("w", "l", "m")
MOS_DROPPED = {"as", "ad", "ps", "pd"}
DIODE_DROPPED = {"a", "p"}

NUMBER = re.compile(r"[+-]?(?:\d+(?:\.\d*)?|\.\d+)(?:e[+-]?\d+)?(meg|mil|[tgkmunpfa])?", re.IGNORECASE)
SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}


def spice_value(text: str) -> float:
    """Value of a SPICE number such as 740.00n, or ValueError."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    suffix = match.group(1)
    mantissa = text[: match.start(1)] if suffix else text
    return float(mantissa) * (SCALE[suffix.lower()] if suffix else 1.0)


def _logical_lines(cdl_path: Path) -> list[tuple[int, str]]:
    try:
        raw = Path(cdl_path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise NetlistError(f"CDL file not found: {cdl_path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"cannot read CDL file {cdl_path}: {error}") from None

    lines: list[tuple[int, str]] = []
    for number, text in enumerate(raw.splitlines(), start=1):
        text = text.rstrip()
        if text.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"{cdl_path} line {number}: continuation line without a statement to continue")
            start, previous = lines[-1]
            lines[-1] = (start, previous + " " + text[1:].strip())
        else:
            lines.append((number, text))
    return lines


def _cell_lines(cdl_path: Path, cell: str) -> tuple[int, list[str], list[tuple[int, str]]]:
    """Line number and ports of the .SUBCKT statement, then the body up to .ENDS."""
    lines = _logical_lines(cdl_path)
    found = None
    for index, (number, text) in enumerate(lines):
        fields = text.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            if found is not None:
                raise NetlistError(f"{cdl_path} line {number}: cell {cell} is defined a second time")
            found = index
    if found is None:
        raise NetlistError(f"cell {cell} not found in {cdl_path}")

    start, header = lines[found]
    ports = header.split()[2:]
    if not ports:
        raise NetlistError(f"{cdl_path} line {start} (cell {cell}): .SUBCKT statement has no ports")
    if len(set(ports)) != len(ports):
        raise NetlistError(f"{cdl_path} line {start} (cell {cell}): repeated port in .SUBCKT statement")

    body = []
    for number, text in lines[found + 1:]:
        keyword = text.split()[0].lower() if text.split() else ""
        if keyword == ".ends":
            return start, ports, body
        if keyword == ".subckt":
            break
        body.append((number, text))
    raise NetlistError(f"{cdl_path} line {start} (cell {cell}): no .ENDS for this .SUBCKT")


def _parse_pininfo(cdl_path, cell, number, text) -> dict[str, str]:
    where = f"{cdl_path} line {number} (cell {cell})"
    directions = {}
    for entry in text.split()[1:]:
        pin, colon, direction = entry.partition(":")
        if not colon or not pin or direction not in ("I", "O", "B"):
            raise NetlistError(f"{where}: bad *.PININFO entry {entry!r}, expected PIN:I, PIN:O or PIN:B")
        if pin in directions:
            raise NetlistError(f"{where}: pin {pin} appears twice in *.PININFO")
        directions[pin] = direction
    if not directions:
        raise NetlistError(f"{where}: empty *.PININFO")
    return directions


def _is_pininfo(text: str) -> bool:
    return text.split()[0].lower() == "*.pininfo" if text.split() else False


def _convert_device(cdl_path, cell, number, text) -> str:
    where = f"{cdl_path} line {number} (cell {cell})"
    fields = text.split()
    positional = [field for field in fields if "=" not in field]
    assignments = [field for field in fields if "=" in field]

    # device kind
    letter = fields[0][0].upper()
    if letter == "M":
        models, terminals, keep, dropped = MOS_MODELS, 4, MOS_PARAMETERS, MOS_DROPPED
    elif letter == "D":
        models, terminals, keep, dropped = DIODE_MODELS, 2, DIODE_PARAMETERS, DIODE_DROPPED
    else:
        raise NetlistError(f"{where}: unsupported device {fields[0]!r}, expected an M (MOS) or D (antenna diode) line")

    if len(positional) != terminals + 2 or fields[: terminals + 2] != positional:
        raise NetlistError(
            f"{where}: expected name, {terminals} nodes and a model before the parameters, "
            f"found {len(positional)} fields: {text.strip()}"
        )
    model = positional[-1]
    if model.lower() not in models:
        raise NetlistError(f"{where}: unknown device model {model!r} (known: {', '.join(sorted(models))})")

    # parameters
    values = {}
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        key = key.lower()
        if key in values:
            raise NetlistError(f"{where}: parameter {key} given twice")
        if key not in keep and key not in dropped:
            raise NetlistError(f"{where}: unexpected parameter {key!r} on {model}")
        try:
            number_value = spice_value(value)
        except ValueError:
            raise NetlistError(f"{where}: parameter {key}={value!r} is not a number") from None
        if number_value <= 0:
            raise NetlistError(f"{where}: parameter {key}={value} must be positive")
        if key in ("ng", "m") and number_value != int(number_value):
            raise NetlistError(f"{where}: parameter {key}={value} must be a whole number")
        values[key] = value

    for key in ("w", "l"):
        if key not in values:
            raise NetlistError(f"{where}: missing {key} on {model}")
    values.setdefault("m", "1")
    if "ng" in keep:
        values.setdefault("ng", "1")

    parameters = " ".join(f"{key}={values[key]}" for key in keep)
    return f"X{fields[0]} {' '.join(positional[1:])} {parameters}"


def render(cdl_path, cell: str) -> tuple[str, list[str]]:
    """ngspice text of one cell and its ports in subcircuit order."""
    start, ports, body = _cell_lines(Path(cdl_path), cell)

    out = [f"* {cell} converted from {Path(cdl_path).name}", f".subckt {cell} {' '.join(ports)}"]
    directions = None
    devices = 0
    for number, text in body:
        if not text.strip():
            continue
        if _is_pininfo(text):
            if directions is not None:
                raise NetlistError(f"{cdl_path} line {number} (cell {cell}): second *.PININFO")
            directions = _parse_pininfo(cdl_path, cell, number, text)
            if set(directions) != set(ports):
                raise NetlistError(
                    f"{cdl_path} line {number} (cell {cell}): *.PININFO pins {sorted(directions)} "
                    f"differ from the .SUBCKT ports {sorted(ports)}"
                )
            out.append(text.strip())
        elif text.startswith("*"):
            continue
        else:
            out.append(_convert_device(cdl_path, cell, number, text))
            devices += 1
    out.append(f".ends {cell}")

    if devices == 0:
        raise NetlistError(f"{cdl_path} line {start} (cell {cell}): subcircuit has no devices")
    return "\n".join(out) + "\n", ports


def write_atomic(out_path, text: str) -> None:
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out_path.parent, prefix=f".{out_path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.replace(temporary, out_path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def convert(cdl_path, cell: str, out_path) -> list[str]:
    text, ports = render(cdl_path, cell)
    write_atomic(out_path, text)
    return ports


def pininfo(cdl_path, cell: str) -> dict[str, str]:
    _, _, body = _cell_lines(Path(cdl_path), cell)
    found = [(number, text) for number, text in body if _is_pininfo(text)]
    if not found:
        raise NetlistError(f"cell {cell} in {cdl_path} has no *.PININFO line")
    if len(found) > 1:
        raise NetlistError(f"{cdl_path} line {found[1][0]} (cell {cell}): second *.PININFO")
    number, text = found[0]
    return _parse_pininfo(cdl_path, cell, number, text)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m umsel.netlist", description="Convert kit CDL cells to ngspice subcircuits.")
    parser.add_argument("--cdl", type=Path, help="CDL file (default: the kit's sg13g2_stdcell.cdl under $PDK_ROOT)")
    parser.add_argument("--out", type=Path, default=Path("build/netlists"), help="output folder")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args(argv)

    # Render every cell before writing any, so a bad cell leaves the folder untouched.
    try:
        cdl_path = arguments.cdl if arguments.cdl else kit.kit_cdl()
        rendered = [(cell, render(cdl_path, cell)[0]) for cell in arguments.cells]
    except (NetlistError, kit.KitError) as error:
        print(f"umsel.netlist: {error}", file=sys.stderr)
        return 1

    for cell, text in rendered:
        out_path = arguments.out / f"{cell}.sp"
        write_atomic(out_path, text)
        print(out_path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
