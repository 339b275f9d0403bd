# pfet threshold study runner

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pfet_threshold"
RUNNER = ROOT / "benches" / "pfet_threshold" / "run.py"


def load_runner():
    spec = importlib.util.spec_from_file_location("pfet_threshold_run", RUNNER)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


run = load_runner()
VDD = run.VDD
NAND3_RISE = next(arc for arc in run.ARCS if arc.cell == "nand3_1" and arc.name == "rise")
NAND3_FALL = next(arc for arc in run.ARCS if arc.cell == "nand3_1" and arc.name == "fall")
TRAN_NAMES = ["rise_in_t125", "rise_out_t125", "rise_start_t125", "rise_end_t125"]


def case(name):
    return (CASES / name).read_text()


# ngspice output

def test_delays_read_from_saved_output():
    text = case("tran_nand3_1.txt")
    rise = run.arc_delay(text, NAND3_RISE, "hvt", 125, "case")
    fall = run.arc_delay(text, NAND3_FALL, "hvt", 125, "case")
    assert rise == pytest.approx(123.448e-12, abs=1e-15)
    assert fall == pytest.approx(163.536e-12, abs=1e-15)


def test_missing_measurement_fails():
    text = case("tran_nand3_1.txt").replace("rise_end_t125       =  1.800000e+00\n", "")
    with pytest.raises(run.BenchError, match="rise_end_t125 missing"):
        run.parse_measures(text, TRAN_NAMES, "case")
    with pytest.raises(run.BenchError, match="rise_end_t125 missing"):
        run.arc_delay(text, NAND3_RISE, "hvt", 125, "case")


def test_garbled_value_fails():
    text = case("tran_nand3_1.txt").replace("2.173448e-09", "2.17x448e-09")
    with pytest.raises(run.BenchError, match="garbled value for rise_out_t125"):
        run.parse_measures(text, TRAN_NAMES, "case")
    text = case("tran_nand3_1.txt").replace("2.173448e-09", "nan")
    with pytest.raises(run.BenchError, match="garbled"):
        run.parse_measures(text, TRAN_NAMES, "case")


def test_ngspice_error_line_fails():
    with pytest.raises(run.BenchError, match="ngspice error: Error: Could not find include file"):
        run.parse_measures(case("op_error.txt"), ["leak_s0_tm40"], "case")
    text = case("tran_nand3_1.txt") + "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09\n"
    with pytest.raises(run.BenchError, match="ngspice error"):
        run.arc_delay(text, NAND3_FALL, "hvt", 125, "case")


def test_output_that_never_crosses_names_cell_and_arc():
    text = case("tran_no_cross.txt")
    with pytest.raises(run.BenchError) as error:
        run.arc_delay(text, NAND3_RISE, "hvt", 125, "case")
    message = str(error.value)
    assert "nand3_1" in message and "A fall -> Y rise" in message and "never crosses 50%" in message
    assert run.arc_delay(text, NAND3_FALL, "hvt", 125, "case") > 0


def test_output_off_its_rail_before_the_edge_fails():
    text = case("tran_nand3_1.txt").replace("2.914651e-07\nrise_end", "3.000000e-01\nrise_end")
    with pytest.raises(run.BenchError, match="Y before the edge"):
        run.arc_delay(text, NAND3_RISE, "hvt", 125, "case")


# Netlists

def test_hvt_netlist_is_read_with_its_ports_and_widths():
    netlist = run.parse_netlist(case("nand3_hvt.spice"), "kuslice__nand3_1", "case")
    cdl = run.read_cdl_ports(ROOT / "cells" / "kuslice__nand3_1.cdl", "kuslice__nand3_1")
    run.check_ports("kuslice__nand3_1", cdl, netlist)
    width, count = run.off_pfet_width(netlist, run.HAND_CHECK_STATE)
    assert count == 3 and width == pytest.approx(1.92)


def test_standard_form_renames_every_hvt_pfet():
    text = run.standard_form(case("nand3_hvt.spice"), "case")
    assert "pfet_01v8_hvt" not in text
    assert text.count("sky130_fd_pr__pfet_01v8 ") == 3


def test_netlist_without_hvt_pfets_is_refused():
    with pytest.raises(run.BenchError, match="no sky130_fd_pr__pfet_01v8_hvt"):
        run.check_pfet_form(case("nand3_plain.spice"), "nand3_plain.spice")


def test_netlist_with_a_plain_pfet_left_is_refused():
    with pytest.raises(run.BenchError, match="plain sky130_fd_pr__pfet_01v8 is still"):
        run.check_pfet_form(case("nand3_mixed.spice"), "nand3_mixed.spice")
    with pytest.raises(run.BenchError, match="still"):
        run.standard_form(case("nand3_mixed.spice"), "nand3_mixed.spice")


def test_subckt_without_the_expected_ports_fails():
    netlist = run.parse_netlist(case("nand3_no_y.spice"), "kuslice__nand3_1", "case")
    cdl = run.read_cdl_ports(ROOT / "cells" / "kuslice__nand3_1.cdl", "kuslice__nand3_1")
    with pytest.raises(run.BenchError, match=r"missing \['Y'\]"):
        run.check_ports("kuslice__nand3_1", cdl, netlist)


def test_garbled_netlist_fails():
    with pytest.raises(run.BenchError, match="no .ends"):
        run.parse_netlist(case("nand3_cut.spice"), "kuslice__nand3_1", "case")
    with pytest.raises(run.BenchError, match="expected .subckt kuslice__latbit_1"):
        run.parse_netlist(case("nand3_hvt.spice"), "kuslice__latbit_1", "case")
    text = case("nand3_hvt.spice").replace("w=0.64 l=0.15\n", "w=0.6#4 l=0.15\n", 1)
    with pytest.raises(run.BenchError, match="garbled parameter 'w=0.6#4'"):
        run.parse_netlist(text, "kuslice__nand3_1", "case")


# Decisions

@pytest.mark.parametrize("ratio", [2.01, 1 / 2.01])
def test_hand_check_past_a_factor_of_two_fails(ratio):
    with pytest.raises(run.BenchError, match="hand check"):
        run.hand_check(ratio * 50e-12, 25e-12, 2.0)


@pytest.mark.parametrize("ratio", [1.99, 1 / 1.99])
def test_hand_check_inside_a_factor_of_two_passes(ratio):
    assert run.hand_check(ratio * 50e-12, 25e-12, 2.0) == pytest.approx(ratio)


@pytest.mark.parametrize("deviation", [0.201, -0.201])
def test_delay_cross_check_past_twenty_percent_fails(deviation):
    with pytest.raises(run.BenchError, match="delay cross-check"):
        run.delay_cross_check(1.4 * (1 + deviation), 1.4)


@pytest.mark.parametrize("deviation", [0.199, -0.199])
def test_delay_cross_check_inside_twenty_percent_passes(deviation):
    assert run.delay_cross_check(1.4 * (1 + deviation), 1.4) == pytest.approx(deviation)


def test_widen_mark_at_one_fifteen():
    assert run.widen_mark(1.151)
    assert not run.widen_mark(1.149)


@pytest.mark.parametrize("rail", [0.0, VDD])
def test_hold_state_eleven_percent_off_its_rail_fails(rail):
    level = abs(rail - 0.11 * VDD)
    with pytest.raises(run.BenchError, match="more than 10% of the supply"):
        run.check_rail(level, rail, "latbit_1 hvt -40 C, state GATE=0 D=1 stored=0: Q")


@pytest.mark.parametrize("rail", [0.0, VDD])
def test_hold_state_nine_percent_off_its_rail_passes(rail):
    run.check_rail(abs(rail - 0.09 * VDD), rail, "latbit_1 hvt -40 C, state GATE=0 D=1 stored=0: Q")


def test_hold_state_between_the_rails_is_never_averaged(tmp_path):
    # Run without its .nodeset line, this group settled off its rails at -40 C and 25 C
    job = run.Job("leak_latbit_1_hvt_stored1", "", [], "leak", "latbit_1", "hvt", 1)
    names = [f"{kind}_s{index}_{run.temp_tag(temp)}" for temp in run.STUDY_TEMPS for index in range(3)
             for kind in ("leak", "out")]
    job.names = names
    study = run.Study(tmp_path)
    with pytest.raises(run.BenchError, match="latbit_1 hvt -40 C, state GATE=0 D=0 stored=1: Q"):
        study.take(job, case("op_latbit_1_no_nodeset.txt"))
    assert not any(key[2] == -40 and key[3].hold for key in study.leak)


def test_mean_over_unequal_states(tmp_path):
    assert run.mean([1e-12, 2e-12, 6e-12]) == pytest.approx(3e-12)
    study = run.Study(tmp_path)
    _, states = run.LEAKAGE["latbit_1"]
    for index, state in enumerate(states):
        study.leak["latbit_1", "hvt", 125, state] = (index + 1) * 1e-12
    assert study.leakage_power("latbit_1", "hvt", 125) == pytest.approx(VDD * 3.5e-12)
    with pytest.raises(run.BenchError, match="no values"):
        run.mean([])


def test_latbit_has_six_states_and_nand3_eight():
    assert len(run.LEAKAGE["nand3_1"][1]) == 8
    states = run.LEAKAGE["latbit_1"][1]
    assert len(states) == 6 and sum(state.hold for state in states) == 4


def test_missing_ngspice_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert run.main(["--out", str(tmp_path / "out")]) == 1
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(run.BenchError, match="extracted netlist missing"):
        run.prepare_netlists(["nand3_1"], tmp_path, tmp_path)
