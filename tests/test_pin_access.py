# OpenROAD pin access of the cells

from pathlib import Path

import pytest

from kuslice import pin_access

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pin_access"
BLOCKED_LEF = CASES / "nand3_blocked.lef"
BLOCKED = "case_nand3_1_blocked"


def case(name):
    return (CASES / name).read_text()


def blocked_placements():
    sites, macros = pin_access.read_lef(BLOCKED_LEF)
    return pin_access.place(macros, BLOCKED, sites["kuslice_site"][1]), macros


def show(result):
    for line in pin_access.summary(result):
        print(f"  {line}")


# Runs of OpenROAD


def test_library_has_pin_access(tmp_path):
    print("running pin access on views/kuslice.lef")
    result = pin_access.check(ROOT / "views" / "kuslice.lef", tmp_path)
    show(result)
    assert result.failures == []


def test_blocked_pin_fails(tmp_path, capsys):
    print(f"running the command on {BLOCKED_LEF.name}, where a met1 obstruction covers pin B")
    status = pin_access.main(["--lef", str(BLOCKED_LEF), "--neighbour", BLOCKED, "--out", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    failed = [line for line in output.splitlines() if line.startswith("FAIL ")]
    assert status == 1 and failed
    assert all(line.startswith(f"FAIL {BLOCKED} B on {BLOCKED}_") and "DRT-0073" in line for line in failed)
    assert all(f"{BLOCKED} {pin}: " in output for pin in ("A", "C", "Y"))


# Saved logs. no_access.txt and complete.txt are the two runs of the blocked case, and lef_error.txt is a
# run on a copy of its LEF with one semicolon removed.


def test_log_with_no_access_names_pin():
    placements, macros = blocked_placements()
    log = pin_access.read_log(case("no_access.txt"))
    print(f"no_access.txt: {log.no_access}")
    assert pin_access.run_failure(log, 1) is None
    failures = pin_access.access_failures(log, placements, macros)
    named = [(cell, pin, instance) for cell, pin, instance, reason in failures if "DRT-0073" in reason]
    assert named and all(cell == BLOCKED and pin == "B" and instance.startswith(f"{BLOCKED}_")
                         for cell, pin, instance in named)


def test_log_with_other_error_fails():
    log = pin_access.read_log(case("lef_error.txt"))
    problem = pin_access.run_failure(log, 1)
    print(f"lef_error.txt: {problem}")
    assert "[ERROR ODB-0292]" in problem


@pytest.mark.parametrize("name, text", [
    ("empty", ""),
    ("cut before the report", case("complete.txt").split("access_classes")[0]),
    ("cut before the last line", case("complete.txt").replace(pin_access.DONE, "")),
])
def test_cut_off_log_fails(name, text):
    problem = pin_access.run_failure(pin_access.read_log(text), 0)
    print(f"{name}: {problem}")
    assert problem and "cut off" in problem


@pytest.mark.parametrize("count, fails", [(1, False), (0, True)])
def test_access_point_count_decides(count, fails):
    placements, macros = blocked_placements()
    text = case("complete.txt")
    line = next(line for line in text.splitlines() if line.startswith(f"access_points {BLOCKED} A "))
    log = pin_access.read_log(text.replace(line, f"access_points {BLOCKED} A {count}"))
    assert pin_access.run_failure(log, 0) is None
    failures = pin_access.access_failures(log, placements, macros, {(BLOCKED, "B")})
    print(f"A with {count} access points: {failures}")
    assert failures == ([(BLOCKED, "A", "-", "pin access stored no access point")] if fails else [])


def test_instance_without_preferred_point_fails():
    placements, macros = blocked_placements()
    instance = placements[1].instance
    line = f"preferred_access {instance} {BLOCKED} Y 1"
    assert line in case("complete.txt")
    text = case("complete.txt").replace(line, line[:-1] + "0")
    failures = pin_access.access_failures(pin_access.read_log(text), placements, macros, {(BLOCKED, "B")})
    print(f"{instance} Y with no preferred point: {failures}")
    assert failures == [(BLOCKED, "Y", instance, "no preferred access point")]


# Setup errors


def test_missing_openroad_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status = pin_access.main(["--lef", str(BLOCKED_LEF), "--neighbour", BLOCKED, "--out", str(tmp_path / "run")])
    error = capsys.readouterr().err
    print(error)
    assert status == 2 and "openroad is not on PATH" in error


def test_missing_lef_fails(tmp_path, capsys):
    status = pin_access.main(["--lef", str(tmp_path / "absent.lef"), "--out", str(tmp_path / "run")])
    error = capsys.readouterr().err
    print(error)
    assert status == 2 and "absent.lef: LEF not found" in error
