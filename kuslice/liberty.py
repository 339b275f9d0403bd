# Interface Liberty writer

import argparse
import json
import sys
import tomllib
from pathlib import Path

from .characterise import GMIN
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
DELAY_TEMPLATE = "delay_7x7"
DISABLE_TEMPLATE = "delay_7"
ENERGY_TEMPLATE = "energy_7x7"
CONSTRAINT_TEMPLATE = "constraint_3x3"
PULSE_TEMPLATE = "constraint_3"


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


def cell_text(name, row, area, drawn, result=None):
    supplies = row.get("supplies", SUPPLIES)
    lines = [f'    cell ("{name}") {{']
    if not drawn:
        lines.append(f"        /* not drawn yet: area of the planned {row['sites']} sites */")
    lines.append(f"        area : {area:.4f};")
    if result:
        lines.extend(leakage_text(result))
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
        if result:
            lines.extend(capacitance_text(result["pins"][pin]))
            lines.append(f"            max_transition : {_number(result['slews'][-1] * 1e9)};")
        if pin in clocks:
            lines.append('            clock : "true";')
        if "clock_gate" in row and pin == row["clock_gate"]["clock"]:
            lines.append('            clock_gate_clock_pin : "true";')
        if "clock_gate" in row and pin == row["clock_gate"]["enable"]:
            lines.append('            clock_gate_enable_pin : "true";')
        lines.extend(f"            {attribute};" for attribute in related)
        if result:
            lines.extend(constraint_text(pin, result))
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
        if result:
            lines.extend(output_text(pin, result))
        lines.append("        }")
    lines.append("    }")
    return lines


# Characterised entries


def _values(numbers, scale):
    return ", ".join(f"{value * scale:.6g}" for value in numbers)


def table_text(kind, template, slews, loads, values, scale, indent, second_scale=1e12):
    lines = [f'{indent}{kind} ("{template}") {{', f'{indent}    index_1 ("{_values(slews, 1e9)}");']
    if loads is None:
        lines.append(f'{indent}    values ("{_values(values, scale)}");')
    else:
        lines.append(f'{indent}    index_2 ("{_values(loads, second_scale)}");')
        rows = [f'"{_values(row, scale)}"' for row in values]
        lines.append(f"{indent}    values (" + f", \\\n{indent}        ".join(rows) + ");")
    lines.append(f"{indent}}}")
    return lines


def when_text(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def leakage_text(result):
    states = result["leakage"]
    mean = sum(state["power"] for state in states) / len(states)
    lines = [f"        cell_leakage_power : {mean * 1e9:.6g};"]
    for state in states:
        lines += ["        leakage_power () {", f'            when : "{when_text(state["levels"])}";',
                  f"            value : {state['power'] * 1e9:.6g};", "        }"]
    return lines


def capacitance_text(figures):
    rise, fall = figures["rise_capacitance"], figures["fall_capacitance"]
    return [f"            capacitance : {(rise + fall) / 2 * 1e12:.6g};",
            f"            rise_capacitance : {rise * 1e12:.6g};",
            f"            fall_capacitance : {fall * 1e12:.6g};"]


def output_text(pin, result):
    output = result["outputs"][pin]
    slews, loads = result["slews"], output["loads"]
    lines = []
    if pin in result["pins"]:
        lines.extend(capacitance_text(result["pins"][pin]))
    lines.append(f"            max_capacitance : {output['max_capacitance'] * 1e12:.6g};")
    lines.append(f"            max_transition : {_number(slews[-1] * 1e9)};")
    arcs = [arc for arc in result["arcs"] if arc["output"] == pin]
    groups = {}
    for arc in arcs:
        groups.setdefault((arc["pin"], arc["kind"]), []).append(arc)
    timing_types = {"combinational": "combinational", "enable": "three_state_enable",
                    "disable": "three_state_disable", "rising_edge": "rising_edge"}
    for (related, kind), members in groups.items():
        lines += ["            timing () {", f'                related_pin : "{related}";',
                  f'                timing_sense : "{members[0]["sense"]}";',
                  f'                timing_type : "{timing_types[kind]}";']
        for arc in sorted(members, key=lambda arc: not arc["output_rising"]):
            edge = "rise" if arc["output_rising"] else "fall"
            if kind == "disable":
                lines += table_text(f"cell_{edge}", DISABLE_TEMPLATE, slews, None, arc["delay"], 1e9,
                                    "                ")
                lines += [f'                {edge}_transition ("scalar") {{', '                    values ("0");',
                          "                }"]
                continue
            lines += table_text(f"cell_{edge}", DELAY_TEMPLATE, slews, loads, arc["delay"], 1e9,
                                "                ")
            lines += table_text(f"{edge}_transition", DELAY_TEMPLATE, slews, loads, arc["slew"], 1e9,
                                "                ")
        lines.append("            }")
    for (related, kind), members in groups.items():
        if kind == "disable":
            continue
        lines += ["            internal_power () {", f'                related_pin : "{related}";']
        for arc in sorted(members, key=lambda arc: not arc["output_rising"]):
            edge = "rise" if arc["output_rising"] else "fall"
            lines += table_text(f"{edge}_power", ENERGY_TEMPLATE, slews, loads, arc["energy"], 1e12,
                                "                ")
        lines.append("            }")
    return lines


def constraint_text(pin, result):
    """Setup, hold and pulse-width groups of one input pin, rise and fall in one group."""
    lines = []
    slews = result.get("constraint_slews", [])
    groups = {}
    for entry in result.get("constraints", []):
        if entry["pin"] == pin:
            groups.setdefault((entry["related"], entry["type"]), []).append(entry)
    for (related, kind), entries in groups.items():
        lines += ["            timing () {", f'                related_pin : "{related}";']
        if entries[0].get("related_output"):
            lines.append(f'                related_output_pin : "{entries[0]["related_output"]}";')
        lines.append(f'                timing_type : "{kind}";')
        for entry in sorted(entries, key=lambda entry: entry["edge"] != "rise"):
            if kind == "min_pulse_width":
                lines += table_text(f"{entry['edge']}_constraint", PULSE_TEMPLATE, slews, None, entry["values"], 1e9,
                                    "                ")
            else:
                lines += table_text(f"{entry['edge']}_constraint", CONSTRAINT_TEMPLATE, slews, slews,
                                    entry["values"], 1e9, "                ", second_scale=1e9)
        lines.append("            }")
    return lines


def header_lines(table, sizes, results):
    undrawn = [cell for cell in table if cell not in sizes]
    source = " and the results of python3 -m kuslice.characterise" if results else ""
    lines = [f"/* Generated by python3 -m kuslice.liberty from data/cells.toml, the built LEF{source}; do not edit. */"]
    if results:
        any_result = next(iter(results.values()))
        slews = ", ".join(f"{slew * 1e9:g}" for slew in any_result["slews"])
        lines += [
            f"/* Characterised with {any_result['simulator']} and the kit's libs.tech/combined models on the netlists"
            f" of signoff extract: {', '.join(results)}. */",
            "/* Delays are taken at 50% of the supply and slews from 20% to 80%, with a straight input ramp, at "
            f"input slews of {slews} ns. */",
            "/* Each arc is simulated from its slowest side state. The load index of each output ends at its */",
            "/* max_capacitance, where the slowest output slew reaches 1.5 ns. */",
            f"/* Leakage is the power from every source in a DC operating point at gmin {GMIN:g} S, and each cell's */",
            "/* default is the mean of its states. Internal power is the supply energy less leakage and the load's */",
            "/* CV2, in pJ. A three-state disable delay ends when the current that the output drives into half */",
            "/* the supply has fallen to a tenth of its value before the edge. Its transitions are zero, since */",
            "/* the next driver sets them. */",
        ]
        if any("constraints" in result for result in results.values()):
            lines += [
                "/* Setup, hold and pulse width come from a bisection to 1 ps at the smallest and the largest load */",
                "/* of the output's delay table, and the larger is given. The output must be right 5 ns after the */",
                "/* closing edge, a new value with its delay grown by at most 10%, a kept value within 10% of the */",
                "/* supply, and a disabled GCLK may rise by no more than 10% of the supply during CLK high. A clock */",
                "/* gate's CLK-low pulse is searched between a disabled and an enabled cycle in both orders and */",
                "/* between two enabled cycles, where GCLK must fall through half the supply and rise again, each */",
                "/* edge a new value. A latch's leakage with GATE low is taken with its inner node held at the */",
                "/* stored level. */",
            ]
        others = [cell for cell in table if cell not in results]
        lines.append(f"/* Interface entries only (pins, functions, clock gating, areas): {', '.join(others)}. */")
    else:
        lines += [
            "/* Interface view: pins, functions, three-state conditions, clock gating and areas. */",
            "/* No delay, slew, capacitance, power or constraint is characterised in it yet. */",
        ]
    if undrawn:
        lines.append(f"/* Not drawn yet, so their areas are planned widths: {', '.join(undrawn)}. */")
    return lines


def template_lines(results):
    if not results:
        return []
    slews = next(iter(results.values()))["slews"]
    index = ", ".join(f"{slew * 1e9:g}" for slew in slews)
    loads = ", ".join(f"{0.001 * 2.5 ** at:.6g}" for at in range(len(slews)))
    lines = []
    constraint_slews = next((result["constraint_slews"] for result in results.values() if "constraint_slews" in result),
                            None)
    if constraint_slews:
        constraint_index = ", ".join(f"{slew * 1e9:g}" for slew in constraint_slews)
        lines = [
            f'    lu_table_template ("{CONSTRAINT_TEMPLATE}") {{',
            "        variable_1 : related_pin_transition;",
            "        variable_2 : constrained_pin_transition;",
            f'        index_1 ("{constraint_index}");',
            f'        index_2 ("{constraint_index}");',
            "    }",
            f'    lu_table_template ("{PULSE_TEMPLATE}") {{',
            "        variable_1 : related_pin_transition;",
            f'        index_1 ("{constraint_index}");',
            "    }",
        ]
    return lines + [
        f'    lu_table_template ("{DELAY_TEMPLATE}") {{',
        "        variable_1 : input_net_transition;",
        "        variable_2 : total_output_net_capacitance;",
        f'        index_1 ("{index}");',
        f'        index_2 ("{loads}");',
        "    }",
        f'    lu_table_template ("{DISABLE_TEMPLATE}") {{',
        "        variable_1 : input_net_transition;",
        f'        index_1 ("{index}");',
        "    }",
        f'    power_lut_template ("{ENERGY_TEMPLATE}") {{',
        "        variable_1 : input_transition_time;",
        "        variable_2 : total_output_net_capacitance;",
        f'        index_1 ("{index}");',
        f'        index_2 ("{loads}");',
        "    }",
    ]


def library_text(corner, table, sizes, results=None):
    results = results or {}
    name = corner["name"]
    vdd = corner["vdd"]
    lines = header_lines(table, sizes, results)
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
    lines += template_lines(results)
    for cell, row in table.items():
        if cell in sizes:
            width, height = sizes[cell]
            drawn = True
        else:
            width, height = row["sites"] * SITE_WIDTH, ROW_HEIGHT
            drawn = False
        lines.extend(cell_text(cell, row, width * height, drawn, results.get(cell)))
    lines.append("}")
    return "\n".join(lines) + "\n"


def load_results(folder, corner, table):
    """Characterisation results of one corner, {cell: result}, in the order of the port table."""
    if folder is None:
        return {}
    path = Path(folder) / corner
    if not path.is_dir():
        raise PortTableError(f"{path}: no characterisation for corner {corner}")
    results = {}
    for cell in table:
        file = path / f"{cell}.json"
        if file.is_file():
            result = json.loads(file.read_text())
            if result.get("corner") != corner or result.get("cell") != cell:
                raise PortTableError(f"{file}: holds {result.get('cell')} at {result.get('corner')}")
            results[cell] = result
    if not results:
        raise PortTableError(f"{path}: no characterised cell")
    return results


def write_libraries(lef, out, table_path=PORT_TABLE, limits=LIMITS, characterised=None):
    table = load_port_table(table_path)
    sizes = {name: view["size"] for name, view in read_lef(lef).items()}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner in load_corners(limits):
        results = load_results(characterised, corner["name"], table)
        path = out / f"kuslice__{corner['name']}.lib"
        path.write_text(library_text(corner, table, sizes, results))
        print(f"wrote {path}" + (f" with {len(results)} characterised cells" if results else ""), flush=True)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuslice.liberty")
    parser.add_argument("--lef", default="build/lef/kuslice.lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--char", help="folder of characterisation results, one folder per corner")
    args = parser.parse_args(argv)
    try:
        write_libraries(args.lef, args.out, characterised=args.char)
    except (PortTableError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
