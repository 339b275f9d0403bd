# Routed block flow

import re
from pathlib import Path

import pytest

from kuslice import route
from kuslice.geometry import load_layers

CASES = Path(__file__).resolve().parent / "cases" / "route"


def log_text():
    return (CASES / "route_ok.txt").read_text()


def test_clean_log_passes():
    figures = route.check_log(log_text())
    print(figures)
    assert figures["wire_um"] == 1151 and figures["core_um2"] == pytest.approx(1313.8)
    assert figures["steps"][-1] == "block: done"


@pytest.mark.parametrize("change, message", [
    (lambda text: text + "[ERROR DRT-0073] No access point for u1/D (kuslice__latbit_1).\n", "DRT-0073"),
    (lambda text: text + "[ERROR GRT-0118] Routing congestion too high.\n", "GRT-0118"),
    (lambda text: text.replace("block: done\n", ""), "ends before"),
    (lambda text: text.replace("Number of violations = 0.", "Number of violations = 2."), "2 violations"),
    (lambda text: re.sub(r"^\[INFO DRT-0199\].*\n", "", text, flags=re.M), "no detailed routing summary"),
    (lambda text: re.sub(r"^Total wire length.*\n", "", text, flags=re.M), "no wire length"),
    (lambda text: text.replace("block: core area 1313.8 um2\n", ""), "no core area"),
    (lambda text: "", "ends before"),
], ids=["drt_error", "other_error", "cut_off", "violations_left", "no_summary", "no_wire", "no_core", "empty"])
def test_bad_log_fails(change, message):
    with pytest.raises(route.FlowError, match=message):
        route.check_log(change(log_text()))


def test_violation_report(tmp_path):
    report = tmp_path / "route_drc.rpt"
    with pytest.raises(route.FlowError, match="no violation report"):
        route.check_drc_report(report)
    report.write_text("violation type: Short\n  srcs: net1 net2\n")
    with pytest.raises(route.FlowError, match="left violations"):
        route.check_drc_report(report)
    report.write_text("")
    route.check_drc_report(report)


def test_layer_map_by_hand():
    rows = {name: {"gds": list(layer.gds)} for name, layer in load_layers().items()}
    lines = route.map_text(rows).splitlines()
    print("\n".join(lines))
    assert "met1 NET,SPNET,VIA,FILL 68 20" in lines
    assert "mcon NET,SPNET,VIA,FILL 67 44" in lines
    assert "met3 PIN 70 16" in lines and "NAME met3/PIN 70 5" in lines
    assert "met4 PIN 71 16" in lines
    assert "DIEAREA ALL 235 4" in lines


def test_def_layers():
    route.check_def_layers("- VPWR ( PIN VPWR ) + ROUTED met4 1600 + SHAPE STRIPE ( 100 200 ) ( 100 900 )\n")
    with pytest.raises(route.FlowError, match="met6"):
        route.check_def_layers("+ ROUTED met6 1600 ( 100 200 ) ( 100 900 )\n")


def test_cell_counts():
    text = ("COMPONENTS 3 ;\n    - u1 kuslice__nand3_1 + PLACED ( 0 0 ) N ;\n"
            "    - u2 kuslice__latbit_1 + PLACED ( 0 0 ) FS ;\n    - u3 kuslice__nand3_1 + PLACED ( 0 0 ) N ;\n"
            "END COMPONENTS\n")
    assert route.cell_counts(text) == {"kuslice__latbit_1": 1, "kuslice__nand3_1": 2}
    with pytest.raises(route.FlowError, match="no COMPONENTS"):
        route.cell_counts("NETS 0 ;\nEND NETS\n")
    with pytest.raises(route.FlowError, match="places no cell"):
        route.cell_counts("COMPONENTS 0 ;\nEND COMPONENTS\n")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(route.FlowError, match="openroad is not on PATH"):
        route.run_openroad(tmp_path, tmp_path / "block.v")
