# Design rule table

import argparse
import json
import os
import re
import sys
import tomllib
from fractions import Fraction
from functools import cache
from pathlib import Path

from .geometry import UNITS_PER_UM

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "data" / "rules.toml"
TECH_IN_KIT = Path("sky130A") / "libs.tech" / "magic" / "sky130A.tech"
STYLE = "drc"
VARIANT = "(full)"

# Field roles of each drc directive, one layout for each accepted length
DISTANCE_RULES = {
    "width": [("layers", "value", "why")],
    "spacing": [
        ("layers", "layers", "value", "option", "why"),
        ("layers", "layers", "value", "option", "layers", "why"),
    ],
    "widespacing": [
        ("layers", "width", "layers", "value", "option", "why"),
        ("layers", "width", "runlength", "layers", "value", "option", "why"),
    ],
    "surround": [("layers", "layers", "value", "option", "why")],
    "overhang": [("layers", "layers", "value", "why")],
    "extend": [
        ("layers", "layers", "value", "why"),
        ("layers", "layers", "value", "option", "why"),
    ],
    "area": [("layers", "area", "width", "why")],
    "maxwidth": [("layers", "value", "why"), ("layers", "value", "option", "why")],
    "edge": [
        ("layers", "layers", "value", "layers", "layers", "corner", "why"),
        ("layers", "layers", "value", "layers", "layers", "corner", "why", "plane"),
    ],
    "off_grid": [("layers", "value", "why")],
    "rectangle": [("layers", "value", "option", "why")],
    "cifwidth": [("layers", "value", "why")],
    "cifspacing": [("layers", "layers", "value", "option", "why")],
    "cifarea": [("layers", "area", "width", "why")],
    "cifmaxwidth": [("layers", "value", "option", "why")],
}
DISTANCE_RULES["edge4way"] = DISTANCE_RULES["edge"]

OTHER_RULES = {
    "angles": [("layers", "angle", "why")],
    "rect_only": [("layers", "why")],
    "exact_overlap": [("layers",)],
    "no_overlap": [("layers", "layers")],
    "option": [("option",)],
    "stepsize": [("step",)],
    "cifstyle": [("style",)],
}

NUMBERS = {"value", "area", "width", "runlength", "corner", "angle", "step"}
LENGTHS = ("width", "runlength", "corner")

# CIF scalefactor units in nm
CIF_UNITS = {"nanometers": Fraction(1), "angstroms": Fraction(1, 10)}
CENTIMICRON = Fraction(10)

RULE_NAME = re.compile(r"\(([^()]*)\)\s*$")
TOKEN = re.compile(r'"[^"]*"?|[^\s"]+')


class TechError(ValueError):
    pass


class RuleError(ValueError):
    pass


def default_tech():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set, so the sky130A tech file cannot be found")
    return Path(root) / TECH_IN_KIT


def tech_label(path):
    root = os.environ.get("PDK_ROOT")
    if root and Path(path).resolve() == (Path(root) / TECH_IN_KIT).resolve():
        return "$PDK_ROOT/" + TECH_IN_KIT.as_posix()
    return Path(path).name


def statements(path):
    """Logical lines of a tech file as (first line number, tokens)."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TechError(f"{path}: tech file not found") from None

    pending = ""
    start = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not pending:
            start = number
            if line.lstrip().startswith("#"):
                continue
        stripped = line.rstrip()
        if stripped.endswith("\\"):
            pending += stripped[:-1] + " "
            continue
        logical = pending + line
        pending = ""

        # Keep an unclosed quote to the end of the line, as Magic reads it,
        # because two rect_only messages in sky130A.tech lack the closing quote.
        tokens = TOKEN.findall(logical)
        if tokens:
            yield start, tokens
    if pending:
        raise TechError(f"{path}:{start}: continuation runs past the end of the file")


def unquote(token):
    if token.startswith('"'):
        return token[1:-1] if len(token) > 1 and token.endswith('"') else token[1:]
    return token


def cif_scale(tokens, path, number):
    """Size in nm of one unit of a cifoutput scalefactor line."""
    if len(tokens) < 2 or not tokens[1].isdigit():
        raise TechError(f"{path}:{number}: cannot read scalefactor line")
    unit = CIF_UNITS.get(tokens[-1], CENTIMICRON)
    return int(tokens[1]) * unit


def fields(keyword, tokens, path, number):
    layouts = DISTANCE_RULES.get(keyword) or OTHER_RULES.get(keyword)
    if layouts is None:
        raise TechError(f"{path}:{number}: unknown drc directive {keyword!r}")
    arguments = tokens[1:]
    matches = [layout for layout in layouts if len(layout) == len(arguments)]
    if not matches:
        counts = " or ".join(str(len(layout)) for layout in layouts)
        raise TechError(
            f"{path}:{number}: {keyword} takes {counts} arguments, found {len(arguments)}"
        )
    layout = matches[0]
    if keyword == "spacing" and len(arguments) == 6 and arguments[3] != "corner_ok":
        raise TechError(f"{path}:{number}: spacing with a third layer list needs corner_ok")

    record = {"layers": [], "options": []}
    for role, token in zip(layout, arguments):
        if role in NUMBERS:
            if not token.isdigit():
                raise TechError(f"{path}:{number}: {keyword} expects a number, found {token!r}")
            record[role] = int(token)
        elif role == "layers":
            record["layers"].append(token)
        elif role == "option":
            record["options"].append(token)
        else:
            record[role] = unquote(token)
    return record


def read_tech(path=None):
    """Rules of the drc(full) style as a table of plain values."""
    path = Path(path) if path else default_tech()
    section = None
    version = None
    cif_styles = {}
    cif_style = None
    lambda_nm = None
    drc_scale = Fraction(1)
    drc_cif_style = None
    seen_drc = False
    in_style = False
    active = False
    found_style = False
    rules = {}

    for number, tokens in statements(path):
        keyword = tokens[0]

        # Open and close sections
        if section is None:
            section = keyword
            seen_drc = seen_drc or section == "drc"
            continue
        if keyword == "end":
            section = None
            continue

        # Note the kit version and CIF scales
        if section == "version":
            if keyword == "version" and len(tokens) == 2:
                version = tokens[1]
            continue
        if section == "cifoutput":
            if keyword == "style":
                cif_style = tokens[1]
            elif keyword == "scalefactor" and cif_style not in cif_styles:
                cif_styles[cif_style] = cif_scale(tokens, path, number)
                lambda_nm = lambda_nm or cif_styles[cif_style]
            continue
        if section != "drc":
            continue

        # Select the style and its variants
        if keyword == "style":
            if len(tokens) == 2:
                styles = [tokens[1]]
            elif len(tokens) == 4 and tokens[2].startswith("variant"):
                styles = [tokens[1] + name.strip() for name in tokens[3].split(",")]
            else:
                raise TechError(f"{path}:{number}: cannot read style line")
            in_style = STYLE + VARIANT in styles
            found_style = found_style or in_style
            active = in_style
            continue
        if keyword.startswith("variant"):
            if len(tokens) != 2:
                raise TechError(f"{path}:{number}: variants takes one list")
            variants = [name.strip() for name in tokens[1].split(",")]
            active = in_style and ("*" in variants or VARIANT in variants)
            continue
        if keyword == "scalefactor":
            if len(tokens) not in (2, 3) or not all(token.isdigit() for token in tokens[1:]):
                raise TechError(f"{path}:{number}: cannot read scalefactor line")
            if in_style:
                drc_scale = Fraction(int(tokens[1]), int(tokens[2]) if len(tokens) == 3 else 1)
            continue

        # Read the rule, keeping only distance rules of the selected variant
        record = fields(keyword, tokens, path, number)
        if keyword == "cifstyle" and in_style:
            drc_cif_style = record["style"]
        if not active or keyword not in DISTANCE_RULES:
            continue

        # Skip maxwidth 0, which only asks that a derived layer be empty
        if keyword.endswith("maxwidth") and record["value"] == 0:
            continue

        match = RULE_NAME.search(record["why"])
        if not match:
            raise TechError(f"{path}:{number}: no rule name in {record['why']!r}")
        name = match.group(1).strip()

        # Convert to um
        if keyword.startswith("cif"):
            if drc_cif_style not in cif_styles:
                raise TechError(f"{path}:{number}: no cifoutput scale for cifstyle {drc_cif_style}")
            unit = cif_styles[drc_cif_style] / 1000
        else:
            if lambda_nm is None:
                raise TechError(f"{path}:{number}: drc rule before any cifoutput scalefactor")
            unit = lambda_nm / drc_scale / 1000

        entry = {"kind": keyword, "layers": record["layers"]}
        if "area" in record:
            entry["value"] = float(record["area"] * unit * unit)
        else:
            entry["value"] = float(record["value"] * unit)
        for key in LENGTHS:
            if key in record:
                entry[key] = float(record[key] * unit)
        if record["options"]:
            entry["options"] = record["options"]
        entry["message"] = record["why"]
        entry["line"] = number
        rules.setdefault(name, []).append(entry)

    if not seen_drc:
        raise TechError(f"{path}: no drc section")
    if not found_style:
        raise TechError(f"{path}: no drc style {STYLE}{VARIANT}")

    table = {"tech": tech_label(path)}
    if version:
        table["version"] = version
    table["style"] = STYLE + VARIANT
    table["rule"] = rules
    return table


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def render(table):
    source = table["tech"].rsplit("/", 1)[-1]
    lines = [f"# Generated by python3 -m kuslice.rules from {source}; do not edit", ""]
    lines += [f"{key} = {toml_value(table[key])}" for key in ("tech", "version", "style") if key in table]
    lines.append("")
    for name, entries in table["rule"].items():
        for entry in entries:
            lines.append(f"[[rule.{json.dumps(name)}]]")
            lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
            lines.append("")
    return "\n".join(lines)


def normal_types(layers):
    """Type names of a layer list, without plane, contact or negation marks."""
    names = re.sub(r"[~()]", "", layers).split(",")
    return {name.split("/")[0].lstrip("*") for name in names if name}


class Rules:
    def __init__(self, table):
        self.table = table
        self.rules = table["rule"]

    def names(self):
        return list(self.rules)

    # Layers match by position against the lists as written, so an alias such
    # as allfetsstd must be given by its own name and is never expanded.
    def instances(self, name, layers=None):
        if name not in self.rules:
            raise RuleError(f"unknown rule {name!r}")
        entries = self.rules[name]
        if layers is None:
            return entries
        chosen = []
        for entry in entries:
            if len(layers) > len(entry["layers"]):
                continue
            if all(
                wanted is None or normal_types(wanted) <= normal_types(written)
                for wanted, written in zip(layers, entry["layers"])
            ):
                chosen.append(entry)
        if not chosen:
            raise RuleError(f"no instance of rule {name!r} has layers {list(layers)}")
        return chosen

    def value(self, name, layers=None):
        """Value in um (um^2 for area rules) of a rule with one value."""
        entries = self.instances(name, layers)
        values = {entry["value"] for entry in entries}
        if len(values) > 1:
            choices = "; ".join(f"{entry['layers']} {entry['value']}" for entry in entries)
            raise RuleError(f"rule {name!r} has {len(values)} values, give layers to pick one: {choices}")
        return values.pop()

    def um(self, name, layers=None):
        return self.value(name, layers)

    def units(self, name, layers=None):
        """Value in 5 nm grid units (square units for area rules)."""
        entries = self.instances(name, layers)
        value = self.value(name, layers)
        scale = UNITS_PER_UM ** 2 if entries[0]["kind"].endswith("area") else UNITS_PER_UM
        units = Fraction(repr(value)) * scale
        if units.denominator != 1:
            raise RuleError(f"rule {name!r} value {value} is not on the 5 nm grid")
        return int(units)


def load(path=TABLE):
    try:
        with open(path, "rb") as handle:
            return Rules(tomllib.load(handle))
    except FileNotFoundError:
        raise RuleError(f"{path}: rule table not found") from None


@cache
def default_rules():
    return load()


def value(name, layers=None):
    return default_rules().value(name, layers)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuslice.rules")
    parser.add_argument("--tech", type=Path, help="Magic tech file (default: sky130A under PDK_ROOT)")
    parser.add_argument("--out", type=Path, default=TABLE, help="rule table to write")
    options = parser.parse_args(argv)

    try:
        table = read_tech(options.tech)
    except TechError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    options.out.write_text(render(table))
    count = sum(len(entries) for entries in table["rule"].values())
    print(f"wrote {count} rules under {len(table['rule'])} names to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
