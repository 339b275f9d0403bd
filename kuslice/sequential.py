# Sequential characterisation of latbit_1 and wgate_1

import math
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .characterise import (CAPACITANCE_SLEW, GMIN, KIT_GMIN, LEAD, LOAD_POINTS, LOAD_RATIO, PORT_TABLE, PROBE_LOADS,
                           RETRIES, SLEWS, STEPS_PER_RUN, TIMEOUT, CharacteriseError, Characteriser, Session, Unsettled,
                           Wave, crossings, integral, node, pwl, ramp_time, read_values, round_significant,
                           settle_time, simulator, whole_picoseconds)

# Constraint grid and criteria
CONSTRAINT_SLEWS = (SLEWS[0], SLEWS[3], SLEWS[6])
PUSH_OUT = 0.1
RUNT_SHARE = 0.1
RIGHT_SHARE = 0.1
CHECK_AFTER = 5e-9
QUICK_SLEW = SLEWS[2]
GAP = 0.5e-9
MAX_STEP = 10e-12

# Clock-gate cycles around a CLK-low pulse: (enabled before, enabled after)
GATE_CYCLES = ((False, True), (True, False), (True, True))

# Bisection
RESOLUTION = 1e-12
BISECTION_STEPS = 14
OFFSET_RANGE = (-1.5e-9, 2.5e-9)
PULSE_TOP = 4e-9

# A closed latch has two operating points, so a conductance holds its inner node at the stored level
STORE_NODE = {"latch": "store_b", "clock_gate": "en_b"}
HOLD_SIEMENS = 1e-3


def storage(name, table_path=PORT_TABLE):
    """The roles of a sequential cell's pins: its kind, clock, data and output."""
    row = tomllib.loads(Path(table_path).read_text()).get(name, {})
    if "latch" in row:
        output = next(iter(row["outputs"]))
        return {"kind": "latch", "clock": row["latch"]["enable"], "data": row["latch"]["data_in"], "out": output}
    if "clock_gate" in row:
        gate = row["clock_gate"]
        return {"kind": "clock_gate", "clock": gate["clock"], "data": gate["enable"], "out": gate["out"]}
    return None


def bisect(passes, low, high, resolution=RESOLUTION, steps=BISECTION_STEPS, floor=False):
    """The least value that passes, between a failing low end and a passing high end.

    With floor set, a low end that passes is the answer (a pulse no shorter than its edges)."""
    if not passes(high):
        raise CharacteriseError(f"no bracket: the cell fails at the high end, {high * 1e12:.4g} ps")
    if passes(low):
        if floor:
            return low
        raise CharacteriseError(f"no bracket: the cell passes at the low end, {low * 1e12:.4g} ps")
    for _ in range(steps):
        if high - low <= resolution:
            return high
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    if high - low > resolution:
        raise CharacteriseError(f"the bracket did not close in {steps} steps: {low * 1e12:.4g} ps to"
                                f" {high * 1e12:.4g} ps")
    return high


def worst(values):
    """The largest of several results, the one to publish."""
    return max(values)


def runt_free(volts, vdd, share=RUNT_SHARE):
    """No rise of more than share of the supply above the lowest level so far, and no end above it.

    An output still falling from the cycle before is no runt, so a rise is taken from the lowest level reached."""
    lowest, rise = math.inf, 0.0
    for value in volts:
        lowest = min(lowest, value)
        rise = max(rise, value - lowest)
    return rise < share * vdd and volts[-1] < share * vdd


def gclk_pulse_edges(times, volts, vdd, start, fall, rise):
    """(ends high, (fall delay, rise delay)) of a clock pulse low between two enabled cycles.

    The fall is the first crossing of half the supply after start, and the rise the last one after that fall;
    a missing edge has an infinite delay."""
    right = abs(volts[-1] - vdd) < RIGHT_SHARE * vdd
    falls = [time for time in crossings(times, volts, vdd / 2, False) if time >= start]
    if not falls:
        return right, (math.inf, math.inf)
    rises = [time for time in crossings(times, volts, vdd / 2, True) if time > falls[0]]
    return right, (falls[0] - fall, rises[-1] - rise if rises else math.inf)


@dataclass(frozen=True)
class Sequence:
    """Inputs at start levels, then edges (pin, middle, rising, slew), one output load and a stop time."""

    start: tuple
    edges: tuple
    load: float
    stop: float


def sequence_points(start, edges, pin, vdd):
    level = dict(start)[pin]
    points = [(0.0, vdd * level)]
    for name, middle, rising, slew in sorted(edges, key=lambda edge: edge[1]):
        if name != pin:
            continue
        ramp = ramp_time(slew)
        begin = middle - ramp / 2
        if begin < points[-1][0] - 1e-15:
            raise CharacteriseError(f"edges of {pin} overlap at {middle * 1e9:.4g} ns")
        begin = max(begin, points[-1][0] + 1e-15)
        points += [(begin, vdd * (not rising)), (middle + ramp / 2, vdd * rising)]
    points.append((max(1.0, points[-1][0] + 1e-9), points[-1][1]))
    return points


def after(wave, start):
    """The part of a waveform from the sample before start on."""
    at = max(0, next((index for index, value in enumerate(wave.times) if value >= start), len(wave.times)) - 1)
    return Wave(wave.times[at:], {name: values[at:] for name, values in wave.columns.items()})


class SequentialCharacteriser(Characteriser):
    def __init__(self, cell, corner, folder, steps_per_run=STEPS_PER_RUN, fixed_step=None, timeout=TIMEOUT,
                 table_path=PORT_TABLE):
        # The base class reads the arcs from the outputs' functions, which a storage cell does not have
        self.cell, self.corner, self.folder, self.like = cell, corner, Path(folder), None
        self.steps_per_run, self.fixed_step = steps_per_run, fixed_step
        self.roles = storage(cell.name, table_path)
        if not self.roles:
            raise CharacteriseError(f"{cell.name} is no latch or clock gate in {table_path}")
        self.session = HoldingSession(cell, corner, self.folder, timeout, f"xdut.{STORE_NODE[self.roles['kind']]}")
        self.vdd, self.drive, self.runs, self.arcs = corner.vdd, {}, 0, []
        self.what = f"{cell.name} {corner.name}"
        self.clock, self.data, self.out = self.roles["clock"], self.roles["data"], self.roles["out"]
        self.latch = self.roles["kind"] == "latch"

    # Transients of a sequence

    def commands(self, stimulus, file):
        if not isinstance(stimulus, Sequence):
            return super().commands(stimulus, file)
        commands = []
        for pin in self.cell.inputs:
            commands.append(f"alter @v{node(pin)}[pwl] = [ {pwl(sequence_points(stimulus.start, stimulus.edges, pin, self.vdd))} ]")
        commands.append(f"alter c{node(self.out)} = {stimulus.load:.6g}")
        step = min(stimulus.stop / self.steps_per_run, MAX_STEP)
        commands.append(f"tran {step:.6g} {stimulus.stop:.6g} 0 {step:.6g}")
        commands.append(f"wrdata {file.name} {' '.join(self.probes())}")
        commands.append("destroy all")
        return commands

    def gap(self, load):
        return GAP + settle_time(load, self.drive.get(self.out))

    def preamble(self, load, output_rising, side=None):
        """Start levels and the edges that leave the output at its start rail with the clock ready for the edge."""
        old = int(not output_rising)
        gap, quick = self.gap(load), ramp_time(QUICK_SLEW)
        at = LEAD + quick
        if self.latch:
            # Store the old value, then present the new one with GATE low
            start = ((self.data, old), (self.clock, 1))
            edges = [(self.clock, at, False, QUICK_SLEW), (self.data, at + gap, bool(output_rising), QUICK_SLEW)]
            return start, edges, at + 2 * gap
        # Clock gate enabled: a high phase first, so that CLK can fall; GATE may fall while CLK is high
        start = ((self.clock, 0), (self.data, 1))
        edges = [(self.clock, at, True, QUICK_SLEW)]
        if side == 0:
            edges.append((self.data, at + gap, False, QUICK_SLEW))
        return start, edges, at + 2 * gap

    def arc_sequence(self, pin, output_rising, slew, load, side=None):
        """(sequence, middle of the measured edge, start of the window) for one table point."""
        ramp = ramp_time(slew)
        if self.latch and pin == self.data:
            middle = LEAD + ramp / 2
            start = ((self.clock, 1), (self.data, int(not output_rising)))
            edges = [(pin, middle, bool(output_rising), slew)]
            window = 0.0
        elif self.latch:
            start, edges, ready = self.preamble(load, output_rising)
            middle = ready + ramp / 2
            edges.append((pin, middle, True, slew))
            window = ready - LEAD / 2
        elif output_rising:
            middle = LEAD + ramp / 2
            start = ((self.clock, 0), (self.data, 1))
            edges = [(pin, middle, True, slew)]
            window = 0.0
        else:
            start, edges, ready = self.preamble(load, output_rising, side)
            middle = ready + ramp / 2
            edges.append((pin, middle, False, slew))
            window = ready - LEAD / 2
        stop = whole_picoseconds(middle + ramp / 2 + settle_time(load, self.drive.get(self.out)))
        return Sequence(start, tuple(edges), load, stop), middle, window

    def table_point(self, pin, output_rising, slew, load, side=None):
        sequence, middle, window = self.arc_sequence(pin, output_rising, slew, load, side)
        what = (f"{pin} -> {self.out} {'rise' if output_rising else 'fall'}"
                + (f" ({self.data}={side})" if side is not None else "")
                + f" at slew {slew * 1e9:.4g} ns, load {load * 1e15:.4g} fF")
        stop = sequence.stop
        for attempt in range(RETRIES + 1):
            wave = after(self.transient(Sequence(sequence.start, sequence.edges, load, stop), what), window)
            arc = _Edge(pin, self.out, bool(output_rising))
            try:
                return self.measure(arc, _Timing(middle, load), wave, what)
            except Unsettled:
                if attempt == RETRIES:
                    raise CharacteriseError(f"{self.what}: {what}: {self.out} has not settled"
                                            f" {stop * 1e9:.3g} ns after the start") from None
                stop *= 2

    # Tables

    def table_arcs(self):
        """(pin, output rising, timing type, sense, side states) of each delay table."""
        if self.latch:
            return [(self.data, True, "combinational", "positive_unate", [None]),
                    (self.data, False, "combinational", "positive_unate", [None]),
                    (self.clock, True, "rising_edge", "non_unate", [None]),
                    (self.clock, False, "rising_edge", "non_unate", [None])]
        return [(self.clock, True, "combinational", "positive_unate", [None]),
                (self.clock, False, "combinational", "positive_unate", [1, 0])]

    def learn_loads(self, result, report):
        """The drive of the output and its load index, ending where the slowest slew reaches the top slew."""
        arcs = self.table_arcs()
        self.drive = {}
        light, heavy = PROBE_LOADS

        def slowest(load):
            return max(self.table_point(pin, rising, SLEWS[-1], load, side).slew
                       for pin, rising, _, _, sides in arcs for side in sides)

        first, second = slowest(light), slowest(heavy)
        self.drive[self.out] = (second - first) / (heavy - light)
        target = SLEWS[-1]
        load, tried = heavy + (target - second) / self.drive[self.out], [(heavy, second)]
        for _ in range(6):
            slew = slowest(load)
            tried.append((load, slew))
            if abs(slew / target - 1) < 0.002:
                break
            (load0, slew0), (load1, slew1) = tried[-2:]
            load += (target - slew) / ((slew1 - slew0) / (load1 - load0))
        else:
            raise CharacteriseError(f"{self.what}: the max_capacitance of {self.out} did not settle")
        top = round_significant(load, 4)
        loads = [round_significant(top * LOAD_RATIO ** (at - LOAD_POINTS + 1), 4) for at in range(LOAD_POINTS)]
        result["outputs"][self.out] = {"max_capacitance": top, "loads": loads, "slew_at_max": slew,
                                       "drive": self.drive[self.out]}
        report(f"{self.out} max_capacitance {top * 1e15:.4g} fF")

    def tables(self, result):
        loads = result["outputs"][self.out]["loads"]
        charges = {}
        for pin, rising, kind, sense, sides in self.table_arcs():
            table = []
            for slew in SLEWS:
                row = []
                for load in loads:
                    points = [self.table_point(pin, rising, slew, load, side) for side in sides]
                    row.append(max(points, key=lambda point: point.delay))
                table.append(row)
            result["arcs"].append({"pin": pin, "output": self.out, "kind": kind, "rising": kind != "combinational"
                                   or rising, "output_rising": rising, "sense": sense,
                                   "delay": [[point.delay for point in row] for row in table],
                                   "slew": [[point.slew for point in row] for row in table],
                                   "energy": [[point.energy for point in row] for row in table]})
            edge_rising = rising if pin == self.data or not self.latch and pin == self.clock else True
            at = SLEWS.index(CAPACITANCE_SLEW)
            charges.setdefault((pin, edge_rising), []).append(abs(table[at][0].input_charge))
        for pin in self.cell.inputs:
            for rising in (True, False):
                if (pin, rising) not in charges:
                    charges[(pin, rising)] = [self.quiet_charge(pin, rising, loads[0])]
        for (pin, rising), values in charges.items():
            key = "rise_capacitance" if rising else "fall_capacitance"
            result["pins"].setdefault(pin, {})[key] = sum(values) / len(values) / self.vdd

    def quiet_charge(self, pin, rising, load):
        """Input charge of an edge that moves no output."""
        ramp = ramp_time(CAPACITANCE_SLEW)
        middle = LEAD + ramp / 2
        if self.latch:
            start = {self.clock: 1, self.data: 0}
        else:
            start = {self.clock: 0, self.data: 0}
        start[pin] = int(not rising)
        sequence = Sequence(tuple(start.items()), ((pin, middle, rising, CAPACITANCE_SLEW),), load,
                            whole_picoseconds(middle + ramp / 2 + settle_time(load, self.drive.get(self.out))))
        wave = self.transient(sequence, f"{pin} {'rise' if rising else 'fall'} alone")
        current = [-value for value in wave[f"i:{pin}"]]
        return abs(integral(wave.times, [value - current[-1] for value in current]))

    # Constraints

    def outcome(self, sequence, what, expected, measured_from, runt_after=None, runt_until=None):
        """(right at the end, the output's delay from measured_from or None, its samples between the runt limits)."""
        wave = self.transient(sequence, what)
        volts = wave[f"v:{self.out}"]
        vdd = self.vdd
        right = abs(volts[-1] - vdd * expected) < RIGHT_SHARE * vdd
        delay = None
        if measured_from is not None:
            found = crossings(wave.times, volts, vdd / 2, bool(expected))
            found = [time for time in found if time > measured_from - 1e-9]
            delay = found[-1] - measured_from if found else math.inf
        window = None
        if runt_after is not None:
            window = [value for time, value in zip(wave.times, volts) if runt_after <= time <= runt_until]
        return right, delay, window

    def latch_setup(self, data_rising, clock_slew, data_slew, load):
        """D edge at offset before GATE falls; Q must take the new value with at most 10% more delay."""
        data_ramp, clock_ramp = ramp_time(data_slew), ramp_time(clock_slew)
        new = int(data_rising)

        def run(offset):
            offset = 3e-9 if offset is None else offset
            data_at = LEAD + data_ramp / 2 + max(0.0, -offset) + clock_ramp
            clock_at = data_at + offset
            stop = whole_picoseconds(max(clock_at, data_at) + clock_ramp + CHECK_AFTER)
            sequence = Sequence(((self.clock, 1), (self.data, 1 - new)),
                                ((self.data, data_at, data_rising, data_slew), (self.clock, clock_at, False, clock_slew)),
                                load, stop)
            right, delay, _ = self.outcome(sequence, f"setup of {self.data} {'rise' if data_rising else 'fall'}"
                                           f" at {offset * 1e12:.4g} ps", new, data_at)
            return right, delay

        reference = _reference(run(None), f"{self.what}: setup of {self.data} {'rise' if data_rising else 'fall'}")
        return bisect(lambda offset: _passes(run(offset), reference), *OFFSET_RANGE)

    def latch_hold(self, data_rising, clock_slew, data_slew, load):
        """D edge at offset after GATE falls; Q must keep the stored value within a tenth of the supply."""
        data_ramp, clock_ramp = ramp_time(data_slew), ramp_time(clock_slew)
        old = int(not data_rising)

        def passes(offset):
            clock_at = LEAD + clock_ramp / 2 + max(0.0, -offset) + data_ramp
            data_at = clock_at + offset
            stop = whole_picoseconds(max(clock_at, data_at) + data_ramp + CHECK_AFTER)
            sequence = Sequence(((self.clock, 1), (self.data, old)),
                                ((self.clock, clock_at, False, clock_slew), (self.data, data_at, data_rising, data_slew)),
                                load, stop)
            right, _, window = self.outcome(sequence, f"hold of {self.data} {'rise' if data_rising else 'fall'}"
                                            f" at {offset * 1e12:.4g} ps", old, None, 0.0, stop)
            return right and max(abs(value - old * self.vdd) for value in window) < RUNT_SHARE * self.vdd

        return bisect(passes, -OFFSET_RANGE[1], -OFFSET_RANGE[0])

    def latch_pulse(self, output_rising, clock_slew, load):
        """Width of GATE high between 50% points that stores the new value with at most 10% more delay."""
        ramp = ramp_time(clock_slew)
        start, edges, ready = self.preamble(load, output_rising)
        new = int(output_rising)

        def run(width):
            width = PULSE_TOP + 2 * ramp if width is None else width
            rise = ready + ramp / 2
            stop = whole_picoseconds(rise + width + ramp / 2 + CHECK_AFTER)
            sequence = Sequence(start, tuple(edges + [(self.clock, rise, True, clock_slew),
                                                      (self.clock, rise + width, False, clock_slew)]), load, stop)
            return self.outcome(sequence, f"{self.clock} high for {width * 1e12:.4g} ps", new, rise)[:2]

        edge = "rise" if output_rising else "fall"
        reference = _reference(run(None), f"{self.what}: {self.clock} high pulse, {self.out} {edge}")
        return bisect(lambda width: _passes(run(width), reference), ramp + RESOLUTION, PULSE_TOP, floor=True)

    def gate_cycle(self, enabled, start_data, events, load, clock_slew, clock_at, what):
        """A clock cycle of the clock gate: an enabled one must give GCLK, a disabled one no runt."""
        ramp = ramp_time(clock_slew)
        stop = whole_picoseconds(max(time + ramp_time(slew) / 2 for _, time, _, slew in events) + CHECK_AFTER)
        sequence = Sequence(((self.clock, 0), (self.data, start_data)), tuple(events), load, stop)
        if enabled:
            return self.outcome(sequence, what, 1, clock_at)[:2]
        right, _, window = self.outcome(sequence, what, 0, None, clock_at - ramp / 2, stop)
        return right and runt_free(window, self.vdd), None

    def gate_setup(self, data_rising, clock_slew, data_slew, load):
        """GATE edge at offset before CLK rises: rising gives an enabled cycle, falling a disabled one."""
        data_ramp, clock_ramp = ramp_time(data_slew), ramp_time(clock_slew)

        def run(offset):
            offset = 3e-9 if offset is None else offset
            data_at = LEAD + data_ramp / 2 + max(0.0, -offset) + clock_ramp
            clock_at = data_at + offset
            events = [(self.data, data_at, data_rising, data_slew), (self.clock, clock_at, True, clock_slew)]
            return self.gate_cycle(data_rising, int(not data_rising), events, load, clock_slew, clock_at,
                                   f"setup of {self.data} {'rise' if data_rising else 'fall'} at {offset * 1e12:.4g} ps")

        reference = _reference(run(None), f"{self.what}: setup of {self.data} {'rise' if data_rising else 'fall'}")
        return bisect(lambda offset: _passes(run(offset), reference), *OFFSET_RANGE)

    def gate_hold(self, data_rising, clock_slew, data_slew, load):
        """GATE edge at offset after CLK rises: a falling GATE must leave the cycle enabled, a rising one disabled."""
        data_ramp, clock_ramp = ramp_time(data_slew), ramp_time(clock_slew)
        enabled = not data_rising

        def run(offset):
            offset = 3e-9 if offset is None else offset
            clock_at = LEAD + clock_ramp / 2 + max(0.0, -offset) + data_ramp
            data_at = clock_at + offset
            events = [(self.clock, clock_at, True, clock_slew), (self.data, data_at, data_rising, data_slew)]
            return self.gate_cycle(enabled, int(enabled), events, load, clock_slew, clock_at,
                                   f"hold of {self.data} {'rise' if data_rising else 'fall'} at {offset * 1e12:.4g} ps")

        reference = _reference(run(None), f"{self.what}: hold of {self.data} {'rise' if data_rising else 'fall'}")
        return bisect(lambda offset: _passes(run(offset), reference), -OFFSET_RANGE[1], -OFFSET_RANGE[0])

    def gate_pulse(self, cycles, clock_slew, load):
        """Width of CLK low between 50% points after which the next high phase is right.

        cycles says whether the high phases before and after the pulse are enabled."""
        before, enabled = cycles
        ramp, quick, gap = ramp_time(clock_slew), ramp_time(QUICK_SLEW), self.gap(load)

        def run(width):
            width = PULSE_TOP + 2 * ramp if width is None else width
            first = LEAD + ramp / 2
            fall = first + ramp + gap
            rise = fall + width
            events = [(self.clock, first, True, clock_slew), (self.clock, fall, False, clock_slew),
                      (self.clock, rise, True, clock_slew)]
            if before != enabled:
                events.append((self.data, first + ramp / 2 + quick + gap / 2, bool(enabled), QUICK_SLEW))
            what = f"pulse of {self.clock} low for {width * 1e12:.4g} ps, GATE={int(before)} then {int(enabled)}"
            if before and enabled:
                return self.gclk_low_pulse(events, load, clock_slew, fall, rise, what)
            return self.gate_cycle(enabled, int(before), events, load, clock_slew, rise, what)

        reference = _reference(run(None), f"{self.what}: {self.clock} low pulse, GATE={int(before)} then"
                                          f" {int(enabled)}")
        return bisect(lambda width: _passes(run(width), reference), ramp + RESOLUTION, PULSE_TOP, floor=True)

    def gclk_low_pulse(self, events, load, clock_slew, fall, rise, what):
        """(right at the end, (GCLK's fall delay after CLK falls, its rise delay after CLK rises again)).

        A missing edge has an infinite delay, so GCLK must fall through half the supply inside the pulse."""
        stop = whole_picoseconds(rise + ramp_time(clock_slew) / 2 + CHECK_AFTER)
        wave = self.transient(Sequence(((self.clock, 0), (self.data, 1)), tuple(events), load, stop), what)
        return gclk_pulse_edges(wave.times, wave[f"v:{self.out}"], self.vdd, fall - ramp_time(clock_slew) / 2,
                                fall, rise)

    def constraints(self, result, report):
        loads = result["outputs"][self.out]["loads"]
        ends = (loads[0], loads[-1])
        kinds = ("falling", self.latch_setup, self.latch_hold) if self.latch else ("rising", self.gate_setup,
                                                                                   self.gate_hold)
        edge, setup, hold = kinds
        found = []
        for kind, method in (("setup", setup), ("hold", hold)):
            for data_rising in (True, False):
                table, at_ends = [], []
                for clock_slew in CONSTRAINT_SLEWS:
                    row = []
                    for data_slew in CONSTRAINT_SLEWS:
                        values = [method(data_rising, clock_slew, data_slew, load) for load in ends]
                        at_ends.append(values)
                        row.append(worst(values))
                    table.append(row)
                found.append({"pin": self.data, "related": self.clock, "type": f"{kind}_{edge}",
                              "edge": "rise" if data_rising else "fall", "values": table, "loads": list(ends),
                              "at_loads": at_ends})
                report(f"{kind} of {self.data} {'rise' if data_rising else 'fall'}: "
                       + ", ".join(f"{value * 1e12:.1f}" for row in table for value in row) + " ps")
        pulses, at_ends = [], []
        for clock_slew in CONSTRAINT_SLEWS:
            if self.latch:
                values = [self.latch_pulse(rising, clock_slew, load) for rising in (True, False) for load in ends]
            else:
                values = [self.gate_pulse(cycles, clock_slew, load) for cycles in GATE_CYCLES for load in ends]
            at_ends.append(values)
            pulses.append(worst(values))
        found.append({"pin": self.clock, "related": self.clock, "type": "min_pulse_width",
                      "edge": "rise" if self.latch else "fall", "values": pulses, "loads": list(ends),
                      "at_loads": at_ends, "related_output": self.out})
        report(f"least {self.clock} {'high' if self.latch else 'low'} pulse: "
               + ", ".join(f"{value * 1e12:.1f}" for value in pulses) + " ps")
        result["constraints"] = found

    # Leakage

    def leakage_states(self):
        if self.latch:
            states = [{self.data: data, self.clock: 1, self.out: data} for data in (0, 1)]
            states += [{self.data: data, self.clock: 0, self.out: stored} for stored in (0, 1) for data in (0, 1)]
        else:
            states = [{self.clock: 0, self.data: data, self.out: 0} for data in (0, 1)]
            states += [{self.clock: 1, self.data: data, self.out: stored} for stored in (0, 1) for data in (0, 1)]
        return states

    def leakage(self, gmin=GMIN):
        """Power from every source at a DC operating point for each state, the holding conductance included."""
        vdd, inner = self.vdd, f"xdut.{STORE_NODE[self.roles['kind']]}"
        commands, states = [f"option gmin={gmin:g}", f"alter c{node(self.out)} = 1e-15"], self.leakage_states()
        names = []
        for index, levels in enumerate(states):
            for pin in self.cell.inputs:
                volts = vdd * levels[pin]
                commands.append(f"alter @v{node(pin)}[pwl] = [ 0 {volts:g} 1 {volts:g} ]")
            transparent = levels[self.clock] == (1 if self.latch else 0)
            siemens = 0 if transparent else HOLD_SIEMENS
            commands += [f"alter @vholdg[pwl] = [ 0 {siemens:g} 1 {siemens:g} ]",
                         f"alter @vholdt[pwl] = [ 0 {vdd * (1 - levels[self.out]):g} 1 {vdd * (1 - levels[self.out]):g} ]",
                         "op"]
            sources = [*self.session.supplies(), *self.cell.inputs]
            terms = [f"{vdd * (1 if port in self.session.supplies() else levels[port]):g} * (-i(v{node(port)}))"
                     for port in sources if port in self.session.supplies() or levels[port]]
            terms.append(f"-v(holdg) * (v({inner}) - v(holdt)) * v({inner})")
            commands += [f"let leak{index} = {' + '.join(terms)}", f"print leak{index}",
                         f"let out{index} = v({node(self.out)})", f"print out{index}"]
            names += [f"leak{index}", f"out{index}"]
        commands += ["alter @vholdg[pwl] = [ 0 0 1 0 ]", f"option gmin={KIT_GMIN:g}"]
        self.runs += len(states)
        what = f"leakage at gmin {gmin:g}"
        values = read_values(self.session.send(commands, what), names, f"{self.what}: {what}")
        found = []
        for index, levels in enumerate(states):
            level = values[f"out{index}"]
            if abs(level - vdd * levels[self.out]) > RIGHT_SHARE * vdd:
                raise CharacteriseError(f"{self.what}: {what}, state {_state(levels)}: {self.out} is {level:.3f} V")
            power = values[f"leak{index}"]
            if power <= 0:
                raise CharacteriseError(f"{self.what}: {what}, state {_state(levels)}: {power:.3g} W is no leakage")
            found.append({"levels": levels, "power": power})
        return found

    # Whole run

    def _run(self, report, started):
        result = {"cell": self.cell.name, "corner": self.corner.name, "vdd": self.vdd, "temp": self.corner.temp,
                  "simulator": simulator(), "slews": list(SLEWS), "constraint_slews": list(CONSTRAINT_SLEWS),
                  "kind": self.roles["kind"], "outputs": {}, "arcs": [], "pins": {}, "leakage": []}
        self.learn_loads(result, report)
        self.tables(result)
        report(f"tables done after {self.runs} runs")
        self.constraints(result, report)
        result["leakage"] = self.leakage()
        result["runs"] = self.runs
        result["seconds"] = round(time.monotonic() - started, 1)
        return result


def _state(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items())


class HoldingSession(Session):
    """A session whose deck can hold the stored node of a latch at a level."""

    def __init__(self, cell, corner, folder, timeout, inner):
        super().__init__(cell, corner, folder, timeout)
        self.inner = inner

    def deck(self):
        lines = super().deck().splitlines()
        at = next(index for index, line in enumerate(lines) if line.startswith(".option"))
        lines[at:at] = ["vholdg holdg 0 pwl(0 0 1 0)", "vholdt holdt 0 pwl(0 0 1 0)",
                        f"bhold {self.inner} 0 i=v(holdg)*(v({self.inner})-v(holdt))"]
        return "\n".join(lines) + "\n"


def _delays(delay):
    return delay if isinstance(delay, tuple) else (delay,)


def _reference(outcome, what):
    """The delays of a settled run, against which the bisection measures push-out; each must exist."""
    right, delay = outcome
    if not right or (delay is not None and not all(math.isfinite(value) for value in _delays(delay))):
        raise CharacteriseError(f"{what}: the settled reference run gives no right output edge")
    return delay


def _passes(outcome, reference):
    """Right at the end, and each delay grown by at most PUSH_OUT over its reference."""
    right, delay = outcome
    if not right:
        return False
    if delay is None:
        return True
    return all(ours <= (1 + PUSH_OUT) * theirs for ours, theirs in zip(_delays(delay), _delays(reference),
                                                                        strict=True))


@dataclass(frozen=True)
class _Edge:
    pin: str
    output: str
    output_rising: bool


@dataclass(frozen=True)
class _Timing:
    middle: float
    load: float
