# Pin agreement across CDL, Verilog, LEF and Liberty

import shutil
import tomllib
from pathlib import Path

import pytest

from kuslice import pins

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pins"
CASE_CELLS = ["case_nand2_1", "case_ebuf_1"]
LIBRARY_CELLS = tomllib.loads((ROOT / "signoff/kuslice.limits.toml").read_text())["library"]["cells"]


def pending_rows():
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def check_case(folder):
    return pins.check_library(CASE_CELLS, folder / "{cell}.cdl", folder / "{cell}.v", folder / "cases.lef",
                              [folder / "cases.lib"])


def apply_edits(folder, edits):
    for edit in edits:
        path = folder / edit[0]
        if len(edit) == 1:
            path.unlink()
            continue
        text = path.read_text()
        assert edit[1] in text, f"case edit does not apply to {edit[0]}: {edit[1]!r}"
        path.write_text(text.replace(edit[1], edit[2], 1))


CASE_LIST = tomllib.loads((CASES / "cases.toml").read_text())["case"]


def test_base_case_agrees():
    print("checking the base case")
    assert check_case(CASES / "base") == []


@pytest.mark.parametrize("case", CASE_LIST, ids=[case["name"] for case in CASE_LIST])
def test_case_fails(case, tmp_path):
    folder = tmp_path / "views"
    shutil.copytree(CASES / "base", folder)
    apply_edits(folder, case["edits"])
    print(f"case {case['name']}: expecting {case['kind']} with {case['expect']}")
    if case["kind"] == "error":
        with pytest.raises(pins.ViewError) as raised:
            check_case(folder)
        print(f"  {raised.value}")
        for word in case["expect"]:
            assert word in str(raised.value)
    else:
        problems = check_case(folder)
        for line in problems:
            print(f"  {line}")
        assert any(all(word in line for word in case["expect"]) for line in problems)


def test_command_fails_on_disagreement(tmp_path, capsys):
    folder = tmp_path / "views"
    shutil.copytree(CASES / "base", folder)
    apply_edits(folder, [["cases.lib", 'direction : "input";', 'direction : "output";']])
    status = pins.main([*CASE_CELLS, "--cdl", str(folder / "{cell}.cdl"), "--verilog", str(folder / "{cell}.v"),
                        "--lef", str(folder / "cases.lef"), "--liberty", str(folder / "cases.lib")])
    output = capsys.readouterr().out
    print(output)
    assert status == 1 and "pin A has different directions" in output


def test_command_fails_on_missing_view(tmp_path):
    status = pins.main(["case_nand2_1", "--cdl", str(tmp_path / "{cell}.cdl"), "--lef", str(tmp_path / "x.lef"),
                        "--liberty", str(tmp_path / "x.lib")])
    assert status == 2


# The library's own views


@pytest.mark.parametrize("cell", LIBRARY_CELLS)
def test_library_pins_agree(cell):
    liberty = sorted((ROOT / "views").glob("kuslice__*.lib"))
    assert len(liberty) == 3, f"expected a Liberty file for each of the three corners, found {len(liberty)}"
    problems = pins.check_library([cell], ROOT / "cells" / "{cell}.cdl", ROOT / "cells" / "{cell}.v",
                                  ROOT / "views" / "kuslice.lef", liberty)
    for line in problems:
        print(line)
    row = pending_rows().get(f"views:pins:agreement:{cell}")
    if row is not None:
        assert problems, f"views:pins:agreement:{cell} is pending but its pins agree, so the row must go"
        pytest.xfail(f"listed on signoff/pending: {row}")
    assert problems == []
