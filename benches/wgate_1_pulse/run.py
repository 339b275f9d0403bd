#!/usr/bin/env python3
# wgate_1 CLK-low pulse bench

import argparse
import os
import re
import shutil
import string
import subprocess
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from kuslice.characterise import CharacteriseError, check_errors, ramp_time

ROOT = Path(__file__).resolve().parents[2]
DECK = Path(__file__).with_name("wgate_1_pulse.sp")
CELL = "kuslice__wgate_1"
MEASURES = ("gclk_high", "gclk_lowest", "gclk_end")
VALUE = re.compile(r"^\s*(gclk_high|gclk_lowest|gclk_end)\s*=\s*(\S+)(\s+at=\s*\S+)?\s*$", re.M)
ENABLED_SHARE = 0.1
# The published width is the least that passes, so a second simulation exactly at it sits on the edge
TOLERANCE = 2e-12
TIMEOUT = 600


class BenchError(Exception):
    pass


def _name(group):
    return str(group.args[0]).strip('"')


def _numbers(group, attribute):
    try:
        return [float(value) for value in group.get_array(attribute).flatten()]
    except (KeyError, AttributeError, TypeError, ValueError) as error:
        raise BenchError(f"{attribute} of {group.group_name} cannot be read: {error}") from None


def published(path):
    """[(CLK slew, published CLK-low width)] and the largest GCLK load of the delay tables, in seconds and farads."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such Liberty file")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise BenchError(f"{path}: cannot be parsed: {error}") from None
    time_unit = str(library["time_unit"]).strip('"')
    load_unit = library["capacitive_load_unit"]
    load_words = [str(value).strip('"') for value in load_unit or []]
    if time_unit != "1ns" or load_words not in (["1", "pf"], ["1.0", "pf"]):
        raise BenchError(f"{path}: units are {time_unit} and {load_unit}, not 1ns and 1 pF")
    cells = [cell for cell in library.get_groups("cell") if _name(cell) == CELL]
    if len(cells) != 1:
        raise BenchError(f"{path}: {len(cells)} cells named {CELL}")
    pins = {_name(pin): pin for pin in cells[0].get_groups("pin")}
    if "CLK" not in pins or "GCLK" not in pins:
        raise BenchError(f"{path}: {CELL} lacks CLK or GCLK")

    # Published CLK-low widths
    pulses = [timing for timing in pins["CLK"].get_groups("timing")
              if str(timing["timing_type"]).strip('"') == "min_pulse_width"]
    if len(pulses) != 1 or not pulses[0].get_groups("fall_constraint"):
        raise BenchError(f"{path}: {CELL} CLK has no single min_pulse_width with a fall_constraint")
    table = pulses[0].get_groups("fall_constraint")[0]
    slews, widths = _numbers(table, "index_1"), _numbers(table, "values")
    if not slews or len(slews) != len(widths) or min(widths) <= 0:
        raise BenchError(f"{path}: CLK fall_constraint has {len(slews)} slews and {len(widths)} widths")

    # Largest load of GCLK's delay tables
    tops = set()
    for timing in pins["GCLK"].get_groups("timing"):
        for kind in ("cell_rise", "cell_fall"):
            for group in timing.get_groups(kind):
                tops.add(max(_numbers(group, "index_2")))
    if len(tops) != 1:
        raise BenchError(f"{path}: GCLK's delay tables end at {len(tops)} different loads, {sorted(tops)} pF")
    load = tops.pop()
    return [(slew * 1e-9, width * 1e-9) for slew, width in zip(slews, widths)], load * 1e-12


def deck_text(header, netlist, slew, width, load):
    return string.Template(DECK.read_text()).safe_substitute(
        header=header, netlist=netlist, ramp=f"{ramp_time(slew):.6g}", width=f"{width:.6g}", load=f"{load:.6g}")


def read_figures(text, what):
    """GCLK before the pulse, lowest in it and at the end, in volts, from ngspice's measurements."""
    try:
        check_errors(text, what)
    except CharacteriseError as error:
        raise BenchError(str(error)) from None
    values = {}
    for name, number, _ in VALUE.findall(text):
        try:
            values[name] = float(number)
        except ValueError:
            raise BenchError(f"{what}: {name} = {number} is no number") from None
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise BenchError(f"{what}: ngspice printed no {', '.join(missing)}")
    return values


def both_enabled(values, vdd, what):
    """GCLK high before the pulse and at the end, within a tenth of the supply."""
    if min(values["gclk_high"], values["gclk_end"]) < (1 - ENABLED_SHARE) * vdd:
        raise BenchError(f"{what}: GCLK is {values['gclk_high']:.3f} V before the pulse and"
                         f" {values['gclk_end']:.3f} V at the end, so the two cycles are not both enabled")


def run(corner, vdd, header, netlist, folder, liberty):
    widths, load = published(liberty)
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    figures = []
    for index, (slew, width) in enumerate(widths):
        what = (f"{corner}, CLK slew {slew * 1e9:g} ns, CLK low {width * 1e12:.1f} ps published"
                f" + {TOLERANCE * 1e12:g} ps, GCLK load {load * 1e15:.4g} fF")
        print(f"wgate_1 pulse: {what}", flush=True)
        deck = folder / f"wgate_1_pulse_{index}.sp"
        deck.write_text(deck_text(header, netlist, slew, width + TOLERANCE, load))
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                  timeout=TIMEOUT, env=environment)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{what}: ngspice took longer than {TIMEOUT} s") from None
        (folder / f"wgate_1_pulse_{index}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"{what}: ngspice exited with {done.returncode}")
        values = read_figures(done.stdout + done.stderr, what)
        both_enabled(values, vdd, what)
        fall = 100 * (vdd - values["gclk_lowest"]) / vdd
        print(f"wgate_1 pulse: GCLK falls from {values['gclk_high']:.3f} V to {values['gclk_lowest']:.3f} V,"
              f" {fall:.1f}% of the supply below the rail", flush=True)
        figures.append(fall)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/wgate_1_pulse/run.py")
    parser.add_argument("--liberty", help="Liberty file (default: views/kuslice__CORNER.lib)")
    args = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
        corner = os.environ["SIGNOFF_CORNER"]
        liberty = args.liberty or ROOT / "views" / f"kuslice__{corner}.lib"
        figures = run(corner, float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"], liberty)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for figure in figures:
        print(f"gclk_fall_pct = {figure:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
