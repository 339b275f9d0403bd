# Liberty characterisation with ngspice

import argparse
import itertools
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kuslice.limits.toml"
PORT_TABLE = ROOT / "data" / "cells.toml"
KIT = "sky130"
MODELS = Path("sky130A/libs.tech/combined/sky130.lib.spice")
CELLS = ["kuslice__latbit_1", "kuslice__wgate_1", "kuslice__nand3_1", "kuslice__a22oi_1", "kuslice__ebufn_2"]
# Runs of a storage cell at one corner, against one side state of a combinational arc
STORAGE_WEIGHT = 400

# Index and thresholds
SLEWS = (0.01e-9, 0.02305e-9, 0.05313e-9, 0.1225e-9, 0.2823e-9, 0.6507e-9, 1.5e-9)
LOAD_POINTS = 7
LOAD_RATIO = 2.5
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
RAIL_SHARE = 0.05

# Simulation settings
GMIN = 1e-15
KIT_GMIN = 1e-12
LEAD = 0.1e-9
SETTLE = 0.6e-9
SETTLE_PER_FARAD = 60e-9 / 1e-12
# Each step is at most a 400th of the run, and trtol=1 makes gear shorten its steps on every edge. At tt this
# ran four times faster than a fixed 1 ps step, with delays within 0.5% and slews within 1.1% of it.
STEPS_PER_RUN = 400
TRAN_OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=1"
TIMEOUT = 600
RETRIES = 2
# ngspice can stall on the last step before the stop time, so such a run is repeated with the stop moved
STOP_NUDGES = (0.0, 0.3e-12, 0.7e-12)

# Probes for the side state and max_capacitance
PROBE_LOADS = (2e-15, 50e-15)
CAPACITANCE_SLEW = SLEWS[2]
MAX_CAP_TOLERANCE = 0.002
MAX_CAP_ROUNDS = 6

# Three-state outputs
PULL_SIEMENS = 1e-3
DISABLE_SHARE = 0.1
DRIVEN_CURRENT = 1e-6
DRIVE_SIEMENS = 1.0
METER = "meter_"

ERROR_LINE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small"
                        r"|no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file"
                        r"|could not find a valid modelname|unknown subckt|singular matrix", re.I | re.M)
STALLED = re.compile(r"Timestep too small")
VALUE_LINE = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*(\S+)\s*$", re.I | re.M)


class CharacteriseError(Exception):
    """A cell or corner that could not be characterised, with what and where."""


# Corners, kit and cells


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path=LIMITS, names=None):
    path = Path(path)
    table = tomllib.loads(path.read_text())
    if table.get("kit") != KIT:
        raise CharacteriseError(f"{path}: kit {table.get('kit')!r} is not {KIT}, the only kit with models here")
    corners = {}
    for row in table.get("corner", []):
        corners[row["name"]] = Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
    if not corners:
        raise CharacteriseError(f"{path}: no corner")
    if not names:
        return list(corners.values())
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CharacteriseError(f"unknown corner {', '.join(unknown)} (the limits file has {', '.join(corners)})")
    return [corners[name] for name in names]


def models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    path = Path(root) / MODELS
    if not path.is_file():
        raise CharacteriseError(f"{path}: the sky130A combined models are missing")
    return path


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: dict
    three_state: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)
    netlist: Path = None

    def function(self, output):
        return compile_function(self.outputs[output], self.inputs)

    def disabled(self, output):
        text = self.three_state.get(output)
        return compile_function(text, self.inputs) if text else (lambda levels: False)


def compile_function(text, pins):
    """A Liberty function of the inputs as a Python callable on {pin: 0 or 1}."""
    words = re.findall(r"[A-Za-z_]\w*|[!&|*+^()']|\S", text)
    names = set(pins)
    for word in words:
        if re.fullmatch(r"[A-Za-z_]\w*", word) and word not in names:
            raise CharacteriseError(f"function {text!r} names {word}, which is no input")
        if not re.fullmatch(r"[A-Za-z_]\w*|[!&|*+^()]|[01]", word):
            raise CharacteriseError(f"function {text!r}: cannot read {word!r}")
    expression = text.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    expression = expression.replace("|", " or ").replace("+", " or ").replace("^", " != ")
    code = compile(expression.strip(), "<function>", "eval")

    def evaluate(levels):
        return int(bool(eval(code, {"__builtins__": {}}, {pin: bool(levels[pin]) for pin in pins})))

    return evaluate


def read_ports(path, name):
    """Ports of the one subcircuit of an extracted netlist, refusing a garbled file."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: extracted netlist missing (run: signoff extract signoff/kuslice.toml {name})")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    ports, ended, devices = None, False, 0
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise CharacteriseError(f"{path}: a second .subckt")
            if len(words) < 3 or words[1] != name:
                raise CharacteriseError(f"{path}: expected .subckt {name} with ports, found: {line}")
            ports = words[2:]
        elif keyword == ".ends":
            ended = ports is not None
        elif ports is None or ended:
            raise CharacteriseError(f"{path}: line outside the subcircuit: {line}")
        elif keyword[0] == "x":
            if len([word for word in words[1:] if "=" not in word]) != 5:
                raise CharacteriseError(f"{path}: device without four nets and a model: {line}")
            devices += 1
        elif keyword[0] == "c":
            if len(words) != 4 or not re.fullmatch(r"[-+\d.eE]+[a-zA-Z]*", words[3]):
                raise CharacteriseError(f"{path}: garbled capacitor: {line}")
        elif keyword[0] == "r":
            if len(words) != 4:
                raise CharacteriseError(f"{path}: garbled resistor: {line}")
        else:
            raise CharacteriseError(f"{path}: unexpected line: {line}")
    if ports is None:
        raise CharacteriseError(f"{path}: no .subckt {name}")
    if not ended:
        raise CharacteriseError(f"{path}: .subckt {name} has no .ends")
    if not devices:
        raise CharacteriseError(f"{path}: .subckt {name} has no devices")
    return ports


def load_cells(names, extracted, table_path=PORT_TABLE):
    table = tomllib.loads(Path(table_path).read_text())
    cells = []
    for name in names:
        if name not in table:
            raise CharacteriseError(f"{name} is not in {table_path}")
        row = table[name]
        cell = Cell(name, list(row["inputs"]), dict(row["outputs"]), dict(row.get("three_state", {})))
        cell.netlist = Path(extracted) / f"{name}.spice"
        cell.ports = read_ports(cell.netlist, name)
        missing = [pin for pin in [*cell.inputs, *cell.outputs] if pin not in cell.ports]
        if missing:
            raise CharacteriseError(f"{cell.netlist}: {name} has no port {', '.join(missing)}")
        cells.append(cell)
    return cells


# Arcs and side states


@dataclass(frozen=True)
class Arc:
    """An input edge that moves an output, from any of its side states."""

    pin: str
    output: str
    kind: str
    rising: bool
    output_rising: bool
    sides: tuple

    @property
    def key(self):
        return f"{self.pin}-{self.output}-{self.kind}-{'rise' if self.output_rising else 'fall'}"

    def label(self, side=None):
        text = (f"{self.pin} {'rise' if self.rising else 'fall'} -> {self.output} "
                f"{'rise' if self.output_rising else 'fall'}")
        if self.kind == "disable":
            text = f"{self.pin} {'rise' if self.rising else 'fall'} -> {self.output} z from {int(not self.output_rising)}"
        if side is not None:
            text += " (" + " ".join(f"{pin}={level}" for pin, level in side) + ")"
        return text


def find_arcs(cell):
    arcs = []
    for output in cell.outputs:
        function, disabled = cell.function(output), cell.disabled(output)
        for pin in cell.inputs:
            others = [other for other in cell.inputs if other != pin]
            found = {}
            for values in itertools.product((0, 1), repeat=len(others)):
                side = tuple(zip(others, values))
                low, high = dict(side, **{pin: 0}), dict(side, **{pin: 1})
                before_off, after_off = disabled(low), disabled(high)
                if not before_off and not after_off:
                    if function(low) != function(high):
                        found.setdefault(("combinational", True, function(high) == 1), []).append(side)
                        found.setdefault(("combinational", False, function(low) == 1), []).append(side)
                elif before_off != after_off:
                    enabled = low if before_off else high
                    level = function(enabled) == 1
                    found.setdefault(("enable", before_off, level), []).append(side)
                    found.setdefault(("disable", not before_off, level), []).append(side)
            for (kind, rising, output_rising), sides in found.items():
                if kind == "disable":
                    # Named by the edge the output leaves: rise is 0 to z, fall is 1 to z
                    output_rising = not output_rising
                arcs.append(Arc(pin, output, kind, rising, output_rising, tuple(sides)))
    return arcs


def timing_sense(arcs):
    """positive_unate, negative_unate or non_unate for the arcs of one pin, output and kind."""
    senses = {arc.rising == arc.output_rising for arc in arcs}
    if arcs and arcs[0].kind in ("enable", "disable"):
        senses = {arc.rising for arc in arcs}
    if senses == {True}:
        return "positive_unate"
    if senses == {False}:
        return "negative_unate"
    return "non_unate"


def slowest_side(delays):
    """The side state whose delays are the largest, each probe weighed by the slowest delay there."""
    if not delays:
        raise CharacteriseError("no side state to choose from")
    probes = len(next(iter(delays.values())))
    tops = [max(values[at] for values in delays.values()) for at in range(probes)]

    def weight(side):
        return sum(delays[side][at] / tops[at] for at in range(probes))

    return max(delays, key=weight)


# Waveforms


def crossings(times, volts, level, rising):
    """Times at which a sampled waveform crosses level in one direction, between samples by a straight line."""
    found = []
    for at in range(1, len(times)):
        before, after = volts[at - 1] - level, volts[at] - level
        if not rising:
            before, after = -before, -after
        if before < 0 <= after:
            share = before / (before - after)
            found.append(times[at - 1] + share * (times[at] - times[at - 1]))
    return found


def integral(times, values):
    total = 0.0
    for at in range(1, len(times)):
        total += (values[at - 1] + values[at]) / 2 * (times[at] - times[at - 1])
    return total


@dataclass
class Wave:
    times: list
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]


def read_wave(path, names):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: ngspice wrote no waveform")
    times, columns = [], {name: [] for name in names}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names) + 1:
            raise CharacteriseError(f"{path}:{number}: {len(words)} columns where {len(names) + 1} were written")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: garbled value in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise CharacteriseError(f"{path}:{number}: value that is not finite in {line.strip()!r}")
        times.append(values[0])
        for name, value in zip(names, values[1:]):
            columns[name].append(value)
    if len(times) < 3:
        raise CharacteriseError(f"{path}: ngspice wrote {len(times)} time points")
    return Wave(times, columns)


def check_errors(text, what):
    found = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if found:
        raise CharacteriseError(f"{what}: ngspice error: {found[0]}")


def read_values(text, names, what):
    check_errors(text, what)
    found = {}
    for match in VALUE_LINE.finditer(text):
        name = match.group(1).lower()
        if name in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"{what}: garbled value for {name}: {match.group(2)!r}") from None
            if not math.isfinite(value):
                raise CharacteriseError(f"{what}: garbled value for {name}: {match.group(2)!r}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{what}: measurement {missing[0]} missing from the ngspice output")
    return found


# ngspice session


def simulator():
    """The ngspice version, as its banner names it."""
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    found = re.search(r"ngspice-\S+", done.stdout)
    if not found:
        raise CharacteriseError(f"ngspice --version names no version: {done.stdout.strip()[:200]}")
    return found.group(0)


def node(port):
    return re.sub(r"\W", "_", port.lower())


class Session:
    """One ngspice process with the models and one cell loaded, driven through its pipe."""

    def __init__(self, cell, corner, folder, timeout=TIMEOUT):
        self.cell, self.corner, self.folder, self.timeout = cell, corner, Path(folder), timeout
        self.process, self.lines, self.count = None, queue.Queue(), 0
        self.what = f"{cell.name} {corner.name}"

    def deck(self):
        cell, corner = self.cell, self.corner
        lines = [f"* {cell.name} at {corner.name}", f'.lib "{models_path()}" {corner.process}',
                 f'.include "{cell.netlist.resolve()}"', f".temp {corner.temp:g}"]
        nets = []
        for port in cell.ports:
            if port in cell.three_state:
                nets.append(METER + node(port))
            else:
                nets.append(node(port))
        for port in cell.ports:
            if port in cell.inputs:
                lines.append(f"v{node(port)} {node(port)} 0 pwl(0 0 1 0)")
            elif port in cell.outputs:
                lines.append(f"c{node(port)} {node(port)} 0 1f")
                if port in cell.three_state:
                    net = node(port)
                    lines += [f"v{METER}{net} {METER}{net} {net} 0",
                              f"vpullg_{net} pullg_{net} 0 pwl(0 0 1 0)",
                              f"vpullt_{net} pullt_{net} 0 pwl(0 0 1 0)",
                              f"bpull_{net} {net} 0 i=v(pullg_{net})*(v({net})-v(pullt_{net}))"]
            elif port.upper().startswith(("VPWR", "VPB")):
                lines.append(f"v{node(port)} {node(port)} 0 {corner.vdd:g}")
            elif port.upper().startswith(("VGND", "VNB")):
                lines.append(f"v{node(port)} {node(port)} 0 0")
            else:
                raise CharacteriseError(f"{cell.netlist}: port {port} is no input, output or supply")
        lines.append(f"xdut {' '.join(nets)} {cell.name}")
        lines += [f".option {TRAN_OPTIONS}", ".end", ""]
        return "\n".join(lines)

    def supplies(self):
        return [port for port in self.cell.ports if port.upper().startswith(("VPWR", "VPB"))]

    def start(self):
        if shutil.which("ngspice") is None:
            raise CharacteriseError("ngspice is not on PATH")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
                                                "set wr_singlescale\nset numdgt=10\n")
        deck = self.folder / "cell.sp"
        deck.write_text(self.deck())
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        self.log = (self.folder / "session.log").open("w")
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", deck.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1, env=environment)
        threading.Thread(target=self._read, daemon=True).start()
        check_errors(self.send([], "loading the models and the netlist"), f"{self.what}: loading")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def send(self, commands, what):
        self.count += 1
        marker = f"@@done{self.count}"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise CharacteriseError(f"{self.what}: ngspice stopped before {what}") from None
        text = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(0.1, deadline - time.monotonic()))
            except queue.Empty:
                raise CharacteriseError(f"{self.what}: ngspice took longer than {self.timeout} s on {what}") from None
            if line is None:
                raise CharacteriseError(f"{self.what}: ngspice stopped during {what}: {''.join(text[-3:]).strip()}")
            self.log.write(line)
            if line.strip() == marker:
                return "".join(text)
            text.append(line)

    def close(self):
        if self.process and self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        if self.process:
            self.log.close()


# Stimuli


def ramp_time(slew):
    """A straight ramp whose 20% to 80% time is the slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def pwl(points):
    return " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points)


@dataclass(frozen=True)
class Stimulus:
    """One transient: every input at a level, and one of them (or a three-state output) ramped."""

    levels: tuple
    pin: str
    rising: bool
    slew: float
    load: float
    pull: tuple = None  # (output, volts, siemens, released at or None): a conductance to a fixed level
    stop: float = None

    @property
    def ramp(self):
        return ramp_time(self.slew)

    @property
    def middle(self):
        return LEAD + self.ramp / 2


def settle_time(load, drive=None):
    """Time after the input ramp that the output is given to finish its edge."""
    if drive:
        return SETTLE + 6 * drive * load
    return SETTLE + SETTLE_PER_FARAD * load


def whole_picoseconds(time):
    return math.ceil(time / 1e-12 - 1e-6) * 1e-12


# Characterisation of one cell at one corner


@dataclass
class Point:
    delay: float
    slew: float
    energy: float
    input_charge: float


class Unsettled(Exception):
    pass


class Characteriser:
    def __init__(self, cell, corner, folder, steps_per_run=STEPS_PER_RUN, fixed_step=None, timeout=TIMEOUT,
                 like=None):
        self.cell, self.corner, self.folder, self.like = cell, corner, Path(folder), like
        self.steps_per_run, self.fixed_step = steps_per_run, fixed_step
        self.session = Session(cell, corner, self.folder, timeout)
        self.vdd = corner.vdd
        self.arcs = find_arcs(cell)
        self.drive = {}
        self.runs = 0
        self.what = f"{cell.name} {corner.name}"

    # Transients

    def commands(self, stimulus, file):
        cell, vdd = self.cell, self.vdd
        commands = []
        start, end = LEAD, LEAD + stimulus.ramp
        levels = dict(stimulus.levels)
        for pin in cell.inputs:
            if pin == stimulus.pin:
                low, high = (0, vdd) if stimulus.rising else (vdd, 0)
                points = [(0, low), (start, low), (end, high), (1, high)]
            else:
                points = [(0, vdd * levels[pin]), (1, vdd * levels[pin])]
            commands.append(f"alter @v{node(pin)}[pwl] = [ {pwl(points)} ]")
        for output in cell.outputs:
            commands.append(f"alter c{node(output)} = {stimulus.load:.6g}")
            if output in cell.three_state:
                net = node(output)
                conductance, target = [(0, 0), (1, 0)], [(0, 0), (1, 0)]
                if stimulus.pull and stimulus.pull[0] == output:
                    _, volts, siemens, until = stimulus.pull
                    if until:
                        conductance = [(0, siemens), (until, siemens), (until + LEAD / 4, 0), (1, 0)]
                    else:
                        conductance = [(0, siemens), (1, siemens)]
                    target = [(0, volts), (1, volts)]
                if stimulus.pin == output:
                    low, high = (0, vdd) if stimulus.rising else (vdd, 0)
                    conductance = [(0, DRIVE_SIEMENS), (1, DRIVE_SIEMENS)]
                    target = [(0, low), (start, low), (end, high), (1, high)]
                commands.append(f"alter @vpullg_{net}[pwl] = [ {pwl(conductance)} ]")
                commands.append(f"alter @vpullt_{net}[pwl] = [ {pwl(target)} ]")
        commands.append(self.tran(stimulus))
        commands.append(f"wrdata {file.name} {' '.join(self.probes())}")
        commands.append("destroy all")
        return commands

    def tran(self, stimulus):
        if self.fixed_step:
            return f"tran {self.fixed_step:.6g} {stimulus.stop:.6g} 0 {self.fixed_step:.6g}"
        return f"tran {stimulus.stop / self.steps_per_run:.6g} {stimulus.stop:.6g}"

    def recorded(self):
        """The ngspice vector and its column name for each recorded waveform, in wrdata order."""
        cell = self.cell
        pairs = [(f"v({node(output)})", f"v:{output}") for output in cell.outputs]
        pairs += [(f"i(v{node(port)})", f"i:{port}") for port in self.session.supplies()]
        pairs += [(f"i(v{node(pin)})", f"i:{pin}") for pin in cell.inputs]
        pairs += [(f"i(v{METER}{node(output)})", f"i:{METER}{output}")
                  for output in cell.outputs if output in cell.three_state]
        return pairs

    def probes(self):
        return [probe for probe, _ in self.recorded()]

    def columns(self):
        return [name for _, name in self.recorded()]

    def transient(self, stimulus, what):
        for nudge in STOP_NUDGES:
            file = self.folder / f"run{self.runs}.txt"
            file.unlink(missing_ok=True)
            self.runs += 1
            moved = replace(stimulus, stop=stimulus.stop + nudge)
            text = self.session.send(self.commands(moved, file), what)
            if STALLED.search(text) and nudge != STOP_NUDGES[-1]:
                continue
            check_errors(text, f"{self.what}: {what}")
            wave = read_wave(file, self.columns())
            file.unlink()
            return wave

    def edge(self, arc, side, slew, load):
        """Delay, slew, energy and input charge of one arc at one point."""
        output = arc.output
        levels = tuple(sorted(dict(side, **{arc.pin: int(not arc.rising)}).items()))
        pull = None
        if arc.kind == "enable":
            # Hold the output at the other rail until just before the edge
            pull = (output, self.vdd * (not arc.output_rising), PULL_SIEMENS, LEAD / 2)
        stimulus = Stimulus(levels, arc.pin, arc.rising, slew, load, pull)
        what = f"{arc.label(side)} at slew {slew * 1e9:.4g} ns, load {load * 1e15:.4g} fF"
        stop = whole_picoseconds(LEAD + stimulus.ramp + settle_time(load, self.drive.get(output)))
        for attempt in range(RETRIES + 1):
            wave = self.transient(Stimulus(levels, arc.pin, arc.rising, slew, load, pull, stop), what)
            try:
                return self.measure(arc, stimulus, wave, what)
            except Unsettled:
                if attempt == RETRIES:
                    raise CharacteriseError(f"{self.what}: {what}: {output} has not settled"
                                            f" {stop * 1e9:.3g} ns after the start") from None
                stop *= 2

    def measure(self, arc, stimulus, wave, what):
        vdd, output = self.vdd, arc.output
        volts = wave[f"v:{output}"]
        times = wave.times
        start_rail = 0.0 if arc.output_rising else vdd
        end_rail = vdd - start_rail
        if abs(volts[0] - start_rail) > RAIL_SHARE * vdd:
            raise CharacteriseError(f"{self.what}: {what}: {output} starts at {volts[0]:.3f} V, not at its rail")
        middle = crossings(times, volts, DELAY_SHARE * vdd, arc.output_rising)
        if not middle:
            raise CharacteriseError(f"{self.what}: {what}: {output} never crosses {DELAY_SHARE:.0%} of the supply")
        if abs(volts[-1] - end_rail) > RAIL_SHARE * vdd:
            raise Unsettled()
        low_level, high_level = (SLEW_LOW, SLEW_HIGH) if arc.output_rising else (SLEW_HIGH, SLEW_LOW)
        first = crossings(times, volts, low_level * vdd, arc.output_rising)
        second = crossings(times, volts, high_level * vdd, arc.output_rising)
        if not first or not second:
            raise CharacteriseError(f"{self.what}: {what}: {output} never crosses {SLEW_LOW:.0%} and"
                                    f" {SLEW_HIGH:.0%} of the supply")
        delay = middle[-1] - stimulus.middle
        slew = second[-1] - first[-1]

        # Supply energy less leakage and the charge left on the load
        energy = 0.0
        for port in self.session.supplies():
            current = [-value for value in wave[f"i:{port}"]]
            standing = current[0]
            energy += vdd * integral(times, [value - standing for value in current])
        if arc.output_rising:
            energy -= stimulus.load * vdd * (volts[-1] - volts[0])
        current = [-value for value in wave[f"i:{arc.pin}"]]
        charge = integral(times, [value - current[-1] for value in current])
        return Point(delay, slew, energy, charge)

    # Steps of the characterisation

    def probe(self, report):
        """Choose each arc's slowest side state and learn each output's drive, at two loads."""
        self.side = {}
        slopes = {}
        for arc in self.arcs:
            if arc.kind == "disable":
                self.side[arc.key] = arc.sides[0]
                continue
            delays, slews = {}, {}
            for side in arc.sides:
                points = [self.edge(arc, side, SLEWS[0], PROBE_LOADS[0]),
                          self.edge(arc, side, SLEWS[-1], PROBE_LOADS[0]),
                          self.edge(arc, side, SLEWS[-1], PROBE_LOADS[1])]
                delays[side] = [point.delay for point in points]
                slews[side] = points
            chosen = slowest_side(delays)
            self.side[arc.key] = chosen
            light, heavy = slews[chosen][1], slews[chosen][2]
            slope = (heavy.slew - light.slew) / (PROBE_LOADS[1] - PROBE_LOADS[0])
            slopes.setdefault(arc.output, []).append(slope)
            if len(arc.sides) > 1:
                report(f"{arc.label()}: slowest side state {' '.join(f'{p}={v}' for p, v in chosen)}")
        for output, values in slopes.items():
            self.drive[output] = max(values)

    def find_max_capacitance(self, output):
        """The load at which the slowest output slew reaches the top of the slew index."""
        arcs = [arc for arc in self.arcs if arc.output == output and arc.kind != "disable"]
        target = SLEWS[-1]

        def slowest(load):
            return max(self.edge(arc, self.side[arc.key], SLEWS[-1], load).slew for arc in arcs)

        load = PROBE_LOADS[1] + (target - slowest(PROBE_LOADS[1])) / self.drive[output]
        tried = []
        for _ in range(MAX_CAP_ROUNDS):
            slew = slowest(load)
            tried.append((load, slew))
            if abs(slew / target - 1) < MAX_CAP_TOLERANCE:
                return load, slew
            if len(tried) > 1:
                (load0, slew0), (load1, slew1) = tried[-2:]
                slope = (slew1 - slew0) / (load1 - load0)
            else:
                slope = self.drive[output]
            load += (target - slew) / slope
            if load <= 0:
                raise CharacteriseError(f"{self.what}: cannot find the max_capacitance of {output}")
        raise CharacteriseError(f"{self.what}: the max_capacitance of {output} did not settle in"
                                f" {MAX_CAP_ROUNDS} rounds ({tried[-1][1] * 1e9:.4g} ns at"
                                f" {tried[-1][0] * 1e15:.4g} fF)")

    def follow(self, result):
        """Take the side states and load index of an earlier run, so that a benchmark meets the same points."""
        like = self.like
        if like.get("cell") != self.cell.name or like.get("corner") != self.corner.name:
            raise CharacteriseError(f"{self.what}: the run to follow holds {like.get('cell')} at {like.get('corner')}")
        self.side = {}
        for arc in self.arcs:
            entry = next((entry for entry in like["arcs"] if (entry["pin"], entry["output"], entry["kind"],
                          entry["output_rising"]) == (arc.pin, arc.output, arc.kind, arc.output_rising)), None)
            if entry is None:
                raise CharacteriseError(f"{self.what}: the run to follow has no arc {arc.label()}")
            self.side[arc.key] = tuple(tuple(item) for item in entry["side"])
        for output, figures in like["outputs"].items():
            self.drive[output] = figures["drive"]
            result["outputs"][output] = dict(figures)

    def run(self, report=print):
        started = time.monotonic()
        self.session.start()
        try:
            return self._run(report, started)
        finally:
            self.session.close()

    def _run(self, report, started):
        result = {"cell": self.cell.name, "corner": self.corner.name, "vdd": self.vdd, "temp": self.corner.temp,
                  "simulator": simulator(), "slews": list(SLEWS), "outputs": {}, "arcs": [], "pins": {},
                  "leakage": []}
        if self.like:
            self.follow(result)
        else:
            self.probe(report)
            for output in self.cell.outputs:
                load, slew = self.find_max_capacitance(output)
                top = round_significant(load, 4)
                loads = [round_significant(top * LOAD_RATIO ** (at - LOAD_POINTS + 1), 4) for at in range(LOAD_POINTS)]
                result["outputs"][output] = {"max_capacitance": top, "loads": loads, "slew_at_max": slew,
                                             "drive": self.drive[output]}
        charges = {}
        for arc in self.arcs:
            side = self.side[arc.key]
            entry = {"pin": arc.pin, "output": arc.output, "kind": arc.kind, "rising": arc.rising,
                     "output_rising": arc.output_rising, "side": [list(item) for item in side],
                     "sense": timing_sense([other for other in self.arcs if (other.pin, other.output, other.kind)
                                            == (arc.pin, arc.output, arc.kind)])}
            loads = result["outputs"][arc.output]["loads"]
            if arc.kind == "disable":
                points = [self.disable(arc, side, slew, loads[0]) for slew in SLEWS]
                entry["delay"] = [delay for delay, _ in points]
                charges.setdefault((arc.pin, arc.rising), []).append(abs(points[SLEWS.index(CAPACITANCE_SLEW)][1]))
            else:
                table = [[self.edge(arc, side, slew, load) for load in loads] for slew in SLEWS]
                entry["delay"] = [[point.delay for point in row] for row in table]
                entry["slew"] = [[point.slew for point in row] for row in table]
                entry["energy"] = [[point.energy for point in row] for row in table]
                at = SLEWS.index(CAPACITANCE_SLEW)
                charges.setdefault((arc.pin, arc.rising), []).append(abs(table[at][0].input_charge))
            result["arcs"].append(entry)
        for (pin, rising), values in charges.items():
            key = "rise_capacitance" if rising else "fall_capacitance"
            result["pins"].setdefault(pin, {})[key] = sum(values) / len(values) / self.vdd
        for output in self.cell.three_state:
            result["pins"][output] = self.off_capacitance(output)
        result["leakage"] = self.leakage()
        result["runs"] = self.runs
        result["seconds"] = round(time.monotonic() - started, 1)
        return result

    def disable(self, arc, side, slew, load):
        """Time from the input's middle until the current that the output drives into half the supply falls to
        a tenth of its value before the edge."""
        output = arc.output
        levels = tuple(sorted(dict(side, **{arc.pin: int(not arc.rising)}).items()))
        pull = (output, self.vdd / 2, DRIVE_SIEMENS, None)
        stop = whole_picoseconds(LEAD + ramp_time(slew) + SETTLE)
        stimulus = Stimulus(levels, arc.pin, arc.rising, slew, load, pull, stop)
        what = f"{arc.label(side)} at slew {slew * 1e9:.4g} ns"
        wave = self.transient(stimulus, what)
        current = wave[f"i:{METER}{output}"]
        held = current[0]
        if abs(held) < DRIVEN_CURRENT:
            raise CharacteriseError(f"{self.what}: {what}: {output} drives {abs(held):.3g} A into half the supply"
                                    f" before the edge, so it is not driven")
        share = [value / held for value in current]
        falls = crossings(wave.times, share, DISABLE_SHARE, False)
        if not falls or share[-1] > DISABLE_SHARE:
            raise CharacteriseError(f"{self.what}: {what}: the current of {output} never falls to"
                                    f" {DISABLE_SHARE:.0%}")
        current = [-value for value in wave[f"i:{arc.pin}"]]
        charge = integral(wave.times, [value - current[-1] for value in current])
        return falls[-1] - stimulus.middle, charge

    def off_capacitance(self, output):
        """Charge over swing at an output whose driver is off, for each edge, averaged over the inputs."""
        disabled = self.cell.disabled(output)
        states = [dict(zip(self.cell.inputs, values)) for values in itertools.product((0, 1),
                                                                                       repeat=len(self.cell.inputs))]
        states = [levels for levels in states if disabled(levels)]
        values = {True: [], False: []}
        stop = whole_picoseconds(LEAD + ramp_time(CAPACITANCE_SLEW) + SETTLE)
        for levels, rising in itertools.product(states, (True, False)):
            stimulus = Stimulus(tuple(sorted(levels.items())), output, rising, CAPACITANCE_SLEW, 1e-18, None, stop)
            what = f"{output} {'rise' if rising else 'fall'} with the driver off ({_state_text(levels)})"
            wave = self.transient(stimulus, what)
            current = wave[f"i:{METER}{output}"]
            charge = integral(wave.times, [value - current[-1] for value in current])
            values[rising].append(abs(charge) / self.vdd)
        return {"rise_capacitance": sum(values[True]) / len(values[True]),
                "fall_capacitance": sum(values[False]) / len(values[False])}

    def leakage(self, gmin=GMIN):
        """Power from every source in each input state, by a DC operating point."""
        cell, vdd = self.cell, self.vdd
        states = []
        commands = [f"option gmin={gmin:g}"]
        for output in cell.outputs:
            commands.append(f"alter c{node(output)} = 1e-15")
            if output in cell.three_state:
                net = node(output)
                commands += [f"alter @vpullg_{net}[pwl] = [ 0 0 1 0 ]", f"alter @vpullt_{net}[pwl] = [ 0 0 1 0 ]"]
        sources = [*self.session.supplies(), *cell.inputs]
        for index, values in enumerate(itertools.product((0, 1), repeat=len(cell.inputs))):
            levels = dict(zip(cell.inputs, values))
            for pin in cell.inputs:
                commands.append(f"alter @v{node(pin)}[pwl] = [ 0 {vdd * levels[pin]:g} 1 {vdd * levels[pin]:g} ]")
            commands.append("op")
            volts = {port: vdd for port in self.session.supplies()} | {pin: vdd * levels[pin] for pin in cell.inputs}
            terms = " + ".join(f"{volts[port]:g} * (-i(v{node(port)}))" for port in sources if volts[port])
            commands += [f"let leak{index} = {terms or '0'}", f"print leak{index}"]
            for output in cell.outputs:
                commands += [f"let out{index}_{node(output)} = v({node(output)})", f"print out{index}_{node(output)}"]
            states.append(levels)
        commands.append(f"option gmin={KIT_GMIN:g}")
        self.runs += len(states)
        what = f"leakage at gmin {gmin:g}"
        text = self.session.send(commands, what)
        names = [f"leak{index}" for index in range(len(states))]
        names += [f"out{index}_{node(output)}" for index in range(len(states)) for output in cell.outputs]
        values = read_values(text, names, f"{self.what}: {what}")
        found = []
        for index, levels in enumerate(states):
            for output in cell.outputs:
                level = values[f"out{index}_{node(output)}"]
                if cell.disabled(output)(levels):
                    continue
                expected = vdd * cell.function(output)(levels)
                if abs(level - expected) > RAIL_SHARE * vdd:
                    raise CharacteriseError(f"{self.what}: {what}, state {_state_text(levels)}: {output} is"
                                            f" {level:.3f} V, not at its rail")
            power = values[f"leak{index}"]
            if power <= 0:
                raise CharacteriseError(f"{self.what}: {what}, state {_state_text(levels)}: {power:.3g} W is no"
                                        f" leakage")
            found.append({"levels": levels, "power": power})
        return found


def _state_text(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


def round_significant(value, digits):
    if value == 0:
        return 0.0
    return float(f"{value:.{digits}g}")


# Pool and command line


def characterise(cells, corners, out, jobs, steps_per_run=STEPS_PER_RUN, fixed_step=None, like=None):
    out = Path(out)
    # Start the cells with the most arc states first, so that no long run is left to the end
    from .sequential import SequentialCharacteriser, storage
    stored = {cell.name for cell in cells if storage(cell.name)}
    weight = {cell.name: STORAGE_WEIGHT if cell.name in stored else sum(len(arc.sides) for arc in find_arcs(cell))
              for cell in cells}
    pairs = sorted(((cell, corner) for corner in corners for cell in cells), key=lambda pair: -weight[pair[0].name])
    print(f"characterising {len(cells)} cells at {len(corners)} corners, {jobs} ngspice processes at a time",
          flush=True)
    started = time.monotonic()
    lock = threading.Lock()

    def one(pair):
        cell, corner = pair
        folder = out / corner.name / cell.name
        earlier = None
        if like:
            path = Path(like) / corner.name / f"{cell.name}.json"
            if not path.is_file():
                raise CharacteriseError(f"{path}: no run to follow")
            earlier = json.loads(path.read_text())
        if cell.name in stored:
            characteriser = SequentialCharacteriser(cell, corner, folder, steps_per_run, fixed_step)
        else:
            characteriser = Characteriser(cell, corner, folder, steps_per_run, fixed_step, like=earlier)

        def report(text):
            with lock:
                print(f"  {cell.name} {corner.name}: {text}", flush=True)

        result = characteriser.run(report)
        path = out / corner.name / f"{cell.name}.json"
        path.write_text(json.dumps(result, indent=1) + "\n")
        with lock:
            print(f"{cell.name} {corner.name}: {result['runs']} runs in {result['seconds']:.1f} s", flush=True)
        return result

    results = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, pair) for pair in pairs]
        try:
            for future in as_completed(futures):
                results.append(future.result())
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    runs = sum(result["runs"] for result in results)
    print(f"characterised {len(pairs)} cells and corners: {runs} ngspice runs in {time.monotonic() - started:.0f} s",
          flush=True)
    return results


def differences(results, like):
    """The worst relative difference of each kind of figure between two runs at the same points."""
    worst = {}
    for result in results:
        path = Path(like) / result["corner"] / f"{result['cell']}.json"
        earlier = json.loads(path.read_text())
        for arc, other in zip(result["arcs"], earlier["arcs"]):
            label = f"{result['cell']} {result['corner']} {arc['pin']} to {arc['output']} {arc['kind']}" \
                    f" {'rise' if arc['output_rising'] else 'fall'}"
            for kind in ("delay", "slew", "energy"):
                if kind not in arc:
                    continue
                # An energy near zero is weighed against the largest of its table
                scale = max(abs(value) for row in other[kind] for value in row) if kind == "energy" else None
                for row, (ours, theirs) in enumerate(zip(arc[kind], other[kind])):
                    ours, theirs = (ours, theirs) if isinstance(ours, list) else ([ours], [theirs])
                    for column, (value, reference) in enumerate(zip(ours, theirs)):
                        share = abs(value - reference) / (scale or abs(reference) or 1.0)
                        if share > worst.get(kind, (0.0,))[0]:
                            worst[kind] = (share, f"{label} at slew {SLEWS[row] * 1e9:.4g} ns, load index {column}:"
                                                  f" {value * 1e12:.4g} here, {reference * 1e12:.4g} before")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuslice.characterise")
    parser.add_argument("cells", nargs="*", help=f"cells to characterise (default: {' '.join(CELLS)})")
    parser.add_argument("--corners", nargs="+", help="corners of the limits file (default: all)")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at a time (default: nproc)")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--fixed-step", type=float, help="a fixed time step in seconds, for a benchmark")
    parser.add_argument("--like", help="results folder whose side states and load index a benchmark reuses")
    args = parser.parse_args(argv)
    try:
        corners = load_corners(args.limits, args.corners)
        models_path()
        cells = load_cells(args.cells or CELLS, args.extracted)
        results = characterise(cells, corners, args.out, max(1, args.jobs), fixed_step=args.fixed_step,
                               like=args.like)
        if args.like:
            for kind, (share, where) in differences(results, args.like).items():
                print(f"largest {kind} difference from {args.like}: {share:.2%}, {where}")
    except CharacteriseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
