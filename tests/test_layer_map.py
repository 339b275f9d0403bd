# Layer map tests

import json
import os
import re
import tomllib
from pathlib import Path

import pytest

from kuslice.geometry import LAYER_MAP, Cell, LayerMapError, load_layers


def read_rows():
    with open(LAYER_MAP, "rb") as handle:
        return tomllib.load(handle)


def write_rows(path, rows):
    lines = []
    for name, row in rows.items():
        lines.append(f"[{name}]")
        lines.extend(f"{key} = {json.dumps(value)}" for key, value in row.items())
        lines.append("")
    path.write_text("\n".join(lines))
    return path


def gdsii_section():
    """Layer blocks of the gdsii cifoutput style: (name, calma pair, squares-grid values)."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    tech = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    if not tech.exists():
        pytest.fail(f"{tech} not found")
    print(f"reading the gdsii style of {tech}")

    # Collect the lines of the gdsii style, up to the next style or the section end
    section = None
    in_cifoutput = False
    for line in tech.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if not in_cifoutput:
            in_cifoutput = words == ["cifoutput"]
            continue
        if words[0] == "end" and not line[0].isspace():
            break
        if words[0] == "style":
            if section is not None:
                break
            if words[1:2] == ["gdsii"]:
                section = []
            continue
        if section is not None:
            section.append(words)
    if not section:
        pytest.fail(f"{tech} has no gdsii style in its cifoutput section")

    # Group operations under each layer line
    blocks = []
    for words in section:
        if words[0] in ("layer", "templayer"):
            blocks.append({"name": words[1], "calma": None, "squares": None})
        elif blocks and words[0] == "calma":
            blocks[-1]["calma"] = (int(words[1]), int(words[2]))
        elif blocks and words[0] == "squares-grid":
            blocks[-1]["squares"] = tuple(int(word) for word in words[1:4])
    return [block for block in blocks if block["calma"]]


def test_every_row_complete():
    rows = read_rows()
    layers = load_layers()
    assert set(layers) == set(rows)
    for name, layer in layers.items():
        print(f"checking {name}: {layer.kit} {layer.gds} {layer.magic}")
        assert layer.kit and layer.magic
        assert len(layer.gds) == 2 and all(isinstance(number, int) for number in layer.gds)


def test_unknown_layer_refused():
    print("drawing on an unknown layer")
    with pytest.raises(LayerMapError):
        Cell("bad").rect("met9", 0, 0, 10, 10)


def drop(key):
    def change(rows, name):
        del rows[name][key]
    return change


def set_value(key, value):
    def change(rows, name):
        rows[name][key] = value
    return change


@pytest.mark.parametrize("name, change, reason", [
    ("nwell", drop("gds"), "has no gds"),
    ("met1", drop("magic"), "has no magic"),
    ("li1", set_value("purpose", "paint"), "unknown purpose"),
    ("mcon", drop("residues"), "names no residues"),
    ("via", set_value("residues", ["met1", "met9"]), "unknown residue met9"),
], ids=["no gds", "no magic", "bad purpose", "no residues", "unknown residue"])
def test_broken_map_refused(tmp_path, name, change, reason):
    rows = read_rows()
    change(rows, name)
    path = write_rows(tmp_path / "layers.toml", rows)
    print(f"loading a map where {name} {reason}")
    with pytest.raises(LayerMapError, match=re.escape(str(path)) + ".*" + reason):
        load_layers(path)


def test_missing_map_refused(tmp_path):
    path = tmp_path / "missing.toml"
    print("loading a missing map")
    with pytest.raises(LayerMapError, match=re.escape(str(path))):
        load_layers(path)


def test_cuts_match_tech():
    blocks = gdsii_section()
    for name, layer in load_layers().items():
        if layer.purpose != "contact":
            continue
        grids = {block["squares"] for block in blocks if block["calma"] == layer.gds and block["squares"]}
        print(f"{name}: cut {layer.cut}, tech file {sorted(grids)} on {layer.gds}")
        assert grids == {layer.cut}


def test_gds_pairs_in_tech():
    pairs = {block["calma"] for block in gdsii_section()}
    for name, layer in load_layers().items():
        if layer.purpose == "unstreamed":
            continue
        print(f"{name}: calma {layer.gds[0]} {layer.gds[1]}")
        assert layer.gds in pairs, f"{name} {layer.gds} is not streamed by the gdsii style"


def test_missing_style_fails(tmp_path, monkeypatch):
    tech = tmp_path / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    tech.parent.mkdir(parents=True)
    tech.write_text("tech\n format 35\nend\n\ncifoutput\nstyle drc\n layer CONT allcont\n calma 66 44\nend\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    print("reading a tech file with no gdsii style")
    with pytest.raises(pytest.fail.Exception, match="no gdsii style"):
        gdsii_section()
