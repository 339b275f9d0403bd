# Characteriser, Liberty tables and hand checks

import json
import os
import re
import shutil
import string
import subprocess
import tomllib
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from kuslice import characterise, liberty, specify
from kuslice.characterise import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
VIEWS = ROOT / "views"
MODELS_FET = Path("sky130A/libs.tech/combined/continuous/models_fet.spice")
EPSILON_OX = 3.9 * 8.854e-12
TT = characterise.Corner("tt_025C_1v80", "tt", 1.8, 25.0)


def nand3(tmp_path, netlist=None):
    path = tmp_path / "kuslice__nand3_1.spice"
    shutil.copy(netlist or CASES / "nand3_netlist.spice", path)
    return characterise.load_cells(["kuslice__nand3_1"], tmp_path)[0]


def arc_of(cell, pin, output_rising):
    return next(arc for arc in characterise.find_arcs(cell) if arc.pin == pin and arc.output_rising == output_rising)


class Replies:
    """Stands in for ngspice: each run gets the next saved waveform and output text."""

    def __init__(self, characteriser, waves, text=""):
        self.characteriser, self.waves, self.commands = characteriser, list(waves), []
        self.texts = list(text) if isinstance(text, list) else None
        self.text = text
        characteriser.session.send = self.send

    def send(self, commands, what):
        self.commands.append(commands)
        wave = self.waves.pop(0) if self.waves else None
        for command in commands:
            if command.startswith("wrdata ") and wave:
                shutil.copy(CASES / wave, self.characteriser.folder / command.split()[1])
        return self.texts.pop(0) if self.texts is not None else self.text


def sessionless(tmp_path, cell):
    folder = tmp_path / "run"
    folder.mkdir()
    return characterise.Characteriser(cell, TT, folder)


# Waveforms


def test_crossing_between_two_samples():
    times = [0.0, 10e-12, 20e-12, 30e-12]
    volts = [0.0, 0.3, 1.5, 1.8]
    found = characterise.crossings(times, volts, 0.9, True)
    print(f"crossing at {found[0] * 1e12:.3f} ps")
    assert found == [pytest.approx(15e-12, abs=1e-18)]
    assert characterise.crossings(times, volts, 0.9, False) == []
    assert characterise.crossings(times, volts[::-1], 0.9, False) == [pytest.approx(15e-12, abs=1e-18)]


def test_crossing_on_a_sample_is_counted_once():
    times = [0.0, 1.0, 2.0, 3.0]
    assert characterise.crossings(times, [0.0, 0.9, 1.8, 1.8], 0.9, True) == [1.0]
    assert characterise.crossings(times, [0.0, 1.8, 0.0, 1.8], 0.9, True) == [0.5, 2.5]


def test_integral_of_a_ramp():
    assert characterise.integral([0.0, 1.0, 3.0], [0.0, 2.0, 2.0]) == pytest.approx(5.0)


def test_delay_and_slew_from_a_saved_run(tmp_path):
    characteriser = sessionless(tmp_path, nand3(tmp_path))
    replies = Replies(characteriser, ["nand3_a_rise.txt"])
    arc = arc_of(characteriser.cell, "A", False)
    point = characteriser.edge(arc, arc.sides[0], 0.05313e-9, 2e-15)
    print(f"{arc.label()}: delay {point.delay * 1e12:.3f} ps, slew {point.slew * 1e12:.3f} ps,"
          f" energy {point.energy * 1e15:.4f} fJ, input charge {point.input_charge * 1e15:.4f} fC")
    assert point.delay == pytest.approx(73.150e-12, abs=0.01e-12)
    assert point.slew == pytest.approx(65.309e-12, abs=0.01e-12)
    assert point.input_charge / 1.8 == pytest.approx(1.891e-15, rel=1e-3)
    commands = replies.commands[0]
    assert "alter @va[pwl] = [ 0 0 1e-10 0 1.8855e-10 1.8 1 1.8 ]" in commands
    assert "alter cy = 2e-15" in commands


def test_output_that_never_crosses_names_cell_arc_and_point(tmp_path):
    characteriser = sessionless(tmp_path, nand3(tmp_path))
    Replies(characteriser, ["nand3_stuck.txt"])
    arc = arc_of(characteriser.cell, "A", False)
    with pytest.raises(CharacteriseError) as error:
        characteriser.edge(arc, arc.sides[0], 0.05313e-9, 2e-15)
    message = str(error.value)
    print(message)
    assert "kuslice__nand3_1 tt_025C_1v80" in message
    assert "A rise -> Y fall (B=1 C=1)" in message
    assert "slew 0.05313 ns, load 2 fF" in message
    assert "never crosses 50% of the supply" in message


def test_output_that_does_not_settle_is_run_again_then_fails(tmp_path):
    rows = (CASES / "nand3_a_rise.txt").read_text().splitlines()
    cut = [row for row in rows if float(row.split()[0]) < 0.25e-9]
    (tmp_path / "cut.txt").write_text("\n".join(cut) + "\n")
    characteriser = sessionless(tmp_path, nand3(tmp_path))
    waves = [tmp_path / "cut.txt"] * (characterise.RETRIES + 1)
    replies = Replies(characteriser, waves)
    arc = arc_of(characteriser.cell, "A", False)
    with pytest.raises(CharacteriseError, match="Y has not settled"):
        characteriser.edge(arc, arc.sides[0], 0.05313e-9, 2e-15)
    stops = [float(next(command for command in run if command.startswith("tran")).split()[2])
             for run in replies.commands]
    print("stop times", stops)
    assert len(stops) == characterise.RETRIES + 1 and stops[1] == pytest.approx(2 * stops[0])


def test_ngspice_error_fails(tmp_path):
    characteriser = sessionless(tmp_path, nand3(tmp_path))
    Replies(characteriser, [], (CASES / "tran_error.txt").read_text())
    arc = arc_of(characteriser.cell, "A", False)
    with pytest.raises(CharacteriseError, match="ngspice error: doAnalyses: TRAN:  Timestep too small") as error:
        characteriser.edge(arc, arc.sides[0], 0.01e-9, 2e-15)
    print(error.value)
    assert "A rise -> Y fall (B=1 C=1) at slew 0.01 ns" in str(error.value)


def test_stalled_last_step_is_run_again_with_the_stop_moved(tmp_path):
    characteriser = sessionless(tmp_path, nand3(tmp_path))
    replies = Replies(characteriser, [None, "nand3_a_rise.txt"], [(CASES / "tran_error.txt").read_text(), ""])
    arc = arc_of(characteriser.cell, "A", False)
    point = characteriser.edge(arc, arc.sides[0], 0.05313e-9, 2e-15)
    stops = [float(next(command for command in run if command.startswith("tran")).split()[2])
             for run in replies.commands]
    print("stop times", stops, f"delay {point.delay * 1e12:.3f} ps")
    assert stops[1] == pytest.approx(stops[0] + 0.3e-12, abs=1e-18)
    assert characteriser.runs == 2


def test_run_without_a_waveform_fails(tmp_path):
    characteriser = sessionless(tmp_path, nand3(tmp_path))
    Replies(characteriser, [])
    arc = arc_of(characteriser.cell, "A", True)
    with pytest.raises(CharacteriseError, match="ngspice wrote no waveform"):
        characteriser.edge(arc, arc.sides[0], 0.01e-9, 2e-15)


def test_garbled_waveform_fails(tmp_path):
    text = (CASES / "nand3_a_rise.txt").read_text().splitlines()
    text[40] = text[40].replace("e-", "x-", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(CharacteriseError, match=":41: garbled value"):
        characterise.read_wave(tmp_path / "garbled.txt", ["v:Y", "i:VPB", "i:VPWR", "i:A", "i:B", "i:C"])
    with pytest.raises(CharacteriseError, match="7 columns where 6 were written"):
        characterise.read_wave(CASES / "nand3_a_rise.txt", ["v:Y", "i:VPB", "i:VPWR", "i:A", "i:B"])


def test_leakage_read_from_saved_output(tmp_path):
    characteriser = sessionless(tmp_path, nand3(tmp_path))
    Replies(characteriser, [], (CASES / "leakage_nand3.txt").read_text())
    states = characteriser.leakage()
    powers = {"".join(str(level) for level in state["levels"].values()): state["power"] for state in states}
    print({state: f"{power * 1e12:.4f} pW" for state, power in powers.items()})
    assert len(states) == 8
    assert powers["111"] == pytest.approx(7.9041e-12, rel=1e-4)
    assert sum(powers.values()) / 8 == pytest.approx(1.0136e-12, rel=1e-3)


def test_missing_measurement_fails(tmp_path):
    characteriser = sessionless(tmp_path, nand3(tmp_path))
    text = (CASES / "leakage_nand3.txt").read_text().replace("leak3 = 5.8826381266e-14\n", "")
    Replies(characteriser, [], text)
    with pytest.raises(CharacteriseError, match="measurement leak3 missing"):
        characteriser.leakage()


def test_leakage_state_off_its_rail_fails(tmp_path):
    characteriser = sessionless(tmp_path, nand3(tmp_path))
    text = (CASES / "leakage_nand3.txt").read_text().replace("out7_y = 3.0257356184e-08", "out7_y = 0.4")
    Replies(characteriser, [], text)
    with pytest.raises(CharacteriseError, match="state A=1 B=1 C=1: Y is 0.400 V, not at its rail"):
        characteriser.leakage()


# Netlists, corners and kit


def test_hand_written_netlist_is_read():
    ports = characterise.read_ports(CASES / "nand3_netlist.spice", "kuslice__nand3_1")
    assert ports == ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends kuslice__nand3_1\n", ""), "has no .ends"),
    (lambda text: text.replace("Cw1 B VNB 6.3e-17", "Cw1 B VNB"), "garbled capacitor"),
    (lambda text: text.replace("sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", "w=0.42 l=0.15\n", 1), "four nets"),
    (lambda text: text.replace(".subckt kuslice__nand3_1", ".subckt kuslice__nand2_1"), "expected .subckt"),
    (lambda text: text + "X9 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", "outside the subcircuit"),
    (lambda text: text.replace("Cw3 Y VPWR 8.2e-17", "Lw3 Y VPWR 1n"), "unexpected line"),
], ids=["no_ends", "capacitor", "device", "name", "outside", "inductor"])
def test_garbled_extracted_netlist_fails(tmp_path, change, message):
    path = tmp_path / "garbled.spice"
    path.write_text(change((CASES / "nand3_netlist.spice").read_text()))
    with pytest.raises(CharacteriseError, match=message) as error:
        nand3(tmp_path, path)
    print(error.value)


def test_missing_extracted_netlist_names_the_extraction(tmp_path):
    with pytest.raises(CharacteriseError, match="run: signoff extract signoff/kuslice.toml kuslice__nand3_1"):
        characterise.load_cells(["kuslice__nand3_1"], tmp_path)


def test_corners_of_the_limits_file():
    corners = characterise.load_corners()
    print([corner.name for corner in corners])
    assert [(corner.process, corner.temp) for corner in corners] == [("tt", 25), ("ss", 125), ("ss", -40)]


def test_unknown_corner_fails(capsys):
    with pytest.raises(CharacteriseError, match="unknown corner ff_n40C_1v95"):
        characterise.load_corners(names=["tt_025C_1v80", "ff_n40C_1v95"])
    assert characterise.main(["--corners", "ff_n40C_1v95"]) == 1
    assert "unknown corner ff_n40C_1v95" in capsys.readouterr().err


def test_wrong_kit_fails(tmp_path, capsys):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text((ROOT / "signoff" / "kuslice.limits.toml").read_text().replace('kit = "sky130"',
                                                                                     'kit = "nokit"'))
    with pytest.raises(CharacteriseError, match="kit 'nokit' is not sky130"):
        characterise.load_corners(limits)
    assert characterise.main(["--limits", str(limits)]) == 1
    assert "nokit" in capsys.readouterr().err


def test_kit_root_without_sky130a_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(CharacteriseError, match=r"nokit/sky130A/libs.tech/combined/sky130.lib.spice: the sky130A"):
        characterise.models_path()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CharacteriseError, match="PDK_ROOT is not set"):
        characterise.models_path()


# Arcs and side states


@pytest.mark.parametrize("order", ["slow_first", "slow_last"])
def test_slowest_side_state_in_either_order(order):
    slow, fast = (("B1", 1), ("B2", 0)), (("B1", 0), ("B2", 0))
    delays = {slow: [40e-12, 300e-12, 900e-12], fast: [30e-12, 280e-12, 880e-12]}
    if order == "slow_last":
        delays = dict(reversed(list(delays.items())))
    assert characterise.slowest_side(delays) == slow


@pytest.mark.parametrize("order", ["first", "last"])
def test_side_state_slow_at_light_load_outweighs_a_small_lead(order):
    # Slower by a third at the light probe, faster by 2% at the heavy one
    light, heavy = (("A2", 1), ("B1", 1)), (("A2", 1), ("B1", 0))
    delays = {light: [40e-12, 1000e-12], heavy: [30e-12, 1020e-12]}
    if order == "last":
        delays = dict(reversed(list(delays.items())))
    assert characterise.slowest_side(delays) == light


def test_a22oi_arcs_and_their_side_states(tmp_path):
    cell = characterise.Cell("kuslice__a22oi_1", ["A1", "A2", "B1", "B2"], {"Y": "!((A1&A2)|(B1&B2))"})
    arcs = characterise.find_arcs(cell)
    assert len(arcs) == 8
    arc = next(arc for arc in arcs if arc.pin == "A1" and arc.output_rising)
    print(arc.label(), arc.sides)
    assert not arc.rising and len(arc.sides) == 3
    assert all(dict(side)["A2"] == 1 and not (dict(side)["B1"] and dict(side)["B2"]) for side in arc.sides)
    assert characterise.timing_sense([other for other in arcs if other.pin == "A1"]) == "negative_unate"


def test_three_state_arcs():
    cell = characterise.Cell("kuslice__ebufn_2", ["A", "TE_B"], {"Z": "A"}, {"Z": "TE_B"})
    arcs = {(arc.pin, arc.kind, arc.output_rising): arc for arc in characterise.find_arcs(cell)}
    print(sorted(arcs))
    assert arcs["A", "combinational", True].sides == ((("TE_B", 0),),)
    enable = arcs["TE_B", "enable", True]
    assert not enable.rising and enable.sides == ((("A", 1),),)
    disable = arcs["TE_B", "disable", True]
    assert disable.rising and disable.sides == ((("A", 0),),)
    assert disable.label() == "TE_B rise -> Z z from 0"
    assert characterise.timing_sense([arcs["TE_B", "enable", True], arcs["TE_B", "enable", False]]) == \
        "negative_unate"
    assert characterise.timing_sense([disable]) == "positive_unate"


def test_function_with_an_unknown_pin_fails():
    with pytest.raises(CharacteriseError, match="names D, which is no input"):
        characterise.compile_function("!(A&D)", ["A", "B"])
    assert characterise.compile_function("!((A1&A2)|(B1&B2))", ["A1", "A2", "B1", "B2"])(
        {"A1": 1, "A2": 1, "B1": 0, "B2": 1}) == 0


# Liberty written from results


def result_folder(tmp_path):
    folder = tmp_path / "char" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "result_nand3_tt.json", folder / "kuslice__nand3_1.json")
    return tmp_path / "char"


def test_liberty_from_a_result(tmp_path):
    limits = tmp_path / "tt.limits.toml"
    text = (ROOT / "signoff" / "kuslice.limits.toml").read_text()
    limits.write_text(text.split("[[corner]]")[0] + "[[corner]]" + text.split("[[corner]]")[1])
    path = liberty.write_libraries(VIEWS / "kuslice.lef", tmp_path / "lib", limits=limits,
                                   characterised=result_folder(tmp_path))[0]
    text = path.read_text()
    print("\n".join(text.splitlines()[:12]))
    assert "Delays are taken at 50% of the supply and slews from 20% to 80%, with a straight input ramp" in text
    assert "gmin 1e-15 S" in text
    library = parse_liberty(text)
    cells = {str(cell.args[0]).strip('"'): cell for cell in library.get_groups("cell")}
    y = next(pin for pin in cells["kuslice__nand3_1"].get_groups("pin") if str(pin.args[0]).strip('"') == "Y")
    timings = y.get_groups("timing")
    assert len(timings) == 3
    result = json.loads((CASES / "result_nand3_tt.json").read_text())
    for timing in timings:
        related = str(timing["related_pin"]).strip('"')
        arc = next(arc for arc in result["arcs"] if arc["pin"] == related and arc["output_rising"])
        values = timing.get_group("cell_rise").get_array("values")
        assert values.shape == (7, 7)
        assert values[6][0] == pytest.approx(arc["delay"][6][0] * 1e9, rel=1e-5)
        loads = timing.get_group("cell_rise").get_array("index_2")[0]
        assert loads[-1] == pytest.approx(result["outputs"]["Y"]["max_capacitance"] * 1e12)
    assert not cells["kuslice__latbit_1"].get_groups("pin")[0].get_groups("timing")


def test_result_of_another_cell_is_refused(tmp_path):
    folder = result_folder(tmp_path)
    shutil.copy(CASES / "result_nand3_tt.json", folder / "tt_025C_1v80" / "kuslice__a22oi_1.json")
    with pytest.raises(liberty.PortTableError, match="holds kuslice__nand3_1 at tt_025C_1v80"):
        liberty.load_results(folder, "tt_025C_1v80", liberty.load_port_table())
    with pytest.raises(liberty.PortTableError, match="no characterisation for corner ss_125C_1v80"):
        liberty.load_results(folder, "ss_125C_1v80", liberty.load_port_table())


# The committed Liberty


def committed(corner):
    library = parse_liberty((VIEWS / f"kuslice__{corner}.lib").read_text())
    return {str(cell.args[0]).strip('"'): cell for cell in library.get_groups("cell")}


def pin_of(cell, name):
    return next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == name)


@pytest.mark.parametrize("corner", [corner["name"] for corner in tomllib.loads(
    (ROOT / "signoff" / "kuslice.limits.toml").read_text())["corner"]])
def test_committed_liberty_holds_tables_for_the_characterised_cells(corner):
    cells = committed(corner)
    text = (VIEWS / f"kuslice__{corner}.lib").read_text()
    assert "Generated by python3 -m kuslice.liberty" in text.splitlines()[0]
    for name in characterise.CELLS:
        cell = cells[name]
        leakage = [float(group["value"]) for group in cell.get_groups("leakage_power")]
        assert float(cell["cell_leakage_power"]) == pytest.approx(sum(leakage) / len(leakage), rel=1e-4)
        for pin in cell.get_groups("pin"):
            if str(pin["direction"]).strip('"') == "input":
                assert float(pin["rise_capacitance"]) > 0 and float(pin["fall_capacitance"]) > 0
                continue
            if str(pin["direction"]).strip('"') == "internal":
                continue
            loads = [timing.get_group("cell_rise").get_array("index_2")[0][-1] for timing in pin.get_groups("timing")
                     if timing.get_group("cell_rise")["index_2"] is not None]
            assert loads and all(load == pytest.approx(float(pin["max_capacitance"])) for load in loads)
        print(f"{corner} {name}: {len(cell.get_groups('leakage_power'))} leakage states,"
              f" default {float(cell['cell_leakage_power']) * 1e3:.4g} pW")
    assert len(cells["kuslice__wgate_1"].get_groups("leakage_power")) == 6


def test_each_specify_delay_is_the_named_table_entry():
    cells = committed("tt_025C_1v80")
    for name in characterise.CELLS:
        text = (ROOT / "cells" / f"{name}.v").read_text()
        assert "make views writes these delays from views/kuslice__tt_025C_1v80.lib" in text
        paths = dict(re.findall(r"\((\w+ => \w+)\) = \(([^)]*)\);", text))
        found = 0
        for pin in cells[name].get_groups("pin"):
            timings = pin.get_groups("timing")
            if not timings:
                continue
            output = str(pin.args[0]).strip('"')
            entries = {}
            for timing in timings:
                kind = str(timing["timing_type"]).strip('"')
                related = str(timing["related_pin"]).strip('"')
                if not timing.get_groups("cell_rise"):
                    continue
                for edge in ("rise", "fall"):
                    table = timing.get_group(f"cell_{edge}").get_array("values")
                    value = table[0][specify.SLEW_AT] if table.shape[0] == 1 else table[specify.SLEW_AT][specify.LOAD_AT]
                    entries[related, kind, edge] = max(0.0, value)
            for key, delays in paths.items():
                related, _, pin_name = key.split()
                if pin_name != output:
                    continue
                delays = [float(value) for value in delays.split(",")]
                if (related, "combinational", "rise") in entries:
                    expected = [entries[related, "combinational", edge] for edge in ("rise", "fall")]
                else:
                    on = [entries[related, "three_state_enable", edge] for edge in ("rise", "fall")]
                    off = [entries[related, "three_state_disable", edge] for edge in ("rise", "fall")]
                    expected = [on[0], on[1], off[0], on[0], off[1], on[1]]
                print(f"{name} ({key}) = {delays}")
                assert delays == pytest.approx(expected, abs=0.0005)
                found += 1
        assert found == len(paths) and found


def test_specify_block_is_rewritten_in_place(tmp_path):
    text = (ROOT / "cells" / "kuslice__latbit_1.v").read_text()
    delays = {("D", "Q"): {"combinational": {"rise": 0.1234, "fall": -0.002}}}
    written = specify.rewrite(text, delays, "views/x.lib")
    print(written[written.index("//", written.index("assign")):])
    assert "(D => Q) = (0.123, 0.000);" in written
    assert written.count("specify") == 2 and "$setuphold" not in written
    assert specify.rewrite(written, delays, "views/x.lib") == written
    with pytest.raises(specify.SpecifyError, match="expected one specify block, found 0"):
        specify.rewrite("module m; endmodule\n", delays, "views/x.lib")


# Hand checks against second simulations and hand calculations


def extracted(name):
    path = EXTRACTED / f"{name}.spice"
    assert path.is_file(), f"{path} missing: run make extract"
    return path


def run_deck(tmp_path, template, **values):
    assert shutil.which("ngspice"), "ngspice is not installed"
    values["models"] = characterise.models_path()
    deck = tmp_path / template
    deck.write_text(string.Template((CASES / template).read_text()).safe_substitute(values))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    print(f"running ngspice on {template}", flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    (tmp_path / "ngspice.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def kit_device(name, width, length):
    """toxe, cgso and cgdo of the kit's model bin for one device, read from the model file."""
    lines = (Path(os.environ["PDK_ROOT"]) / MODELS_FET).read_text().splitlines()
    start = next(at for at, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line))
    models, current = [], None
    for line in lines[start:]:
        if line.startswith(".ends"):
            break
        if line.startswith(".model"):
            current = []
            models.append(current)
        elif current is not None and line.startswith("+"):
            current.append(line[1:])
    for model in models:
        found = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", " ".join(model)))
        low, high = float(found["lmin"]), float(found["lmax"])
        narrow, wide = float(found["wmin"]), float(found["wmax"])
        if low <= length * 1.000001 and length < high and narrow <= width * 1.000001 and width < wide:
            overlap = [float(re.match(r"\{?([\d.eE+-]+)", found[key]).group(1)) for key in ("cgso", "cgdo")]
            return float(found["toxe"]), *overlap
    raise AssertionError(f"no model bin of {name} holds w={width} l={length}")


def test_nand3_input_capacitance_against_gate_area():
    netlist = extracted("kuslice__nand3_1").read_text()
    gate = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[2] == "A":
            parameters = dict(word.split("=") for word in words[6:])
            width, length = float(parameters["w"]) * 1e-6, float(parameters["l"]) * 1e-6
            toxe, cgso, cgdo = kit_device(words[5], width, length)
            area = EPSILON_OX / toxe * width * length
            gate += area + (cgso + cgdo) * width
            print(f"{words[0]} {words[5]}: {area * 1e15:.4f} fF over the gate, "
                  f"{(cgso + cgdo) * width * 1e15:.4f} fF of overlap")
    wiring = sum(float(words[3]) for words in map(str.split, netlist.splitlines())
                 if words and words[0].startswith("C") and "A" in words[1:3])
    hand = gate + wiring
    stated = float(pin_of(committed("tt_025C_1v80")["kuslice__nand3_1"], "A")["capacitance"]) * 1e-12
    ratio = stated / hand
    print(f"nand3_1 A: gates {gate * 1e15:.4f} fF + wiring {wiring * 1e15:.4f} fF = {hand * 1e15:.4f} fF by hand,"
          f" {stated * 1e15:.4f} fF in the tt Liberty, ratio {ratio:.3f}")
    assert 0.75 < ratio < 1.33


@pytest.fixture(scope="module")
def hand_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand_tt")
    cells = committed("tt_025C_1v80")
    load = cells["kuslice__nand3_1"]
    y = pin_of(load, "Y")
    lightest = next(timing for timing in y.get_groups("timing")
                    if str(timing["related_pin"]).strip('"') == "A").get_group("cell_rise").get_array("index_2")[0][0]
    ramp = characterise.ramp_time
    text = run_deck(folder, "hand_tt.sp", nand3=extracted("kuslice__nand3_1"), ebufn=extracted("kuslice__ebufn_2"),
                    energy_end=f"{100e-12 + ramp(0.01e-9):.6g}", energy_load=f"{lightest * 1e-12:.6g}",
                    disable_end=f"{100e-12 + ramp(0.05313e-9):.6g}")
    names = ["leak_kit", "leak_fine", "ioff", "cz0", "cz1", "qpwr", "qpb", "ystart", "yend", "iheld", "toff"]
    values = characterise.read_values(text, names, "hand_tt.sp")
    return values, cells, lightest * 1e-12


def test_leakage_of_one_state_at_both_gmin_values(hand_tt):
    values, cells, _ = hand_tt
    stated = next(float(group["value"]) for group in cells["kuslice__nand3_1"].get_groups("leakage_power")
                  if str(group["when"]).strip('"') == "A&B&C") * 1e-9
    estimate = 3 * 1.8 * values["ioff"]
    print(f"nand3_1 A=B=C=1 at tt: {values['leak_kit'] * 1e12:.3f} pW at gmin 1e-12, "
          f"{values['leak_fine'] * 1e12:.3f} pW at gmin 1e-15, {stated * 1e12:.3f} pW in the Liberty")
    print(f"three off pfet_01v8_hvt of 0.79 um: {estimate * 1e12:.3f} pW, cell over that {stated / estimate:.3f}")
    assert stated == pytest.approx(values["leak_fine"], rel=0.02)
    assert values["leak_kit"] > 1.5 * values["leak_fine"]
    assert 0.67 < stated / estimate < 1.5


def test_internal_energy_by_a_second_simulation(hand_tt):
    values, cells, load = hand_tt
    y = pin_of(cells["kuslice__nand3_1"], "Y")
    power = next(group for group in y.get_groups("internal_power") if str(group["related_pin"]).strip('"') == "A")
    stated = power.get_group("rise_power").get_array("values")[0][0] * 1e-12
    drawn = 1.8 * -(values["qpwr"] + values["qpb"])
    energy = drawn - load * 1.8 * (values["yend"] - values["ystart"])
    print(f"nand3_1 A fall to Y rise at 0.01 ns into {load * 1e15:.4g} fF: supplies {drawn * 1e15:.4f} fJ,"
          f" less the load {energy * 1e15:.4f} fJ; Liberty {stated * 1e15:.4f} fJ")
    assert stated == pytest.approx(energy, rel=0.05)


def test_three_state_capacitance_by_ac_analysis(hand_tt):
    values, cells, _ = hand_tt
    z = pin_of(cells["kuslice__ebufn_2"], "Z")
    stated = float(z["capacitance"]) * 1e-12
    ac = (values["cz0"] + values["cz1"]) / 2
    print(f"ebufn_2 Z with the driver off: {values['cz0'] * 1e15:.4f} and {values['cz1'] * 1e15:.4f} fF by AC at"
          f" 0.9 V, {stated * 1e15:.4f} fF charge over swing in the Liberty")
    assert 0.8 < stated / ac < 1.25


def test_disable_delay_by_a_second_simulation(hand_tt):
    values, cells, _ = hand_tt
    z = pin_of(cells["kuslice__ebufn_2"], "Z")
    disable = next(timing for timing in z.get_groups("timing")
                   if str(timing["timing_type"]).strip('"') == "three_state_disable")
    stated = disable.get_group("cell_rise").get_array("values")[0][2] * 1e-9
    delay = values["toff"] - (100e-12 + characterise.ramp_time(0.05313e-9) / 2)
    print(f"ebufn_2 TE_B rise, Z from 0 to z at 0.05313 ns: {values['iheld'] * 1e6:.2f} uA before the edge,"
          f" a tenth of it {delay * 1e12:.2f} ps after TE_B's middle; Liberty {stated * 1e12:.2f} ps")
    assert abs(stated - delay) < max(1e-12, 0.05 * abs(delay))


def test_max_capacitance_gives_the_top_slew(tmp_path):
    cell = committed("ss_125C_1v80")["kuslice__nand3_1"]
    load = float(pin_of(cell, "Y")["max_capacitance"]) * 1e-12
    text = run_deck(tmp_path, "max_capacitance.sp", nand3=extracted("kuslice__nand3_1"), load=f"{load:.6g}")
    names = [f"slew_{pin}_{edge}" for pin in "abc" for edge in ("rise", "fall")]
    slews = characterise.read_values(text, names, "max_capacitance.sp")
    slowest = max(slews, key=slews.get)
    print(f"nand3_1 Y at ss_125C_1v80 into {load * 1e15:.4g} fF: " +
          ", ".join(f"{name} {value * 1e9:.4f} ns" for name, value in slews.items()))
    assert slews[slowest] == pytest.approx(1.5e-9, rel=0.05)
