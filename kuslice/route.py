# Routed block: OpenROAD, GDS and picture

import argparse
import collections
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as kdb

from . import pin_access

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "block" / "route.tcl"
TECH_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
TIMEOUT = 1800
THREADS = 2

# LEF/DEF layers that the block may use, by the kuslice layer map row
ROUTING = {"li1": "li1", "mcon": "mcon", "met1": "met1", "via": "via", "met2": "met2", "via2": "via2",
           "met3": "met3", "via3": "via3", "met4": "met4", "via4": "via4", "met5": "met5"}
DEF_LAYER = re.compile(r"\b(li1|mcon|met\d|via\d?)\b")
ERROR = re.compile(r"^\[ERROR [A-Z]+-\d+\].*$", re.M)
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.M)
WIRE = re.compile(r"^Total wire length = (\d+) um\.$", re.M)
CORE = re.compile(r"^block: core area ([\d.]+) um2$", re.M)
STEP = re.compile(r"^block: .*$", re.M)
DONE = "block: done"


class FlowError(Exception):
    """A flow step that failed, or whose output could not be read."""


# OpenROAD


def check_log(text):
    """The figures of a finished route log; any error, violation or missing step fails."""
    errors = ERROR.findall(text)
    if errors:
        raise FlowError(f"OpenROAD reported {errors[0]}")
    if DONE not in text:
        raise FlowError("the route log ends before the script's last step")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the route log has no detailed routing summary")
    if int(counts[-1]):
        raise FlowError(f"detailed routing ended with {counts[-1]} violations")
    lengths = WIRE.findall(text)
    if not lengths:
        raise FlowError("the route log gives no wire length")
    core = CORE.search(text)
    if not core:
        raise FlowError("the route log gives no core area")
    return {"wire_um": int(lengths[-1]), "core_um2": float(core.group(1)), "steps": STEP.findall(text)}


def check_drc_report(path):
    if not path.is_file():
        raise FlowError(f"{path}: the detailed router wrote no violation report")
    if path.read_text().strip():
        raise FlowError(f"{path}: the detailed router left violations")


def kit_path(variable, relative):
    try:
        return pin_access.kit_file(variable, relative)
    except pin_access.RunError as error:
        raise FlowError(str(error)) from None


def run_openroad(out, netlist):
    openroad = shutil.which("openroad")
    if not openroad:
        raise FlowError("openroad is not on PATH")
    kit_path("PDK_ROOT", TECH_LEF)
    kit_path("FLOW_HOME", "platforms/sky130hd/make_tracks.tcl")
    log = out / "route.log"
    environment = dict(os.environ, BLOCK_ROOT=str(ROOT), BLOCK_NETLIST=str(netlist), BLOCK_OUT=str(out))
    with log.open("w") as handle:
        try:
            result = subprocess.run([openroad, "-exit", "-no_init", "-threads", str(THREADS), str(SCRIPT)],
                                    stdout=handle, stderr=subprocess.STDOUT, env=environment, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"openroad ran longer than {TIMEOUT} s, see {log}") from None
    text = log.read_text(errors="replace")
    for line in STEP.findall(text):
        print(line, flush=True)
    if result.returncode:
        errors = ERROR.findall(text)
        raise FlowError(f"openroad exited with {result.returncode}"
                        f" ({errors[0] if errors else 'no error line'}), see {log}")
    figures = check_log(text)
    check_drc_report(out / "route_drc.rpt")
    return figures


def cell_counts(def_text):
    """The count of each cell type in the routed DEF."""
    components = re.search(r"^COMPONENTS \d+ ;\n(.*?)^END COMPONENTS", def_text, re.M | re.S)
    if not components:
        raise FlowError("the routed DEF has no COMPONENTS section")
    cells = collections.Counter(re.findall(r"^\s*- \S+ (\S+)", components.group(1), re.M))
    if not cells:
        raise FlowError("the routed DEF places no cell")
    return dict(sorted(cells.items()))


# GDS


def map_text(layers):
    """A KLayout LEF/DEF layer map from the kuslice layer map."""
    lines = []
    for lef_name, row in ROUTING.items():
        gds = layers[row]["gds"]
        lines.append(f"{lef_name} NET,SPNET,VIA,FILL {gds[0]} {gds[1]}")
        if f"{row}_pin" in layers:
            pin, label = layers[f"{row}_pin"]["gds"], layers[f"{row}_label"]["gds"]
            lines.append(f"{lef_name} PIN {pin[0]} {pin[1]}")
            lines.append(f"NAME {lef_name}/PIN {label[0]} {label[1]}")
    boundary = layers["boundary"]["gds"]
    lines.append(f"DIEAREA ALL {boundary[0]} {boundary[1]}")
    return "\n".join(lines) + "\n"


def check_def_layers(def_text):
    """Refuse a DEF with a layer that the layer map leaves out, which KLayout would drop."""
    unknown = sorted(set(DEF_LAYER.findall(def_text)) - set(ROUTING))
    if unknown:
        raise FlowError(f"the routed DEF uses {', '.join(unknown)}, which the GDS layer map leaves out")


def stream_gds(def_path, lef_paths, gds_folder, out):
    check_def_layers(def_path.read_text())
    layers = tomllib.loads((ROOT / "data" / "layers.toml").read_text())
    map_file = out.with_suffix(".map")
    map_file.write_text(map_text(layers))

    # Put the cells' own GDS behind the LEF macros
    macros = kdb.Layout()
    cells = sorted(gds_folder.glob("*.gds"))
    if not cells:
        raise FlowError(f"{gds_folder} holds no cell GDS")
    for path in cells:
        macros.read(str(path))
    options = kdb.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(map_file)
    config.lef_files = [str(path) for path in lef_paths]
    config.macro_resolution_mode = 2
    config.macro_layouts = [macros]
    layout = kdb.Layout()
    layout.read(str(def_path), options)

    # Every placed cell must come from our GDS, not from a LEF abstract
    for cell in layout.each_cell():
        if cell.name.startswith("kuslice__") and macros.cell(cell.name) is None:
            raise FlowError(f"{cell.name} has no GDS in {gds_folder}")
    layout.write(str(out))
    return out


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(str(png), 1600, 1600)
    return png


# Command


def main(argv=None):
    parser = argparse.ArgumentParser(description="place and route the kuslice block and stream its GDS")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "block")
    parser.add_argument("--netlist", type=Path, default=ROOT / "flow" / "block" / "block.v")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "gds", help="folder of the cells' GDS")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    started = time.monotonic()
    try:
        out.mkdir(parents=True, exist_ok=True)
        for name in ("block.odb", "block.def", "block.gds", "block.png", "route_drc.rpt"):
            (out / name).unlink(missing_ok=True)
        figures = run_openroad(out, args.netlist.resolve())
        cells = cell_counts((out / "block.def").read_text())
        lefs = [kit_path("PDK_ROOT", TECH_LEF), ROOT / "views" / "kuslice.lef"]
        stream_gds(out / "block.def", lefs, args.gds.resolve(), out / "block.gds")
        picture(out / "block.gds", out / "block.png")
    except FlowError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    print(f"block: core area {figures['core_um2']:.1f} um2, wire length {figures['wire_um']} um")
    print("block: cells " + ", ".join(f"{name} {count}" for name, count in cells.items()))
    print(f"block: wrote {out / 'block.gds'} and {out / 'block.png'} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
