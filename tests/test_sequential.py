# Setup, hold and pulse width of latbit_1 and wgate_1

import math
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from kuslice import characterise, sequential, specify
from kuslice.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
TT = characterise.Corner("tt_025C_1v80", "tt", 1.8, 25.0)


class Counter:
    """A pass rule that passes from a threshold on and counts its calls."""

    def __init__(self, threshold):
        self.threshold, self.calls = threshold, []

    def __call__(self, value):
        self.calls.append(value)
        return value >= self.threshold


def storage_cell(tmp_path, name):
    shutil.copy(ROOT / "cells" / f"{name}.cdl", tmp_path / f"{name}.spice")
    return characterise.load_cells([name], tmp_path)[0]


def characteriser(tmp_path, name):
    folder = tmp_path / "run"
    folder.mkdir()
    return sequential.SequentialCharacteriser(storage_cell(tmp_path, name), TT, folder)


# Bisection


def test_bisection_finds_the_threshold_to_the_resolution():
    rule = Counter(93.3e-12)
    found = sequential.bisect(rule, -1.5e-9, 2.5e-9)
    print(f"found {found * 1e12:.3f} ps in {len(rule.calls)} runs")
    assert 93.3e-12 <= found <= 93.3e-12 + sequential.RESOLUTION
    assert len(rule.calls) <= 2 + sequential.BISECTION_STEPS


def test_bisection_stops_after_its_steps_and_fails_if_the_bracket_stays_open():
    rule = Counter(93.3e-12)
    with pytest.raises(CharacteriseError, match="did not close in 5 steps") as error:
        sequential.bisect(rule, -1.5e-9, 2.5e-9, steps=5)
    print(error.value)
    assert len(rule.calls) == 2 + 5


def test_bisection_fails_when_the_high_end_fails():
    with pytest.raises(CharacteriseError, match="fails at the high end, 2500 ps"):
        sequential.bisect(Counter(3e-9), -1.5e-9, 2.5e-9)


def test_bisection_fails_when_the_low_end_passes():
    with pytest.raises(CharacteriseError, match="passes at the low end, -1500 ps"):
        sequential.bisect(Counter(-2e-9), -1.5e-9, 2.5e-9)


def test_pulse_no_shorter_than_its_edges_takes_the_low_end():
    assert sequential.bisect(Counter(0.0), 50e-12, 4e-9, floor=True) == 50e-12


def test_passing_rule_at_the_push_out_limit():
    reference = 100e-12
    assert sequential._passes((True, 110e-12), reference)
    assert not sequential._passes((True, 110.1e-12), reference)
    assert not sequential._passes((False, 100e-12), reference)
    assert sequential._passes((True, None), reference)


# Runt pulses in a disabled cycle


def test_runt_just_above_a_tenth_of_the_supply_fails():
    assert not sequential.runt_free([0.0, 0.05, 0.181, 0.02, 0.0], 1.8)


def test_runt_just_below_a_tenth_of_the_supply_passes():
    assert sequential.runt_free([0.0, 0.05, 0.179, 0.02, 0.0], 1.8)


def test_tail_of_the_cycle_before_is_no_runt_but_a_rise_from_it_is():
    falling = [1.8, 1.2, 0.6, 0.2, 0.05, 0.0]
    assert sequential.runt_free(falling, 1.8)
    assert not sequential.runt_free(falling[:4] + [0.4, 0.1, 0.0], 1.8)
    assert not sequential.runt_free([1.8, 1.0, 0.5], 1.8)


# A CLK-low pulse between two enabled cycles


def pulse_wave(lowest, recovers=True):
    """GCLK at 1.8 V, falling from 1 ns to lowest at 2 ns, and back to 1.8 V at 3 ns if it recovers."""
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9]
    volts = [1.8, 1.8, lowest, 1.8 if recovers else lowest, 1.8 if recovers else lowest]
    return times, volts


def test_gclk_edges_of_a_full_low_pulse():
    times, volts = pulse_wave(0.0)
    right, (fall, rise) = sequential.gclk_pulse_edges(times, volts, 1.8, 0.9e-9, 1.0e-9, 2.2e-9)
    assert right
    assert fall == pytest.approx(0.5e-9)
    assert rise == pytest.approx(2.5e-9 - 2.2e-9)


def test_gclk_dip_just_above_half_the_supply_has_no_edges():
    times, volts = pulse_wave(0.901)
    assert sequential.gclk_pulse_edges(times, volts, 1.8, 0.9e-9, 1e-9, 2.2e-9) == (True, (math.inf, math.inf))
    times, volts = pulse_wave(0.899)
    right, delays = sequential.gclk_pulse_edges(times, volts, 1.8, 0.9e-9, 1e-9, 2.2e-9)
    assert right and all(math.isfinite(delay) for delay in delays)


def test_gclk_that_stays_low_has_no_rise_and_is_wrong():
    times, volts = pulse_wave(0.0, recovers=False)
    right, (fall, rise) = sequential.gclk_pulse_edges(times, volts, 1.8, 0.9e-9, 1e-9, 2.2e-9)
    assert not right and math.isfinite(fall) and rise == math.inf


def test_gclk_fall_before_the_clock_edge_is_not_taken():
    times, volts = pulse_wave(0.0)
    assert sequential.gclk_pulse_edges(times, volts, 1.8, 1.6e-9, 1.7e-9, 2.2e-9)[1] == (math.inf, math.inf)


def test_both_edges_are_held_to_the_push_out_limit():
    reference = (100e-12, 200e-12)
    assert sequential._passes((True, (110e-12, 220e-12)), reference)
    assert not sequential._passes((True, (110.1e-12, 220e-12)), reference)
    assert not sequential._passes((True, (110e-12, 220.1e-12)), reference)
    assert not sequential._passes((False, (100e-12, 200e-12)), reference)
    assert not sequential._passes((True, (math.inf, math.inf)), reference)
    with pytest.raises(ValueError):
        sequential._passes((True, (100e-12,)), reference)


def test_settled_reference_must_be_right_with_every_edge():
    assert sequential._reference((True, 100e-12), "case") == 100e-12
    assert sequential._reference((True, (100e-12, 200e-12)), "case") == (100e-12, 200e-12)
    assert sequential._reference((True, None), "case") is None
    for outcome in [(False, 100e-12), (True, math.inf), (True, (100e-12, math.inf)), (True, (math.inf, 200e-12))]:
        with pytest.raises(CharacteriseError, match="case: the settled reference run gives no right output edge"):
            sequential._reference(outcome, "case")


def stand_in_pulse(threshold, calls):
    """A GCLK that falls through half the supply from threshold of CLK low on, with fixed delays."""

    def gclk_low_pulse(events, load, clock_slew, fall, rise, what):
        assert all(pin == "CLK" for pin, *_ in events), events
        calls.append(rise - fall)
        if rise - fall >= threshold:
            return True, (0.712e-9, 1.12e-9)
        return True, (math.inf, math.inf)

    return gclk_low_pulse


def test_two_enabled_cycles_bisect_to_the_least_width(tmp_path):
    found = characteriser(tmp_path, "kuslice__wgate_1")
    calls = []
    found.gclk_low_pulse = stand_in_pulse(679.8e-12, calls)
    width = found.gate_pulse((True, True), 0.01e-9, 112.2e-15)
    print(f"least CLK low {width * 1e12:.2f} ps in {len(calls)} runs")
    assert 679.8e-12 <= width <= 679.8e-12 + sequential.RESOLUTION
    assert calls[0] > sequential.PULSE_TOP


def test_two_enabled_cycles_without_a_gclk_edge_fail(tmp_path):
    found = characteriser(tmp_path, "kuslice__wgate_1")
    found.gclk_low_pulse = stand_in_pulse(math.inf, [])
    with pytest.raises(CharacteriseError, match="CLK low pulse, GATE=1 then 1: the settled reference run gives no"):
        found.gate_pulse((True, True), 0.01e-9, 112.2e-15)


@pytest.mark.parametrize("order", ["two enabled worse", "enabling worse"])
def test_gate_pulse_publishes_the_largest_of_three_cycle_pairs_and_two_loads(tmp_path, order):
    found = characteriser(tmp_path, "kuslice__wgate_1")
    loads = [0.4596e-15, 1.149e-15, 2.872e-15, 7.181e-15, 17.95e-15, 44.88e-15, 112.2e-15]
    large, small = (679.8e-12, 258.8e-12) if order == "two enabled worse" else (258.8e-12, 679.8e-12)
    seen = []

    def pulse(cycles, clock_slew, load):
        seen.append((cycles, load))
        if cycles == (True, True):
            return large if load == loads[-1] else 102.3e-12
        if cycles == (False, True):
            return small if load == loads[0] else 150e-12
        return 120e-12

    found.gate_setup = lambda rising, clock_slew, data_slew, load: 200e-12
    found.gate_hold = lambda rising, clock_slew, data_slew, load: -50e-12
    found.gate_pulse = pulse
    result = {"outputs": {"GCLK": {"loads": loads}}}
    found.constraints(result, print)
    entry = next(entry for entry in result["constraints"] if entry["type"] == "min_pulse_width")
    assert entry["values"] == [679.8e-12] * 3 and entry["edge"] == "fall" and entry["related_output"] == "GCLK"
    assert sorted(set(seen)) == sorted((cycles, load) for cycles in sequential.GATE_CYCLES
                                       for load in (loads[0], loads[-1]))
    assert all(len(values) == 6 for values in entry["at_loads"])


# Publishing the worst of the two loads


@pytest.mark.parametrize("order", ["light worse", "heavy worse"])
def test_unequal_setups_publish_the_larger_in_either_order(tmp_path, order):
    found = characteriser(tmp_path, "kuslice__latbit_1")
    loads = [0.46e-15, 1.15e-15, 2.9e-15, 7.2e-15, 18e-15, 45e-15, 112.4e-15]
    light, heavy = (94.7e-12, 82.9e-12) if order == "light worse" else (82.9e-12, 94.7e-12)

    def setup(rising, clock_slew, data_slew, load):
        return light if load == loads[0] else heavy

    found.latch_setup = setup
    found.latch_hold = lambda rising, clock_slew, data_slew, load: -70e-12 if load == loads[0] else -60e-12
    found.latch_pulse = lambda rising, clock_slew, load: 93e-12 if load == loads[-1] else 95e-12
    result = {"outputs": {"Q": {"loads": loads}}}
    found.constraints(result, print)
    setups = [entry for entry in result["constraints"] if entry["type"] == "setup_falling"]
    holds = [entry for entry in result["constraints"] if entry["type"] == "hold_falling"]
    pulse = next(entry for entry in result["constraints"] if entry["type"] == "min_pulse_width")
    assert [entry["edge"] for entry in setups] == ["rise", "fall"]
    for entry in setups:
        assert entry["loads"] == [loads[0], loads[-1]]
        assert all(value == 94.7e-12 for row in entry["values"] for value in row)
    assert all(value == -60e-12 for entry in holds for row in entry["values"] for value in row)
    assert pulse["values"] == [95e-12] * 3 and pulse["edge"] == "rise" and pulse["related_output"] == "Q"


# Stimuli


def test_sequence_of_edges_on_one_pin():
    points = sequential.sequence_points((("GATE", 1), ("D", 0)), (("GATE", 1e-9, False, 60e-12),
                                                                  ("GATE", 3e-9, True, 60e-12),
                                                                  ("D", 2e-9, True, 60e-12)), "GATE", 1.8)
    print(points)
    assert points[0] == (0.0, 1.8)
    assert points[1] == pytest.approx((0.95e-9, 1.8)) and points[2] == pytest.approx((1.05e-9, 0.0))
    assert points[3] == pytest.approx((2.95e-9, 0.0)) and points[4] == pytest.approx((3.05e-9, 1.8))
    assert points[-1][1] == 1.8


def test_overlapping_edges_of_one_pin_fail():
    with pytest.raises(CharacteriseError, match="edges of GATE overlap"):
        sequential.sequence_points((("GATE", 1),), (("GATE", 1e-9, False, 0.6e-9), ("GATE", 1.5e-9, True, 0.6e-9)),
                                   "GATE", 1.8)


def test_roles_from_the_port_table():
    assert sequential.storage("kuslice__latbit_1") == {"kind": "latch", "clock": "GATE", "data": "D", "out": "Q"}
    assert sequential.storage("kuslice__wgate_1") == {"kind": "clock_gate", "clock": "CLK", "data": "GATE",
                                                      "out": "GCLK"}
    assert sequential.storage("kuslice__nand3_1") is None


def test_deck_holds_the_inner_node(tmp_path):
    found = characteriser(tmp_path, "kuslice__wgate_1")
    deck = found.session.deck()
    assert "bhold xdut.en_b 0 i=v(holdg)*(v(xdut.en_b)-v(holdt))" in deck
    assert deck.index("bhold") < deck.index(".option")


# Verilog timing checks


def test_specify_writes_setuphold_and_width():
    delays = {("D", "Q"): {"combinational": {"rise": 0.1, "fall": 0.2}},
              ("GATE", "Q"): {"rising_edge": {"rise": 0.11, "fall": 0.21}},
              ("GATE", "D"): {"setup_falling": {"rise": 0.0947, "fall": 0.1118}, "hold_falling": {"rise": -0.07,
                                                                                                  "fall": -0.06}},
              ("GATE", "GATE"): {"min_pulse_width": {"rise": 0.095}}}
    lines = specify.specify_lines(delays)
    print("\n".join(lines))
    assert "        (posedge GATE => (Q +: D)) = (0.110, 0.210);" in lines
    assert "        $setuphold(negedge GATE, D, 0.112, -0.060);" in lines
    assert "        $width(posedge GATE, 0.095);" in lines
    with pytest.raises(specify.SpecifyError, match="a setup needs its hold"):
        specify.specify_lines({("CLK", "GATE"): {"setup_rising": {"rise": 0.1}}})


# The committed Liberty and Verilog


def committed(corner):
    library = parse_liberty((ROOT / "views" / f"kuslice__{corner}.lib").read_text())
    return {str(cell.args[0]).strip('"'): cell for cell in library.get_groups("cell")}


def pin_of(cell, name):
    return next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == name)


def timing_of(pin, kind):
    return next(timing for timing in pin.get_groups("timing") if str(timing["timing_type"]).strip('"') == kind)


CHECKS = {"kuslice__latbit_1": ("D", "GATE", "falling", "rise"), "kuslice__wgate_1": ("GATE", "CLK", "rising", "fall")}


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_125C_1v80", "ss_n40C_1v80"])
@pytest.mark.parametrize("name", list(CHECKS))
def test_committed_liberty_holds_setup_hold_and_pulse_width(corner, name):
    data, clock, edge, pulse_edge = CHECKS[name]
    cell = committed(corner)[name]
    for kind in ("setup", "hold"):
        timing = timing_of(pin_of(cell, data), f"{kind}_{edge}")
        assert str(timing["related_pin"]).strip('"') == clock
        for sense in ("rise", "fall"):
            values = timing.get_group(f"{sense}_constraint").get_array("values")
            print(f"{corner} {name} {kind} {sense}: {values.round(4).tolist()} ns")
            assert values.shape == (3, 3)
            assert (abs(values) < 2.5).all()
    pulse = timing_of(pin_of(cell, clock), "min_pulse_width")
    widths = pulse.get_group(f"{pulse_edge}_constraint").get_array("values")[0]
    print(f"{corner} {name} least {clock} pulse: {widths.round(4).tolist()} ns")
    assert (widths > 0).all()


def test_verilog_timing_checks_are_the_middle_entries():
    cells = committed("tt_025C_1v80")
    for name, (data, clock, edge, pulse_edge) in CHECKS.items():
        text = (ROOT / "cells" / f"{name}.v").read_text()
        setup, hold = (max(timing_of(pin_of(cells[name], data), f"{kind}_{edge}").get_group(f"{sense}_constraint")
                           .get_array("values")[1][1] for sense in ("rise", "fall")) for kind in ("setup", "hold"))
        width = timing_of(pin_of(cells[name], clock), "min_pulse_width").get_group(
            f"{pulse_edge}_constraint").get_array("values")[0][1]
        clock_edge = "negedge" if edge == "falling" else "posedge"
        pulse = "posedge" if pulse_edge == "rise" else "negedge"
        expected = [f"$setuphold({clock_edge} {clock}, {data}, {setup:.3f}, {hold:.3f});",
                    f"$width({pulse} {clock}, {width:.3f});"]
        print(name, expected)
        for line in expected:
            assert line in text


# A second simulation of one setup


def test_latbit_setup_by_a_sweep_in_5_ps_steps(tmp_path):
    import string
    import subprocess
    netlist = ROOT / "build" / "extracted" / "kuslice__latbit_1.spice"
    assert netlist.is_file(), f"{netlist} missing: run make extract"
    cell = committed("tt_025C_1v80")["kuslice__latbit_1"]
    stated = timing_of(pin_of(cell, "D"), "setup_falling").get_group("rise_constraint").get_array("values")[1][1]
    loads = [timing.get_group("cell_rise").get_array("index_2")[0] for timing in pin_of(cell, "Q").get_groups("timing")
             if str(timing["related_pin"]).strip('"') == "D"][0]
    slew = sequential.CONSTRAINT_SLEWS[1]
    deck = tmp_path / "latbit_setup_sweep.sp"
    deck.write_text(string.Template((CASES / "latbit_setup_sweep.sp").read_text()).safe_substitute(
        models=characterise.models_path(), latbit=netlist, ramp=f"{characterise.ramp_time(slew):.6g}",
        loads=f"{loads[0] * 1e-12:.6g} {loads[-1] * 1e-12:.6g}"))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    print("running ngspice on latbit_setup_sweep.sp", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout[-2000:]
    values = characterise.read_values(done.stdout, ["sweep_setup_ps"], "latbit_setup_sweep.sp")
    swept = values["sweep_setup_ps"] * 1e-12
    print(f"latbit_1 setup of a rising D at GATE and D slews {slew * 1e9:g} ns: bisection {stated * 1e3:.1f} ps,"
          f" 5 ps sweep {swept * 1e12:.1f} ps")
    assert abs(swept - stated * 1e-9) <= 10e-12


# Liberty from a saved result


def test_liberty_of_a_latch_from_a_saved_result(tmp_path):
    from kuslice import liberty
    folder = tmp_path / "char" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "result_latbit_tt.json", folder / "kuslice__latbit_1.json")
    limits = tmp_path / "tt.limits.toml"
    text = (ROOT / "signoff" / "kuslice.limits.toml").read_text()
    limits.write_text(text.split("[[corner]]")[0] + "[[corner]]" + text.split("[[corner]]")[1])
    path = liberty.write_libraries(ROOT / "views" / "kuslice.lef", tmp_path / "lib", limits=limits,
                                   characterised=tmp_path / "char")[0]
    text = path.read_text()
    assert "a disabled GCLK may rise by no more than 10% of the supply" in text
    library = parse_liberty(text)
    templates = {str(group.args[0]).strip('"') for group in library.get_groups("lu_table_template")}
    assert {"constraint_3x3", "constraint_3"} <= templates
    cell = next(cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == "kuslice__latbit_1")
    q = pin_of(cell, "Q")
    kinds = sorted(str(timing["timing_type"]).strip('"') for timing in q.get_groups("timing"))
    assert kinds == ["combinational", "rising_edge"]
    setup = timing_of(pin_of(cell, "D"), "setup_falling").get_group("rise_constraint")
    assert setup.get_array("index_1")[0].tolist() == pytest.approx([0.01, 0.1225, 1.5])
    import json
    result = json.loads((CASES / "result_latbit_tt.json").read_text())
    entry = next(entry for entry in result["constraints"] if entry["type"] == "setup_falling" and entry["edge"] == "rise")
    assert setup.get_array("values")[2][0] == pytest.approx(entry["values"][2][0] * 1e9, rel=1e-5)
    whens = sorted(str(group["when"]).strip('"') for group in cell.get_groups("leakage_power"))
    assert "!D&!GATE&Q" in whens and len(whens) == 6
