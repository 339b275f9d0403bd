# wgate_1 CLK-low pulse bench

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from kuslice import characterise, sequential

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wgate_1_pulse"
RUNNER = ROOT / "benches" / "wgate_1_pulse" / "run.py"
TT_LIBERTY = ROOT / "views" / "kuslice__tt_025C_1v80.lib"


def load_runner():
    spec = importlib.util.spec_from_file_location("wgate_1_pulse_run", RUNNER)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


run = load_runner()


def edited(tmp_path, old, new, count=1):
    text = TT_LIBERTY.read_text()
    assert text.count(old) >= count, old
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, count))
    return path


# Reading the Liberty


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_125C_1v80", "ss_n40C_1v80"])
def test_published_widths_and_largest_load_of_each_view(corner):
    widths, load = run.published(ROOT / "views" / f"kuslice__{corner}.lib")
    print(corner, [(slew * 1e9, width * 1e12) for slew, width in widths], f"{load * 1e15:.4g} fF")
    assert [slew * 1e9 for slew, _ in widths] == pytest.approx([0.01, 0.1225, 1.5])
    assert all(width > 0 for _, width in widths)
    text = (ROOT / "views" / f"kuslice__{corner}.lib").read_text()
    gclk = text[text.index('cell ("kuslice__wgate_1")'):text.index('cell ("kuslice__ebufn_2")')]
    top = float(gclk.split("max_capacitance : ")[1].split(";")[0])
    assert load == pytest.approx(top * 1e-12)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(run.BenchError, match="no such Liberty file"):
        run.published(tmp_path / "absent.lib")


def test_truncated_liberty_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(TT_LIBERTY.read_text()[:20000])
    with pytest.raises(run.BenchError, match="cannot be parsed"):
        run.published(path)


def test_liberty_without_the_clk_pulse_width_fails(tmp_path):
    path = edited(tmp_path, 'timing_type : "min_pulse_width";\n                fall_constraint',
                  'timing_type : "min_pulse_width";\n                rise_constraint')
    with pytest.raises(run.BenchError, match="no single min_pulse_width with a fall_constraint"):
        run.published(path)


def test_gclk_tables_ending_at_two_loads_fail(tmp_path):
    text = TT_LIBERTY.read_text()
    start = text.index('pin ("GCLK")', text.index('cell ("kuslice__wgate_1")'))
    at = text.index("index_2", start)
    end = text.index('");', at)
    path = tmp_path / "two_loads.lib"
    path.write_text(text[:end] + "1" + text[end:])
    with pytest.raises(run.BenchError, match="end at 2 different loads"):
        run.published(path)


def test_other_time_unit_fails(tmp_path):
    with pytest.raises(run.BenchError, match="units are 1ps"):
        run.published(edited(tmp_path, 'time_unit : "1ns";', 'time_unit : "1ps";'))


def test_other_load_unit_fails(tmp_path):
    with pytest.raises(run.BenchError, match="units are"):
        run.published(edited(tmp_path, 'capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");'))


# Reading ngspice's measurements


def test_measurements_from_a_saved_run():
    values = run.read_figures((CASES / "tt_slew_0.01.txt").read_text(), "case")
    assert values == {"gclk_high": pytest.approx(1.799999), "gclk_lowest": pytest.approx(1.537544),
                      "gclk_end": pytest.approx(1.8)}


def test_missing_measurement_fails():
    text = (CASES / "tt_slew_0.01.txt").read_text().replace("gclk_lowest", "gclk_other")
    with pytest.raises(run.BenchError, match="printed no gclk_lowest"):
        run.read_figures(text, "case")


def test_failed_measurement_fails():
    text = (CASES / "tt_slew_0.01.txt").read_text() + "Error: measure  gclk_end  find(AT) : out of interval\n"
    with pytest.raises(run.BenchError, match="out of interval"):
        run.read_figures(text, "case")


def test_garbled_measurement_fails():
    text = (CASES / "tt_slew_0.01.txt").read_text().replace("1.537544e+00", "1.53x544e+00")
    with pytest.raises(run.BenchError, match="is no number"):
        run.read_figures(text, "case")


@pytest.mark.parametrize("name", ["gclk_high", "gclk_end"])
def test_cycles_must_both_be_enabled(name):
    vdd = 1.8
    values = {"gclk_high": 1.8, "gclk_lowest": 0.5, "gclk_end": 1.8}
    run.both_enabled(dict(values, **{name: 1.621}), vdd, "case")
    with pytest.raises(run.BenchError, match="not both enabled"):
        run.both_enabled(dict(values, **{name: 1.619}), vdd, "case")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert run.main([]) == 1


# A second simulation of the lowest GCLK


def test_lowest_gclk_agrees_with_the_characteriser(tmp_path):
    netlist = ROOT / "build" / "extracted" / "kuslice__wgate_1.spice"
    assert netlist.is_file(), f"{netlist} missing: run make extract"
    widths, load = run.published(TT_LIBERTY)
    slew, width = widths[0]

    # Bench deck with the kit models at tt
    header = tmp_path / "header.spice"
    header.write_text(f'.lib "{characterise.models_path()}" tt\n.temp 25\n.param vdd=1.8\n')
    deck = tmp_path / "pulse.sp"
    deck.write_text(run.deck_text(header, netlist, slew, width, load))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    print("running the bench deck", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    bench = run.read_figures(done.stdout, "bench")["gclk_lowest"]

    # Same cycles through the characteriser's session
    cell = characterise.load_cells(["kuslice__wgate_1"], ROOT / "build" / "extracted")[0]
    corner = characterise.Corner("tt_025C_1v80", "tt", 1.8, 25.0)
    folder = tmp_path / "session"
    found = sequential.SequentialCharacteriser(cell, corner, folder)
    found.session.start()
    try:
        ramp = characterise.ramp_time(slew)
        first = characterise.LEAD + ramp / 2
        fall = first + ramp + 10e-9
        events = (("CLK", first, True, slew), ("CLK", fall, False, slew), ("CLK", fall + width, True, slew))
        stop = characterise.whole_picoseconds(fall + width + 10e-9)
        wave = found.transient(sequential.Sequence((("CLK", 0), ("GATE", 1)), events, load, stop), "two cycles")
    finally:
        found.session.close()
    second = min(volts for time, volts in zip(wave.times, wave["v:GCLK"]) if time >= fall)
    print(f"lowest GCLK: bench {bench:.4f} V, characteriser's session {second:.4f} V")
    assert bench == pytest.approx(second, abs=0.01)


# A whole run with a stand-in for ngspice


def test_run_adds_the_tolerance_and_reports_each_slew(tmp_path, monkeypatch):
    decks = []

    def ngspice(command, cwd, **options):
        decks.append((Path(cwd) / command[-1]).read_text())
        return subprocess.CompletedProcess(command, 0, (CASES / "tt_slew_0.01.txt").read_text(), "")

    monkeypatch.setattr(run.subprocess, "run", ngspice)
    figures = run.run("tt_025C_1v80", 1.8, "header.spice", "cells.spice", tmp_path, TT_LIBERTY)
    widths, load = run.published(TT_LIBERTY)
    assert len(decks) == len(widths) == len(figures) == 3
    assert figures == [pytest.approx(100 * (1.8 - 1.537544) / 1.8)] * 3
    for deck, (slew, width) in zip(decks, widths):
        assert f"width={width + run.TOLERANCE:.6g}" in deck
        assert f"ramp={characterise.ramp_time(slew):.6g}" in deck
        assert f"cload gclk 0 {load:.6g}" in deck


def test_run_fails_when_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run.subprocess, "run", lambda command, cwd, **options: subprocess.CompletedProcess(
        command, 1, "", "ngspice: cannot open"))
    with pytest.raises(run.BenchError, match="exited with 1"):
        run.run("tt_025C_1v80", 1.8, "header.spice", "cells.spice", tmp_path, TT_LIBERTY)
