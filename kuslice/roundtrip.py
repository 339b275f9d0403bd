# Round trip through Magic

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from .geometry import LAYERS

MAGIC_TIMEOUT = 300


class ToolError(RuntimeError):
    pass


def magic_rc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.exists():
        raise ToolError(f"{path}: Magic start-up file not found")
    return path


def run_magic(script, workdir):
    """Run a Magic Tcl script in batch mode and fail on any error or crash."""
    if shutil.which("magic") is None:
        raise ToolError("magic is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "run.tcl").write_text(script + "\nquit -noprompt\n")
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magic_rc()), "run.tcl"],
                                cwd=workdir, capture_output=True, text=True, timeout=MAGIC_TIMEOUT,
                                stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired as error:
        raise ToolError(f"Magic timed out in {workdir}") from error
    log = result.stdout + result.stderr
    (workdir / "magic.out").write_text(log)
    if result.returncode != 0:
        raise ToolError(f"Magic exited with {result.returncode} in {workdir}")
    # Magic goes on after a failed load with a new empty cell, so catch that too
    for line in log.splitlines():
        if (line.startswith("Error") or "couldn't read" in line or "couldn't be read" in line
                or "invalid command" in line or line.startswith("Creating new cell")):
            raise ToolError(f"Magic: {line} (in {workdir})")
    return log


def stream_mag(mag_dir, cell, out_gds, workdir):
    """Have Magic read CELL.mag and write GDS with the sky130A tech file."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for mag in Path(mag_dir).glob("*.mag"):
        shutil.copy(mag, workdir / mag.name)
    run_magic(f"gds library false\nload {cell}\ngds write {Path(out_gds).resolve()}", workdir)
    if not Path(out_gds).exists() or Path(out_gds).stat().st_size == 0:
        raise ToolError(f"Magic wrote no GDS for {cell}")
    return out_gds


def _top(layout, path):
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ToolError(f"{path}: expected one top cell, found {len(tops)}")
    return tops[0]


def read_layout(path):
    if not Path(path).exists():
        raise ToolError(f"{path}: GDS not found")
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, _top(layout, path)


def _layer_map(layout):
    return {(info.layer, info.datatype): index
            for index, info in ((index, layout.get_info(index)) for index in layout.layer_indexes())}


def _texts(cell, index, scale):
    found = []
    iterator = cell.begin_shapes_rec(index)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text():
            text = shape.text.transformed(iterator.trans())
            found.append((text.string, round(text.x * scale), round(text.y * scale)))
        iterator.next()
    return sorted(found)


def _shapes(cell, index):
    if index is None:
        return kdb.Region()
    iterator = cell.begin_shapes_rec(index)
    iterator.shape_flags = kdb.Shapes.SPolygons | kdb.Shapes.SBoxes | kdb.Shapes.SPaths
    return kdb.Region(iterator)


def compare_gds(ours_path, theirs_path):
    """Differences between two GDS files: XOR area per layer and unequal labels."""
    ours, our_top = read_layout(ours_path)
    theirs, their_top = read_layout(theirs_path)
    if our_top.name != their_top.name:
        return [f"top cell {our_top.name} against {their_top.name}"]
    our_layers = _layer_map(ours)
    their_layers = _layer_map(theirs)
    scale = theirs.dbu / ours.dbu
    differences = []
    for key in sorted(set(our_layers) | set(their_layers)):
        mine = _shapes(our_top, our_layers.get(key))
        other = _shapes(their_top, their_layers.get(key))
        other = other.transformed(kdb.ICplxTrans(scale))
        xor = mine ^ other
        if not xor.is_empty():
            box = xor.bbox()
            differences.append(f"layer {key[0]}/{key[1]}: XOR area {xor.area()} units^2 within "
                               f"({box.left}, {box.bottom}) to ({box.right}, {box.top})")
        my_texts = _texts(our_top, our_layers[key], 1) if key in our_layers else []
        their_texts = _texts(their_top, their_layers[key], scale) if key in their_layers else []
        if my_texts != their_texts:
            differences.append(f"layer {key[0]}/{key[1]}: labels {my_texts} against {their_texts}")
    return differences


DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)\s+(.*)$")


def extract_devices(source, cell, workdir):
    """Devices that Magic extracts from a .mag folder or a GDS file."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    source = Path(source)
    if source.is_dir():
        for mag in source.glob("*.mag"):
            shutil.copy(mag, workdir / mag.name)
        read = ""
    else:
        read = f"gds read {source.resolve()}\n"
    run_magic(f"{read}load {cell}\nextract no all\nextract all\next2spice lvs\n"
              f"ext2spice -o {cell}.spice", workdir)
    netlist = workdir / f"{cell}.spice"
    if not netlist.exists():
        raise ToolError(f"Magic wrote no netlist for {cell} in {workdir}")
    devices = []
    text = netlist.read_text().replace("\n+", " ")
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        match = DEVICE.match(line)
        if not match:
            raise ToolError(f"{netlist}: unparsed device line: {line}")
        drain, gate, source_net, bulk, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        devices.append((model, gate, tuple(sorted((drain, source_net))), bulk,
                        params.get("w"), params.get("l")))
    return sorted(devices)


def round_trip(cell, mag_dir, ours_gds, workdir):
    """Every difference between our GDS and Magic's, and between their devices."""
    workdir = Path(workdir)
    theirs = workdir / f"{cell}.magic.gds"
    stream_mag(mag_dir, cell, theirs, workdir / "stream")
    differences = compare_gds(ours_gds, theirs)
    from_mag = extract_devices(mag_dir, cell, workdir / "extract_mag")
    from_gds = extract_devices(ours_gds, cell, workdir / "extract_gds")
    if from_mag != from_gds:
        only_mag = sorted(set(from_mag) - set(from_gds))
        only_gds = sorted(set(from_gds) - set(from_mag))
        differences.append(f"devices from the .mag only: {only_mag}; from our GDS only: {only_gds}")
    return differences


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="round trip of kuslice cells through Magic")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    build = Path(args.build)
    failed = 0
    for cell in args.cells:
        print(f"round trip {cell}", flush=True)
        differences = round_trip(cell, build / "mag", build / "gds" / f"{cell}.gds", build / "roundtrip" / cell)
        for line in differences:
            print(f"  {line}")
        print(f"  {'empty' if not differences else 'DIFFERENT'}", flush=True)
        failed += bool(differences)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
