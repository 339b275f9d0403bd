# Cell view parsing

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from kuslice import pins

ROOT = Path(__file__).resolve().parents[1]
CELLS = tomllib.loads((ROOT / "signoff/kuslice.limits.toml").read_text())["library"]["cells"]
# Every pfet is the high-threshold device (architecture, row template)
DEVICES = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
}


def read_cdl(path):
    # Join continuation lines and drop comments, keeping PININFO
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        elif text and (not text.startswith("*") or text.upper().startswith("*.PININFO")):
            lines.append((number, text))
    return lines


@pytest.mark.parametrize("cell", CELLS)
def test_cdl(cell):
    check_cdl(cell, ROOT / "cells" / f"{cell}.cdl")


def test_cdl_standard_threshold_pfet_refused(tmp_path):
    text = (ROOT / "cells" / "kuslice__nand3_1.cdl").read_text()
    assert "sky130_fd_pr__pfet_01v8_hvt " in text
    path = tmp_path / "kuslice__nand3_1.cdl"
    path.write_text(text.replace("sky130_fd_pr__pfet_01v8_hvt ", "sky130_fd_pr__pfet_01v8 ", 1))
    with pytest.raises(AssertionError, match=r"device sky130_fd_pr__pfet_01v8\n"):
        check_cdl("kuslice__nand3_1", path)


def check_cdl(cell, path):
    print(f"reading {path.name}", flush=True)
    lines = read_cdl(path)

    # Check the subcircuit, its ports and their directions
    subckt = pins.read_cdl(path)
    assert list(subckt) == [cell], f"{path.name}: subckt {list(subckt)}"
    ports = subckt[cell]
    assert sum(text.upper() == ".ENDS" for _, text in lines) == 1, f"{path.name}: no single .ENDS"

    # Check every device line
    devices = 0
    for number, text in lines:
        if text.startswith((".", "*")):
            continue
        fields = text.split()
        assert fields[0].upper().startswith("X") and len(fields) >= 6, f"{path.name}:{number}: {text}"
        assert fields[5] in DEVICES, f"{path.name}:{number}: device {fields[5]}"
        parameters = dict(field.split("=", 1) for field in fields[6:])
        for key in ("w", "l"):
            assert float(parameters.get(key, 0)) > 0, f"{path.name}:{number}: no {key}"
        devices += 1
    print(f"{cell}: {len(ports)} ports, {devices} devices", flush=True)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]], ids=["logic", "power"])
def test_verilog(cell, defines):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    path = ROOT / "cells" / f"{cell}.v"
    print(f"compiling {path.name} {' '.join(defines)}", flush=True)

    # Compile with the cell as the only top
    result = subprocess.run(
        [iverilog, "-g2012", "-Ttyp", *defines, "-s", cell, "-o", "/dev/null", str(path)],
        capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, f"{path.name}: {result.stderr}"
    assert re.search(rf"^module\s+{cell}\b", path.read_text(), re.M), f"{path.name}: no module {cell}"
