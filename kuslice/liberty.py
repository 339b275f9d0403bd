# Interface Liberty writer

import argparse
import sys
import tomllib
from pathlib import Path

from .pins import read_lef

ROOT = Path(__file__).resolve().parent.parent
PORT_TABLE = ROOT / "data" / "cells.toml"
LIMITS = ROOT / "signoff" / "kuslice.limits.toml"

SITE_WIDTH = 0.46
ROW_HEIGHT = 2.38
SUPPLIES = ["VGND", "VNB", "VPB", "VPWR"]

# pg_pin attributes in the kit's meaning
PG_PINS = {
    "VGND": ['pg_type : "primary_ground"', 'voltage_name : "VGND"'],
    "VNB": ['pg_type : "pwell"', 'physical_connection : "device_layer"', 'voltage_name : "VNB"'],
    "VPB": ['pg_type : "nwell"', 'physical_connection : "device_layer"', 'voltage_name : "VPB"'],
    "VPWR": ['pg_type : "primary_power"', 'voltage_name : "VPWR"'],
}
BIAS = {"VGND": "VNB", "VPWR": "VPB"}


class PortTableError(ValueError):
    pass


def load_port_table(path=PORT_TABLE):
    path = Path(path)
    if not path.is_file():
        raise PortTableError(f"{path}: port table not found")
    table = tomllib.loads(path.read_text())
    for cell, row in table.items():
        for key in ("sites", "inputs", "outputs"):
            if key not in row:
                raise PortTableError(f"{path}: {cell} has no {key}")
        if not isinstance(row["sites"], int) or row["sites"] < 1:
            raise PortTableError(f"{path}: {cell} has a bad width {row['sites']!r}")
        known = set(row["inputs"]) | set(row["outputs"])
        for name in row.get("three_state", {}):
            if name not in row["outputs"]:
                raise PortTableError(f"{path}: {cell} has a three-state condition on {name}, which is no output")
        if "clock_gate" in row and set(row["clock_gate"].values()) - known:
            raise PortTableError(f"{path}: {cell} names an unknown pin in its clock gate")
        if "latch" in row and set(row["latch"].values()) - known:
            raise PortTableError(f"{path}: {cell} names an unknown pin in its latch")
    return table


def load_corners(path=LIMITS):
    table = tomllib.loads(Path(path).read_text())
    corners = table.get("corner", [])
    if not corners:
        raise PortTableError(f"{path}: no corner")
    return corners


def _number(value):
    return f"{value:.6f}".rstrip("0").rstrip(".") if value != int(value) else f"{int(value)}"


def cell_text(name, row, area, drawn):
    supplies = row.get("supplies", SUPPLIES)
    lines = [f'    cell ("{name}") {{']
    if not drawn:
        lines.append(f"        /* not drawn yet: area of the planned {row['sites']} sites */")
    lines.append(f"        area : {area:.4f};")
    if "clock_gate" in row:
        lines.append('        clock_gating_integrated_cell : "latch_posedge";')

    # Supplies
    for supply in supplies:
        lines.append(f'        pg_pin ("{supply}") {{')
        attributes = list(PG_PINS[supply])
        if supply in BIAS and BIAS[supply] in supplies:
            attributes.append(f'related_bias_pin : "{BIAS[supply]}"')
        lines.extend(f"            {attribute};" for attribute in attributes)
        lines.append("        }")
    related = []
    if "VPWR" in supplies and "VGND" in supplies:
        related = ['related_power_pin : "VPWR"', 'related_ground_pin : "VGND"']

    # Storage
    if "latch" in row:
        latch = row["latch"]
        lines.append('        latch ("IQ", "IQN") {')
        lines.append(f'            enable : "{latch["enable"]}";')
        lines.append(f'            data_in : "{latch["data_in"]}";')
        lines.append("        }")
    if "clock_gate" in row:
        gate = row["clock_gate"]
        lines.append(f'        statetable ("{gate["clock"]} {gate["enable"]}", "IQ") {{')
        lines.append('            table : "L L : - : L, L H : - : H, H - : - : N";')
        lines.append("        }")
        lines.append('        pin ("IQ") {')
        lines.append('            direction : "internal";')
        lines.append('            internal_node : "IQ";')
        lines.append("        }")

    # Inputs
    clocks = set()
    if "latch" in row:
        clocks.add(row["latch"]["enable"])
    if "clock_gate" in row:
        clocks.add(row["clock_gate"]["clock"])
    for pin in row["inputs"]:
        lines.append(f'        pin ("{pin}") {{')
        lines.append('            direction : "input";')
        if pin in clocks:
            lines.append('            clock : "true";')
        if "clock_gate" in row and pin == row["clock_gate"]["clock"]:
            lines.append('            clock_gate_clock_pin : "true";')
        if "clock_gate" in row and pin == row["clock_gate"]["enable"]:
            lines.append('            clock_gate_enable_pin : "true";')
        lines.extend(f"            {attribute};" for attribute in related)
        lines.append("        }")

    # Outputs
    for pin, function in row["outputs"].items():
        lines.append(f'        pin ("{pin}") {{')
        lines.append('            direction : "output";')
        if "clock_gate" in row and pin == row["clock_gate"]["out"]:
            gate = row["clock_gate"]
            lines.append('            clock_gate_out_pin : "true";')
            lines.append(f'            state_function : "({gate["clock"]}*IQ)";')
        elif function:
            lines.append(f'            function : "{function}";')
        if pin in row.get("three_state", {}):
            lines.append(f'            three_state : "{row["three_state"][pin]}";')
        lines.extend(f"            {attribute};" for attribute in related)
        lines.append("        }")
    lines.append("    }")
    return lines


def library_text(corner, table, sizes):
    name = corner["name"]
    vdd = corner["vdd"]
    undrawn = [cell for cell in table if cell not in sizes]
    lines = [
        "/* Generated by python3 -m kuslice.liberty from data/cells.toml and the built LEF; do not edit. */",
        "/* Interface view: pins, functions, three-state conditions, clock gating and areas. */",
        "/* No delay, slew, capacitance, power or constraint is characterised in it yet. */",
    ]
    if undrawn:
        lines.append(f"/* Not drawn yet, so their areas are planned widths: {', '.join(undrawn)}. */")
    lines += [
        f'library ("kuslice__{name}") {{',
        '    technology ("cmos");',
        '    delay_model : "table_lookup";',
        '    time_unit : "1ns";',
        '    voltage_unit : "1V";',
        '    current_unit : "1mA";',
        '    leakage_power_unit : "1nW";',
        '    pulling_resistance_unit : "1kohm";',
        '    capacitive_load_unit (1, "pf");',
        f"    nom_process : 1;",
        f"    nom_temperature : {_number(corner['temp'])};",
        f"    nom_voltage : {_number(vdd)};",
        f'    operating_conditions ("{name}") {{',
        "        process : 1;",
        f"        temperature : {_number(corner['temp'])};",
        f"        voltage : {_number(vdd)};",
        "    }",
        f'    default_operating_conditions : "{name}";',
        f'    voltage_map ("VPWR", {_number(vdd)});',
        '    voltage_map ("VGND", 0);',
        f'    voltage_map ("VPB", {_number(vdd)});',
        '    voltage_map ("VNB", 0);',
        "    input_threshold_pct_rise : 50;",
        "    input_threshold_pct_fall : 50;",
        "    output_threshold_pct_rise : 50;",
        "    output_threshold_pct_fall : 50;",
        "    slew_lower_threshold_pct_rise : 20;",
        "    slew_lower_threshold_pct_fall : 20;",
        "    slew_upper_threshold_pct_rise : 80;",
        "    slew_upper_threshold_pct_fall : 80;",
        "    slew_derate_from_library : 1;",
        "    default_max_transition : 1.5;",
    ]
    for cell, row in table.items():
        if cell in sizes:
            width, height = sizes[cell]
            drawn = True
        else:
            width, height = row["sites"] * SITE_WIDTH, ROW_HEIGHT
            drawn = False
        lines.extend(cell_text(cell, row, width * height, drawn))
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_libraries(lef, out, table_path=PORT_TABLE, limits=LIMITS):
    table = load_port_table(table_path)
    sizes = {name: view["size"] for name, view in read_lef(lef).items()}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in load_corners(limits):
        path = out / f"kuslice__{corner['name']}.lib"
        path.write_text(library_text(corner, table, sizes))
        print(f"wrote {path}", flush=True)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuslice.liberty")
    parser.add_argument("--lef", default="build/lef/kuslice.lef")
    parser.add_argument("--out", default="build/lib")
    args = parser.parse_args(argv)
    try:
        write_libraries(args.lef, args.out)
    except (PortTableError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
