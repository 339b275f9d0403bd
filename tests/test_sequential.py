# Setup, hold and pulse width of latbit_1 and wgate_1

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
