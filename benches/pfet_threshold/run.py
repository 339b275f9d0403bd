#!/usr/bin/env python3
# pfet threshold study

import argparse
import csv
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

VDD = 1.8
GMIN = 1e-15
KIT_GMIN = 1e-12
LOAD = 5e-15
EDGE = 2e-9
RAMP = 100e-12
STOP = 5e-9
STUDY_TEMPS = (-40, 25, 125)
SIZING_TEMP = 125
WORKERS = 3
TIMEOUT = 900

RAIL_TOLERANCE = 0.10
HAND_CHECK_FACTOR = 2.0
CROSS_CHECK_TOLERANCE = 0.20
WIDEN_MARK = 1.15

HVT = "sky130_fd_pr__pfet_01v8_hvt"
PLAIN = "sky130_fd_pr__pfet_01v8"
PLAIN_PATTERN = re.compile(r"sky130_fd_pr__pfet_01v8(?![\w])")
HVT_PATTERN = re.compile(r"sky130_fd_pr__pfet_01v8_hvt(?![\w])")
FORMS = ("hvt", "standard")
POWER_NETS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}


class BenchError(Exception):
    pass


# Cells, states and arcs

@dataclass(frozen=True)
class State:
    inputs: tuple
    output: int
    stored: int | None = None
    hold: bool = False

    def label(self):
        text = " ".join(f"{pin}={value}" for pin, value in self.inputs)
        return f"{text} stored={self.stored}" if self.hold else text


@dataclass(frozen=True)
class Arc:
    cell: str
    name: str
    pin: str
    pin_sense: str
    output: str
    output_sense: str
    held: tuple
    temps: tuple
    stored: int | None = None
    sizing: bool = False

    def label(self):
        held = ", ".join(f"{pin}={value}" for pin, value in self.held)
        if self.stored is not None:
            held += f", stored={self.stored}"
        return f"{self.pin} {self.pin_sense} -> {self.output} {self.output_sense} ({held})"


def nand3_states():
    states = []
    for a, b, c in itertools.product((0, 1), repeat=3):
        states.append(State((("A", a), ("B", b), ("C", c)), int(not (a and b and c))))
    return states


def latbit_states():
    states = [State((("GATE", 1), ("D", d)), d, stored=d) for d in (0, 1)]
    for d, stored in itertools.product((0, 1), repeat=2):
        states.append(State((("GATE", 0), ("D", d)), stored, stored=stored, hold=True))
    return states


LEAKAGE = {
    "nand3_1": ("Y", nand3_states()),
    "latbit_1": ("Q", latbit_states()),
}

# The arcs named rise and fall of nand3_1 and latbit_1 make the study table.
# ebufn_2 does not invert, so its output-rising arc is A rising.
ARCS = [
    Arc("nand3_1", "rise", "A", "fall", "Y", "rise", (("B", 1), ("C", 1)), STUDY_TEMPS, sizing=True),
    Arc("nand3_1", "fall", "A", "rise", "Y", "fall", (("B", 1), ("C", 1)), STUDY_TEMPS),
    Arc("latbit_1", "rise", "D", "rise", "Q", "rise", (("GATE", 1),), STUDY_TEMPS, sizing=True),
    Arc("latbit_1", "fall", "D", "fall", "Q", "fall", (("GATE", 1),), STUDY_TEMPS),
    Arc("latbit_1", "open", "GATE", "rise", "Q", "rise", (("D", 1),), (SIZING_TEMP,), stored=0, sizing=True),
    Arc("a22oi_1", "rise", "A1", "fall", "Y", "rise", (("A2", 1), ("B1", 0), ("B2", 0)), (SIZING_TEMP,),
        sizing=True),
    Arc("ebufn_2", "rise", "A", "rise", "Z", "rise", (("TE_B", 0),), (SIZING_TEMP,), sizing=True),
    Arc("wgate_1", "rise", "CLK", "rise", "GCLK", "rise", (("GATE", 1),), (SIZING_TEMP,), sizing=True),
]

SIZING_CELLS = ("nand3_1", "a22oi_1", "ebufn_2", "wgate_1", "latbit_1")
HAND_CHECK_STATE = (("A", 1), ("B", 1), ("C", 1))


def temp_tag(temp):
    return f"tm{-temp}" if temp < 0 else f"t{temp}"


# Netlists

@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)


@dataclass
class Device:
    name: str
    nets: list
    model: str
    params: dict


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_cdl_ports(path, cell):
    if not path.is_file():
        raise BenchError(f"{path}: CDL schematic missing")
    for line in joined_lines(path.read_text()):
        words = line.split()
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            return words[2:]
    raise BenchError(f"{path}: no .SUBCKT line for {cell}")


def parse_netlist(text, cell, source="netlist"):
    netlist = None
    ended = False
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 3 or words[1] != cell:
                raise BenchError(f"{source}: expected .subckt {cell} with ports, found: {line}")
            netlist = Netlist(cell, words[2:])
        elif keyword == ".ends":
            ended = netlist is not None
        elif netlist is None or ended:
            continue
        elif keyword[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    try:
                        params[key.lower()] = float(value)
                    except ValueError:
                        raise BenchError(f"{source}: garbled parameter {word!r} in: {line}") from None
            if len(positional) != 5:
                raise BenchError(f"{source}: device line without four nets and a model: {line}")
            device = Device(words[0], positional[:4], positional[4], params)
            if "pfet" in device.model and "w" not in params:
                raise BenchError(f"{source}: pfet without a width: {line}")
            netlist.devices.append(device)
        elif keyword[0] == "c":
            if len(words) != 4:
                raise BenchError(f"{source}: garbled capacitor line: {line}")
        else:
            raise BenchError(f"{source}: unexpected line in {cell}: {line}")
    if netlist is None:
        raise BenchError(f"{source}: no .subckt {cell}")
    if not ended:
        raise BenchError(f"{source}: .subckt {cell} has no .ends")
    if not netlist.devices:
        raise BenchError(f"{source}: .subckt {cell} has no devices")
    return netlist


def check_pfet_form(text, source):
    if not HVT_PATTERN.search(text):
        raise BenchError(f"{source}: no {HVT} in the netlist, so it is not the hvt form")
    if PLAIN_PATTERN.search(text):
        raise BenchError(f"{source}: a plain {PLAIN} is still in the netlist")


def standard_form(text, source):
    check_pfet_form(text, source)
    return HVT_PATTERN.sub(PLAIN, text)


def check_ports(cell, cdl_ports, netlist):
    missing = sorted(set(cdl_ports) - set(netlist.ports))
    extra = sorted(set(netlist.ports) - set(cdl_ports))
    if missing or extra or len(netlist.ports) != len(cdl_ports):
        raise BenchError(f"{cell}: extracted ports {netlist.ports} differ from the CDL ports {cdl_ports}"
                         f" (missing {missing}, extra {extra})")


def storage_node(netlist, output):
    # The storage node is the input of the inverter that drives the output
    gates = {device.nets[1] for device in netlist.devices
             if output in (device.nets[0], device.nets[2])
             and {device.nets[0], device.nets[2]} & {"VPWR", "VGND"}}
    if len(gates) != 1:
        raise BenchError(f"{netlist.name}: cannot name the storage node driving {output} (found {sorted(gates)})")
    return gates.pop()


def off_pfet_width(netlist, inputs):
    high = {pin for pin, value in inputs if value}
    width = 0.0
    count = 0
    for device in netlist.devices:
        if "pfet" in device.model and device.nets[1] in high and "VPWR" in (device.nets[0], device.nets[2]):
            width += device.params["w"]
            count += 1
    if not count:
        raise BenchError(f"{netlist.name}: no off pfet in state {inputs}")
    return width, count


# ngspice output

MEASURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"^\s*meas\s+\w+\s+(\w+)\s.*failed!", re.IGNORECASE)
MEASURE_ERROR = re.compile(r"^\s*error:\s*measure\s+(\w+)", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix"
                        r"|no such vector|no such variable|unknown subckt|could not find", re.IGNORECASE)


def ngspice_errors(text):
    errors = []
    for line in text.splitlines():
        if MEASURE_ERROR.match(line) or FAILED_MEASURE.match(line):
            continue
        if ERROR_LINE.search(line):
            errors.append(line.strip())
    return errors


def failed_measures(text):
    names = set()
    for line in text.splitlines():
        match = MEASURE_ERROR.match(line) or FAILED_MEASURE.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def parse_measures(text, names, source):
    errors = ngspice_errors(text)
    if errors:
        raise BenchError(f"{source}: ngspice error: {errors[0]}")
    failed = failed_measures(text)
    found = {}
    for line in text.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match.group(1) in names:
            name, raw = match.groups()
            try:
                value = float(raw)
            except ValueError:
                raise BenchError(f"{source}: garbled value for {name}: {raw!r}") from None
            if not math.isfinite(value):
                raise BenchError(f"{source}: garbled value for {name}: {raw!r}")
            if name in found and found[name] != value:
                raise BenchError(f"{source}: {name} appears twice with different values")
            found[name] = value
    for name in names:
        if name in failed:
            raise BenchError(f"{source}: measurement {name} failed in ngspice")
        if name not in found:
            raise BenchError(f"{source}: measurement {name} missing from the ngspice output")
    return found


def arc_delay(text, arc, form, temp, source):
    tag = f"{arc.name}_{{}}_{temp_tag(temp)}"
    what = f"{arc.cell} {form} {temp} C, {arc.label()}"
    output = tag.format("out")
    if output in failed_measures(text) and not ngspice_errors(text):
        raise BenchError(f"{source}: {what}: {arc.output} never crosses 50% of the supply")
    values = parse_measures(text, [tag.format(part) for part in ("in", "out", "start", "end")], source)
    start_rail = 0.0 if arc.output_sense == "rise" else VDD
    check_rail(values[tag.format("start")], start_rail, f"{what}: {arc.output} before the edge")
    check_rail(values[tag.format("end")], VDD - start_rail, f"{what}: {arc.output} at the end")
    delay = values[output] - values[tag.format("in")]
    if delay <= 0:
        raise BenchError(f"{source}: {what}: {arc.output} crosses 50% before the input ({delay * 1e12:.1f} ps)")
    return delay


# Decisions

def check_rail(value, rail, what):
    if abs(value - rail) > RAIL_TOLERANCE * VDD:
        raise BenchError(f"{what} is {value:.3f} V, more than {RAIL_TOLERANCE:.0%} of the supply from {rail:g} V")


def mean(values):
    values = list(values)
    if not values:
        raise BenchError("mean of no values")
    return sum(values) / len(values)


def hand_check(cell_current, current_per_um, width):
    estimate = current_per_um * width
    ratio = cell_current / estimate
    if not 1 / HAND_CHECK_FACTOR <= ratio <= HAND_CHECK_FACTOR:
        raise BenchError(f"hand check: the cell draws {cell_current:.4g} A against {estimate:.4g} A from the single"
                         f" pfet, a factor of {ratio:.3f}, outside {HAND_CHECK_FACTOR:g} either way")
    return ratio


def delay_cross_check(delay_ratio, current_ratio):
    if abs(delay_ratio - current_ratio) > CROSS_CHECK_TOLERANCE * current_ratio:
        raise BenchError(f"delay cross-check: nand3_1 delay ratio hvt/standard {delay_ratio:.3f} differs from"
                         f" the saturation current ratio {current_ratio:.3f} by more than"
                         f" {CROSS_CHECK_TOLERANCE:.0%}")
    return delay_ratio / current_ratio - 1


def widen_mark(ratio):
    return ratio > WIDEN_MARK


# Decks

def deck_header(title, corner, include, gmin=GMIN):
    lines = [title, f'.lib "{models_path()}" {corner}']
    if include:
        lines.append(f".include {include}")
    lines += [f".option gmin={gmin:g}", "", f"vpwr vpwr 0 {VDD:g}"]
    return lines


def instance_line(name, netlist, nets):
    return f"{name} " + " ".join(nets[port] for port in netlist.ports) + f" {netlist.name}"


def bench_nets(netlist, cell, drives, output_net, output):
    nets = {}
    for port in netlist.ports:
        if port in POWER_NETS:
            nets[port] = POWER_NETS[port]
        elif port == output:
            nets[port] = output_net
        elif port in drives:
            nets[port] = drives[port]
        else:
            raise BenchError(f"{cell}: port {port} has no drive in the bench")
    return nets


def rail_net(value):
    return "vpwr" if value else "0"


def leakage_deck(cell, netlist, output, states, stored, form, include, gmin=GMIN):
    tag = "" if stored is None else f", stored {stored}"
    lines = deck_header(f"kuslice__{cell} leakage, {form} pfets{tag}, gmin {gmin:g}", "tt", include, gmin)
    pins = [pin for pin, _ in states[0].inputs]
    drives = {pin: pin.lower() for pin in pins}
    for pin in pins:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 0")
    lines.append(instance_line("xdut", netlist, bench_nets(netlist, cell, drives, "out", output)))
    # Start from the stored value, since a plain operating point of a hold state can
    # settle between the rails at -40 C and 25 C
    if stored is not None:
        node = storage_node(netlist, output)
        lines.append(f".nodeset v(out)={VDD * stored:g} v(xdut.{node.lower()})={VDD * (1 - stored):g}")

    names = []
    lines += ["", ".control"]
    for temp in STUDY_TEMPS:
        lines.append(f"option temp={temp}")
        for index, state in enumerate(states):
            for pin, value in state.inputs:
                lines.append(f"alter v{pin.lower()} dc={VDD * value:g}")
            lines.append("op")
            leak = f"leak_s{index}_{temp_tag(temp)}"
            level = f"out_s{index}_{temp_tag(temp)}"
            lines += [f"let {leak} = -i(vpwr)", f"let {level} = v(out)", f"print {leak}", f"print {level}"]
            names += [leak, level]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def delay_deck(cell, netlist, arcs, form, include):
    lines = deck_header(f"kuslice__{cell} delays into {LOAD * 1e15:g} fF at ss, {form} pfets", "ss", include)
    start, end = EDGE, EDGE + RAMP
    nodesets = []
    for arc in arcs:
        node = f"{arc.name}_{arc.pin.lower()}"
        low, high = (0, VDD) if arc.pin_sense == "rise" else (VDD, 0)
        drives = {pin: rail_net(value) for pin, value in arc.held}
        drives[arc.pin] = node
        output = f"{arc.name}_{arc.output.lower()}"
        lines += ["", f"* {arc.label()}",
                  f"v{node} {node} 0 pwl(0 {low:g} {start:g} {low:g} {end:g} {high:g})",
                  instance_line(f"x{arc.name}", netlist, bench_nets(netlist, cell, drives, output, arc.output)),
                  f"c{output} {output} 0 {LOAD * 1e15:g}f"]
        if arc.stored is not None:
            storage = storage_node(netlist, arc.output)
            nodesets += [f"v({output})={VDD * arc.stored:g}",
                         f"v(x{arc.name}.{storage.lower()})={VDD * (1 - arc.stored):g}"]
    if nodesets:
        lines.append(".nodeset " + " ".join(nodesets))

    # Each edge comes 2 ns after an operating point with the inputs at rest, so every latch has settled
    names = []
    lines += ["", ".control"]
    for temp in sorted({temp for arc in arcs for temp in arc.temps}):
        lines += [f"option temp={temp}", f"tran 1p {STOP:g} 0 1p"]
        for arc in [arc for arc in arcs if temp in arc.temps]:
            tag = f"{arc.name}_{{}}_{temp_tag(temp)}"
            node = f"{arc.name}_{arc.pin.lower()}"
            output = f"{arc.name}_{arc.output.lower()}"
            lines += [f"meas tran {tag.format('in')} when v({node})={VDD / 2:g} {arc.pin_sense}=1",
                      f"meas tran {tag.format('out')} when v({output})={VDD / 2:g} {arc.output_sense}=1 td={EDGE:g}",
                      f"meas tran {tag.format('start')} find v({output}) at={EDGE:g}",
                      f"meas tran {tag.format('end')} find v({output}) at={STOP - 10e-12:g}"]
            names.append((arc, temp))
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


def device_deck(corner, temp):
    lines = deck_header(f"single pfets at {corner}, {temp} C", corner, None)
    gate = "vpwr" if corner == "tt" else "0"
    for form, model in (("hvt", HVT), ("standard", PLAIN)):
        lines += [f"vs_{form} s_{form} 0 {VDD:g}", f"vd_{form} d_{form} 0 0",
                  f"x{form} d_{form} {gate} s_{form} s_{form} {model} w=1 l=0.15"]
    kind = "ioff" if corner == "tt" else "isat"
    lines += ["", ".control", f"option temp={temp}", "op"]
    names = []
    for form in ("hvt", "standard"):
        name = f"{kind}_{form}"
        lines += [f"let {name} = -i(vs_{form})", f"print {name}"]
        names.append(name)
    lines += [".endc", ".end", ""]
    return "\n".join(lines), names


# Running

def models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise BenchError(f"{path}: kit models missing")
    return path


@dataclass
class Job:
    name: str
    deck: str
    names: list
    kind: str
    cell: str = ""
    form: str = ""
    stored: int | None = None
    gmin: float = GMIN


def run_job(job, out):
    deck = out / f"{job.name}.sp"
    log = out / f"{job.name}.log"
    deck.write_text(job.deck)
    try:
        with log.open("w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=out, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{job.name}: ngspice ran longer than {TIMEOUT} s, see {log}") from None
    text = log.read_text(errors="replace")
    if result.returncode:
        errors = ngspice_errors(text)
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"{job.name}: ngspice failed ({detail}), see {log}")
    return text


def prepare_netlists(cells, extracted, out):
    netlists = {}
    for cell in cells:
        name = f"kuslice__{cell}"
        path = extracted / f"{name}.spice"
        if not path.is_file():
            raise BenchError(f"{path}: extracted netlist missing (run: signoff extract signoff/kuslice.toml {name})")
        text = path.read_text()
        check_pfet_form(text, path)
        forms = {"hvt": text, "standard": standard_form(text, path)}
        cdl_ports = read_cdl_ports(ROOT / "cells" / f"{name}.cdl", name)
        for form, form_text in forms.items():
            copy = out / form / f"{name}.spice"
            copy.parent.mkdir(parents=True, exist_ok=True)
            copy.write_text(form_text)
            netlist = parse_netlist(form_text, name, copy)
            check_ports(name, cdl_ports, netlist)
            netlists[cell, form] = (netlist, f"{form}/{name}.spice")
    return netlists


def build_jobs(netlists):
    jobs = []
    for (cell, form), (netlist, include) in netlists.items():
        if cell in LEAKAGE:
            output, states = LEAKAGE[cell]
            groups = sorted({state.stored for state in states}, key=lambda value: -1 if value is None else value)
            for stored in groups:
                group = [state for state in states if state.stored == stored]
                deck, names = leakage_deck(cell, netlist, output, group, stored, form, include)
                suffix = "" if stored is None else f"_stored{stored}"
                jobs.append(Job(f"leak_{cell}_{form}{suffix}", deck, names, "leak", cell, form, stored))
        arcs = [arc for arc in ARCS if arc.cell == cell]
        if arcs:
            deck, names = delay_deck(cell, netlist, arcs, form, include)
            jobs.append(Job(f"delay_{cell}_{form}", deck, names, "delay", cell, form))
    for corner, temp in (("tt", 125), ("ss", 125)):
        deck, names = device_deck(corner, temp)
        jobs.append(Job(f"device_{corner}", deck, names, "device"))

    # Repeat the nand3_1 leakage at ngspice's default gmin, to show what it adds
    netlist, include = netlists["nand3_1", "hvt"]
    output, states = LEAKAGE["nand3_1"]
    deck, names = leakage_deck("nand3_1", netlist, output, states, None, "hvt", include, KIT_GMIN)
    jobs.append(Job("leak_nand3_1_hvt_kit_gmin", deck, names, "leak", "nand3_1", "hvt", None, KIT_GMIN))
    return jobs


class Study:
    def __init__(self, out):
        self.out = out
        self.leak = {}
        self.delay = {}
        self.device = {}
        self.kit_gmin = {}
        self.rows = []

    def take(self, job, text):
        source = self.out / f"{job.name}.log"
        if job.kind == "leak":
            self.take_leak(job, text, source)
        elif job.kind == "delay":
            for arc, temp in job.names:
                value = arc_delay(text, arc, job.form, temp, source)
                self.delay[arc.cell, arc.name, job.form, temp] = value
                self.rows.append(("delay", arc.cell, job.form, "ss", temp, arc.label(), value * 1e12, "ps"))
            self.report_delay(job)
        else:
            values = parse_measures(text, job.names, source)
            corner = job.name.split("_")[1]
            for name, value in values.items():
                self.device[name] = value
                kind, form = name.split("_")
                condition = "Vgs=0 Vds=-1.8" if kind == "ioff" else "Vgs=Vds=-1.8"
                self.rows.append((kind, "pfet w=1 l=0.15", form, corner, 125, condition, value, "A"))
                print(f"pfet {form:8s} {corner} 125 C {kind} {value:.4g} A per um", flush=True)

    def take_leak(self, job, text, source):
        output, states = LEAKAGE[job.cell]
        group = [state for state in states if state.stored == job.stored]
        values = parse_measures(text, job.names, source)
        if job.gmin != GMIN:
            self.take_kit_gmin(job, values, group, output)
            return
        for temp in STUDY_TEMPS:
            for index, state in enumerate(group):
                tag = f"s{index}_{temp_tag(temp)}"
                what = f"{job.cell} {job.form} {temp} C, state {state.label()}"
                check_rail(values[f"out_{tag}"], VDD * state.output, f"{what}: {output}")
                current = values[f"leak_{tag}"]
                if current <= 0:
                    raise BenchError(f"{source}: {what} draws {current:g} A from VPWR, not a leakage")
                self.leak[job.cell, job.form, temp, state] = current
                self.rows.append(("leakage", job.cell, job.form, "tt", temp, state.label(), current * VDD * 1e9,
                                  "nW"))
        if all((job.cell, job.form, STUDY_TEMPS[0], state) in self.leak for state in states):
            for temp in STUDY_TEMPS:
                power = self.leakage_power(job.cell, job.form, temp)
                self.rows.append(("leakage", job.cell, job.form, "tt", temp, "mean", power * 1e9, "nW"))
                print(f"{job.cell:9s} {job.form:8s} tt {temp:4d} C  leakage {power * 1e9:9.4f} nW"
                      f" (mean of {len(states)} states)", flush=True)

    def take_kit_gmin(self, job, values, states, output):
        for temp in STUDY_TEMPS:
            currents = []
            for index, state in enumerate(states):
                tag = f"s{index}_{temp_tag(temp)}"
                check_rail(values[f"out_{tag}"], VDD * state.output,
                           f"{job.cell} {job.form} {temp} C gmin {job.gmin:g}, state {state.label()}: {output}")
                currents.append(values[f"leak_{tag}"])
            power = VDD * mean(currents)
            self.kit_gmin[temp] = power
            self.rows.append(("leakage", job.cell, job.form, "tt", temp, f"mean at gmin {job.gmin:g}",
                              power * 1e9, "nW"))
            print(f"{job.cell:9s} {job.form:8s} tt {temp:4d} C  leakage {power * 1e9:9.4f} nW"
                  f" at gmin {job.gmin:g}", flush=True)

    def leakage_power(self, cell, form, temp):
        _, states = LEAKAGE[cell]
        return VDD * mean(self.leak[cell, form, temp, state] for state in states)

    def report_delay(self, job):
        arcs = [arc for arc in ARCS if arc.cell == job.cell]
        for temp in sorted({temp for arc in arcs for temp in arc.temps}):
            parts = [f"{arc.name} {self.delay[arc.cell, arc.name, job.form, temp] * 1e12:7.1f} ps"
                     for arc in arcs if temp in arc.temps]
            print(f"{job.cell:9s} {job.form:8s} ss {temp:4d} C  " + ", ".join(parts), flush=True)

    def checks(self, netlists):
        netlist, _ = netlists["nand3_1", "hvt"]
        state = next(state for state in LEAKAGE["nand3_1"][1] if state.inputs == HAND_CHECK_STATE)
        width, count = off_pfet_width(netlist, state.inputs)
        cell_current = self.leak["nand3_1", "hvt", 125, state]
        current_per_um = self.device["ioff_hvt"]
        hand_ratio = hand_check(cell_current, current_per_um, width)
        current_ratio = self.device["isat_standard"] / self.device["isat_hvt"]
        delay_ratio = self.delay["nand3_1", "rise", "hvt", 125] / self.delay["nand3_1", "rise", "standard", 125]
        deviation = delay_cross_check(delay_ratio, current_ratio)
        self.rows += [
            ("hand_check", "nand3_1", "hvt", "tt", 125, "A=1 B=1 C=1 cell current", cell_current * 1e12, "pA"),
            ("hand_check", "nand3_1", "hvt", "tt", 125, f"ioff per um x {count} off pfets, {width:g} um",
             current_per_um * width * 1e12, "pA"),
            ("hand_check", "nand3_1", "hvt", "tt", 125, "cell over estimate", hand_ratio, ""),
            ("cross_check", "nand3_1", "", "ss", 125, "rise delay hvt/standard", delay_ratio, ""),
            ("cross_check", "pfet w=1 l=0.15", "", "ss", 125, "isat standard/hvt", current_ratio, ""),
        ]
        return {"cell_current": cell_current, "current_per_um": current_per_um, "width": width, "count": count,
                "hand_ratio": hand_ratio, "current_ratio": current_ratio, "delay_ratio": delay_ratio,
                "deviation": deviation}

    def summary(self, checks):
        lines = ["Study (leakage at tt in nW, delays at ss into 5 fF in ps)", ""]
        header = f"{'cell':9s} {'form':8s}" + "".join(f" {f'leak {t}':>10s}" for t in STUDY_TEMPS)
        header += "".join(f" {f'rise {t}':>9s}" for t in STUDY_TEMPS)
        header += "".join(f" {f'fall {t}':>9s}" for t in STUDY_TEMPS)
        lines.append(header)
        for cell in LEAKAGE:
            for form in FORMS:
                row = f"{cell:9s} {form:8s}"
                row += "".join(f" {self.leakage_power(cell, form, t) * 1e9:10.4f}" for t in STUDY_TEMPS)
                for arc_name in ("rise", "fall"):
                    row += "".join(f" {self.delay[cell, arc_name, form, t] * 1e12:9.1f}" for t in STUDY_TEMPS)
                lines.append(row)
            row = f"{cell:9s} {'hvt/std':8s}"
            row += "".join(f" {self.leakage_power(cell, 'hvt', t) / self.leakage_power(cell, 'standard', t):10.3f}"
                           for t in STUDY_TEMPS)
            for arc_name in ("rise", "fall"):
                row += "".join(f" {self.delay_ratio(cell, arc_name, t):9.3f}" for t in STUDY_TEMPS)
            lines.append(row)

        lines += ["", f"Sizing at ss_125C_1v80 into 5 fF (* marks a ratio above {WIDEN_MARK})", ""]
        lines.append(f"{'cell':9s} {'arc':44s} {'hvt ps':>8s} {'std ps':>8s} {'ratio':>7s}")
        for cell in SIZING_CELLS:
            for arc in [arc for arc in ARCS if arc.cell == cell and arc.sizing]:
                ratio = self.delay_ratio(cell, arc.name, SIZING_TEMP)
                mark = " *" if widen_mark(ratio) else ""
                lines.append(f"{cell:9s} {arc.label():44s}"
                             f" {self.delay[cell, arc.name, 'hvt', SIZING_TEMP] * 1e12:8.1f}"
                             f" {self.delay[cell, arc.name, 'standard', SIZING_TEMP] * 1e12:8.1f}"
                             f" {ratio:7.3f}{mark}")

        lines += ["", "Hand check (nand3_1 A=B=C=1, tt, 125 C, hvt)",
                  f"  cell current from VPWR  {checks['cell_current'] * 1e12:.3f} pA",
                  f"  pfet ioff per um        {checks['current_per_um'] * 1e12:.3f} pA/um",
                  f"  off pfet width          {checks['width']:g} um ({checks['count']} pfets)",
                  f"  estimate                {checks['current_per_um'] * checks['width'] * 1e12:.3f} pA",
                  f"  cell over estimate      {checks['hand_ratio']:.3f}",
                  "", "Delay cross-check (ss, 125 C)",
                  f"  isat standard/hvt       {checks['current_ratio']:.3f}",
                  f"  nand3_1 rise hvt/std    {checks['delay_ratio']:.3f}",
                  f"  deviation               {checks['deviation']:+.1%}",
                  "", f"gmin (nand3_1 hvt, tt, mean over its states, nW)",
                  f"  {'temp':>6s} {f'gmin {GMIN:g}':>12s} {f'gmin {KIT_GMIN:g}':>12s}"]
        for temp in STUDY_TEMPS:
            lines.append(f"  {temp:4d} C {self.leakage_power('nand3_1', 'hvt', temp) * 1e9:12.4f}"
                         f" {self.kit_gmin[temp] * 1e9:12.4f}")
        return "\n".join(lines) + "\n"

    def delay_ratio(self, cell, arc_name, temp):
        return self.delay[cell, arc_name, "hvt", temp] / self.delay[cell, arc_name, "standard", temp]

    def write_results(self, path):
        with path.open("w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(("quantity", "cell", "form", "process", "temp_c", "condition", "value", "unit"))
            for row in self.rows:
                writer.writerow(row[:6] + (f"{row[6]:.6g}",) + row[7:])


def run(out, extracted):
    started = time.monotonic()
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")
    models_path()
    out.mkdir(parents=True, exist_ok=True)
    for name in ("results.csv", "summary.txt"):
        (out / name).unlink(missing_ok=True)
    (out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    # Copy both forms of every netlist
    print(f"preparing netlists in {out}", flush=True)
    netlists = prepare_netlists(SIZING_CELLS, extracted, out)
    jobs = build_jobs(netlists)
    study = Study(out)

    # Run the decks, three ngspice processes at a time
    print(f"running {len(jobs)} ngspice decks, {WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pending = {pool.submit(run_job, job, out): job for job in jobs}
        try:
            while pending:
                done, _ = wait(pending, return_when=FIRST_COMPLETED)
                for future in done:
                    job = pending.pop(future)
                    study.take(job, future.result())
        except BaseException:
            for future in pending:
                future.cancel()
            raise

    # Check the figures and write them out
    try:
        checks = study.checks(netlists)
    finally:
        study.write_results(out / "results.csv")
    summary = study.summary(checks)
    (out / "summary.txt").write_text(summary)
    print()
    print(summary, end="")
    print(f"\nwrote {out / 'results.csv'} and {out / 'summary.txt'} in {time.monotonic() - started:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="leakage and delay of the extracted cells with both pfet forms")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "pfet_threshold")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted")
    args = parser.parse_args(argv)
    try:
        run(args.out.resolve(), args.extracted.resolve())
    except BenchError as error:
        print(f"pfet_threshold: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
