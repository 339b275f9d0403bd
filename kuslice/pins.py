# Pin agreement across views

import argparse
import re
import sys
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent

# Directions as one word in every view: input, output or inout
CDL_DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
LEF_DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "OUTPUT TRISTATE": "output", "INOUT": "inout"}
VERILOG_DIRECTIONS = {"input": "input", "output": "output", "inout": "inout"}
LIBERTY_DIRECTIONS = {"input": "input", "output": "output", "inout": "inout"}


class ViewError(ValueError):
    """A view that is missing or cannot be read, with its file and line."""


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: file not found")
    return path.read_text()


# CDL


def read_cdl(path):
    """Ports of the one subcircuit of a CDL file, with directions from *.PININFO."""
    text = _read(path)
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line:
            lines.append((number, line))

    subckts = [(number, line.split()) for number, line in lines if line.upper().startswith(".SUBCKT")]
    if len(subckts) != 1:
        raise ViewError(f"{path}: expected one .SUBCKT, found {len(subckts)}")
    number, words = subckts[0]
    if len(words) < 2:
        raise ViewError(f"{path}:{number}: .SUBCKT has no name")
    name, ports = words[1], words[2:]
    if len(set(ports)) != len(ports):
        raise ViewError(f"{path}:{number}: a port is listed twice")

    pininfo = [(number, line.split()[1:]) for number, line in lines if line.upper().startswith("*.PININFO")]
    if len(pininfo) != 1:
        raise ViewError(f"{path}: expected one *.PININFO line, found {len(pininfo)}")
    number, items = pininfo[0]
    directions = {}
    for item in items:
        pin, _, code = item.partition(":")
        if code not in CDL_DIRECTIONS or not pin:
            raise ViewError(f"{path}:{number}: cannot read PININFO item {item!r}")
        directions[pin] = CDL_DIRECTIONS[code]
    if sorted(directions) != sorted(ports):
        raise ViewError(f"{path}:{number}: PININFO names {sorted(directions)} but the subcircuit has {sorted(ports)}")
    return {name: directions}


# Verilog


def read_verilog(path):
    """Ports of every module, with USE_POWER_PINS defined so that the supplies are seen."""
    text = _read(path)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"`(ifdef|ifndef|endif|else|celldefine|endcelldefine|default_nettype|timescale)\b[^\n]*", "",
                  text)
    modules = {}
    headers = list(re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text, re.S))
    if not headers:
        raise ViewError(f"{path}: no module header found")
    for header in headers:
        name, body = header.group(1), header.group(2)
        ports = {}
        items = body.split(",") if body.strip() else []
        for number, item in enumerate(items, 1):
            item = item.strip()
            match = re.fullmatch(r"(input|output|inout)\s+(?:wire\s+|reg\s+)?(\w+)", item)
            if not match:
                raise ViewError(f"{path}: module {name}, port {number}: cannot read {item!r}")
            direction, pin = match.groups()
            if pin in ports:
                raise ViewError(f"{path}: module {name}: port {pin} is listed twice")
            ports[pin] = VERILOG_DIRECTIONS[direction]
        modules[name] = ports
    return modules


# LEF


def read_lef(path):
    """Pins, directions and SIZE of every MACRO."""
    text = _read(path)
    macros = {}
    macro = None
    pin = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        keyword = words[0]
        if keyword == "MACRO":
            if macro is not None:
                raise ViewError(f"{path}:{number}: MACRO {words[1]} starts inside MACRO {macro}")
            macro = words[1]
            macros[macro] = {"pins": {}, "size": None}
        elif macro is None:
            continue
        elif keyword == "PIN":
            pin = words[1]
            macros[macro]["pins"][pin] = None
        elif keyword == "DIRECTION" and pin is not None:
            direction = " ".join(words[1:])
            if direction not in LEF_DIRECTIONS:
                raise ViewError(f"{path}:{number}: unknown direction {direction!r} on pin {pin} of {macro}")
            macros[macro]["pins"][pin] = LEF_DIRECTIONS[direction]
        elif keyword == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise ViewError(f"{path}:{number}: cannot read SIZE of {macro}")
            try:
                macros[macro]["size"] = (float(words[1]), float(words[3]))
            except ValueError:
                raise ViewError(f"{path}:{number}: cannot read SIZE of {macro}") from None
        elif keyword == "END" and len(words) == 2:
            if words[1] == pin:
                pin = None
            elif words[1] == macro:
                macro = None
    if macro is not None:
        raise ViewError(f"{path}: MACRO {macro} has no END")
    for name, macro_view in macros.items():
        for pin_name, direction in macro_view["pins"].items():
            if direction is None:
                raise ViewError(f"{path}: pin {pin_name} of {name} has no DIRECTION")
        if macro_view["size"] is None:
            raise ViewError(f"{path}: MACRO {name} has no SIZE")
    return macros


# Liberty


def read_liberty(path):
    """Pins of every cell; a pg_pin counts as inout and an internal pin is left out."""
    text = _read(path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise ViewError(f"{path}: cannot parse Liberty: {error}") from None
    cells = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        pins = {}
        for pg_pin in cell.get_groups("pg_pin"):
            pins[str(pg_pin.args[0]).strip('"')] = "inout"
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            direction = str(pin["direction"]).strip('"') if pin["direction"] is not None else None
            if direction == "internal":
                continue
            if direction not in LIBERTY_DIRECTIONS:
                raise ViewError(f"{path}: pin {pin_name} of {name} has direction {direction!r}")
            if pin_name in pins:
                raise ViewError(f"{path}: pin {pin_name} of {name} is listed twice")
            pins[pin_name] = LIBERTY_DIRECTIONS[direction]
        cells[name] = pins
    if not cells:
        raise ViewError(f"{path}: no cell found")
    return cells


# Comparison


def compare(cell, views):
    """Disagreements of one cell, given {view name: {pin: direction} or None when the cell is absent}."""
    problems = []
    for view, pins in views.items():
        if pins is None:
            problems.append(f"{cell}: not in the {view} view")
    present = {view: pins for view, pins in views.items() if pins is not None}
    names = sorted({pin for pins in present.values() for pin in pins})
    for pin in names:
        missing = [view for view, pins in present.items() if pin not in pins]
        if missing:
            having = [view for view in present if view not in missing]
            problems.append(f"{cell}: pin {pin} is in {', '.join(having)} but not in {', '.join(missing)}")
            continue
        directions = {view: pins[pin] for view, pins in present.items()}
        if len(set(directions.values())) > 1:
            detail = ", ".join(f"{view} {direction}" for view, direction in directions.items())
            problems.append(f"{cell}: pin {pin} has different directions: {detail}")
    return problems


def check_library(cells, cdl, verilog, lef, liberty):
    """Read every view and return the disagreements; a view that cannot be read raises ViewError."""
    lef_macros = {name: view["pins"] for name, view in read_lef(lef).items()}
    liberty_cells = {}
    for path in liberty:
        liberty_cells[Path(path).name] = read_liberty(path)
    problems = []
    for cell in cells:
        views = {"CDL": read_cdl(Path(str(cdl).format(cell=cell))).get(cell),
                 "Verilog": read_verilog(Path(str(verilog).format(cell=cell))).get(cell),
                 "LEF": lef_macros.get(cell)}
        for name, library in liberty_cells.items():
            views[f"Liberty {name}"] = library.get(cell)
        problems.extend(compare(cell, views))
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuslice.pins")
    parser.add_argument("cells", nargs="*", help="cells to check (default: the cell list of the limits file)")
    parser.add_argument("--cdl", default="cells/{cell}.cdl")
    parser.add_argument("--verilog", default="cells/{cell}.v")
    parser.add_argument("--lef", default="views/kuslice.lef")
    parser.add_argument("--liberty", nargs="+", default=sorted(str(path) for path in
                                                                (ROOT / "views").glob("kuslice__*.lib")))
    args = parser.parse_args(argv)
    cells = args.cells or tomllib.loads((ROOT / "signoff/kuslice.limits.toml").read_text())["library"]["cells"]
    if not args.liberty:
        print("error: no Liberty file given or found in views/", file=sys.stderr)
        return 2
    print(f"checking pins of {len(cells)} cells in CDL, Verilog, LEF and {len(args.liberty)} Liberty files",
          flush=True)
    try:
        problems = check_library(cells, args.cdl, args.verilog, args.lef, args.liberty)
    except ViewError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in problems:
        print(line)
    print("pins agree" if not problems else f"{len(problems)} disagreements", flush=True)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
