# Verilog specify delays from the typical Liberty

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "views" / "kuslice__tt_025C_1v80.lib"
MODELS = ROOT / "cells"
SLEW_AT = 2
LOAD_AT = 3
BLOCK = re.compile(r"(?ms)^((?:[ \t]*//[^\n]*\n)*)([ \t]*)specify\b.*?\bendspecify\b")


class SpecifyError(ValueError):
    pass


def _name(value):
    return str(value).strip('"')


CONSTRAINT_AT = 1


def constraint_entry(table):
    """The middle entry of a constraint table, at the middle related slew (and constrained slew)."""
    values = table.get_array("values")
    if values.shape[0] == 1:
        return float(values[0][CONSTRAINT_AT])
    return float(values[CONSTRAINT_AT][CONSTRAINT_AT])


def entry(table):
    """The entry at the third input slew and the fourth load, or at the third slew of a table over slew alone."""
    values = table.get_array("values")
    if values.shape[0] == 1 and values.shape[1] > 1 and table["index_2"] is None:
        return float(values[0][SLEW_AT])
    return float(values[SLEW_AT][LOAD_AT])


def read_delays(path):
    """{cell: {(related pin, output): {timing type: {edge: ns}}}} of every cell with timing."""
    path = Path(path)
    if not path.is_file():
        raise SpecifyError(f"{path}: file not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise SpecifyError(f"{path}: cannot parse Liberty: {error}") from None
    cells = {}
    for cell in library.get_groups("cell"):
        found = {}
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                kind = _name(timing["timing_type"] or "combinational")
                arc = found.setdefault((_name(timing["related_pin"]), _name(pin.args[0])), {}).setdefault(kind, {})
                if kind.startswith(("setup", "hold", "min_pulse_width")):
                    for edge in ("rise", "fall"):
                        for table in timing.get_groups(f"{edge}_constraint"):
                            arc[edge] = constraint_entry(table)
                    if not arc:
                        raise SpecifyError(f"{path}: {_name(cell.args[0])} {_name(pin.args[0])} has no constraint"
                                           f" table in its {kind}")
                    continue
                for edge in ("rise", "fall"):
                    table = timing.get_group(f"cell_{edge}")
                    if table is None:
                        raise SpecifyError(f"{path}: {_name(cell.args[0])} {_name(pin.args[0])} has no cell_{edge}"
                                           f" from {_name(timing['related_pin'])}")
                    arc[edge] = entry(table)
        if found:
            cells[_name(cell.args[0])] = found
    return cells


def _ns(value):
    # Verilog takes no negative path delay, so a negative entry is written as zero
    return f"{max(0.0, value):.3f}"


def _limit(value):
    return f"{value:.3f}"


def specify_lines(delays, indent="    "):
    lines, checks = [], []
    for (related, output), kinds in delays.items():
        setup = next((kind for kind in kinds if kind.startswith("setup")), None)
        hold = next((kind for kind in kinds if kind.startswith("hold")), None)
        if setup or hold:
            if not (setup and hold):
                raise SpecifyError(f"{output} against {related}: a setup needs its hold and a hold its setup")
            clock = "negedge" if setup.endswith("falling") else "posedge"
            checks.append(f"{indent}    $setuphold({clock} {related}, {output}, {_limit(max(kinds[setup].values()))},"
                          f" {_limit(max(kinds[hold].values()))});")
            continue
        if "min_pulse_width" in kinds:
            for edge, width in kinds["min_pulse_width"].items():
                checks.append(f"{indent}    $width({'posedge' if edge == 'rise' else 'negedge'} {related},"
                              f" {_limit(width)});")
            continue
        if "rising_edge" in kinds:
            arc = kinds["rising_edge"]
            data = next((other for (other, out), found in delays.items() if out == output and other != related
                         and "combinational" in found), None)
            target = f"({output} +: {data})" if data else output
            lines.append(f"{indent}    (posedge {related} => {target}) = ({_ns(arc['rise'])}, {_ns(arc['fall'])});")
        elif "combinational" in kinds:
            arc = kinds["combinational"]
            lines.append(f"{indent}    ({related} => {output}) = ({_ns(arc['rise'])}, {_ns(arc['fall'])});")
        elif "three_state_enable" in kinds and "three_state_disable" in kinds:
            on, off = kinds["three_state_enable"], kinds["three_state_disable"]
            # Verilog order 01 10 0z z1 1z z0, where Liberty's disable rise is 0 to z
            values = [on["rise"], on["fall"], off["rise"], on["rise"], off["fall"], on["fall"]]
            lines.append(f"{indent}    ({related} => {output}) = ({', '.join(_ns(value) for value in values)});")
        else:
            raise SpecifyError(f"{related} to {output}: timing types {', '.join(kinds)} have no specify form here")
    return lines + checks


def rewrite(text, delays, source):
    """The model with its specify block written from the delays, and the comment above it."""
    matches = list(BLOCK.finditer(text))
    if len(matches) != 1:
        raise SpecifyError(f"expected one specify block, found {len(matches)}")
    match = matches[0]
    indent = match.group(2)
    lines = [f"{indent}// make views writes these delays from {source},",
             f"{indent}// each the table entry at input slew 0.05313 ns and the fourth load"]
    if any("three_state_disable" in kinds for kinds in delays.values()):
        lines.append(f"{indent}// (for three-state disable, whose table has no load, the entry at that slew)")
    if any(kind.startswith(("setup", "min_pulse")) for kinds in delays.values() for kind in kinds):
        lines.append(f"{indent}// and each timing check the middle entry of its table (both slews 0.1225 ns),"
                     f" the larger of rise and fall")
    lines += [f"{indent}specify", *specify_lines(delays, indent), f"{indent}endspecify"]
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


def write_models(liberty=TYPICAL, models=MODELS):
    liberty = Path(liberty)
    delays = read_delays(liberty)
    source = liberty.relative_to(ROOT) if liberty.is_relative_to(ROOT) else liberty
    written = []
    for cell, found in delays.items():
        path = Path(models) / f"{cell}.v"
        if not path.is_file():
            raise SpecifyError(f"{path}: no Verilog model for {cell}")
        try:
            text = rewrite(path.read_text(), found, source)
        except SpecifyError as error:
            raise SpecifyError(f"{path}: {error}") from None
        path.write_text(text)
        print(f"wrote the specify block of {path}", flush=True)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuslice.specify")
    parser.add_argument("--liberty", default=str(TYPICAL))
    parser.add_argument("--models", default=str(MODELS))
    args = parser.parse_args(argv)
    try:
        write_models(args.liberty, args.models)
    except SpecifyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
