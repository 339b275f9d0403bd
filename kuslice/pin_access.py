# Pin access run of OpenROAD

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

NEIGHBOUR = "kuslice__latbit_1"
TECH_LEF = Path("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
TRACKS = Path("platforms/sky130hd/make_tracks.tcl")
TOP = "pin_access_top"
TIMEOUT = 600
THREADS = min(4, os.cpu_count() or 1)
DONE = "pin access check complete"
SUPPLY = ("POWER", "GROUND")
ORIENTS = ("R0", "MX")
ERROR_LINE = re.compile(r"^\[ERROR [A-Z0-9]+-\d+\].*$", re.M)
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+) \((\S+)\)\.")


class RunError(Exception):
    """A run that could not be set up, finished or read."""


@dataclass
class Macro:
    name: str
    classes: tuple = ()
    width: int = 0
    height: int = 0
    site: str = ""
    signals: list = field(default_factory=list)


@dataclass(frozen=True)
class Placement:
    instance: str
    cell: str
    x: int
    y: int
    orient: str


@dataclass
class Log:
    access: dict = field(default_factory=dict)
    classes: dict = field(default_factory=dict)
    preferred: dict = field(default_factory=dict)
    no_access: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    tcl_errors: list = field(default_factory=list)
    complete: bool = False


@dataclass
class Result:
    log: Log
    failures: list
    runs: int
    seconds: float

    @property
    def failed_pins(self):
        return sorted({(cell, pin) for cell, pin, _, _ in self.failures})


# LEF


def _nm(text, path, number):
    try:
        return int(Decimal(text) * 1000)
    except InvalidOperation:
        raise RunError(f"{path}:{number}: cannot read the number {text!r}") from None


def read_lef(path):
    """Site sizes, and every macro with its class, size, site and pins other than supplies."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: LEF not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RunError(f"{path}: cannot read the LEF ({error})") from None

    sites, macros = {}, {}
    site = macro = pin = None
    use = "SIGNAL"
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        keyword = words[0]

        # Open and close blocks
        if keyword == "SITE" and macro is None and len(words) == 2:
            site = words[1]
            sites[site] = None
        elif keyword == "MACRO" and len(words) == 2:
            if macro is not None:
                raise RunError(f"{path}:{number}: MACRO {words[1]} starts inside MACRO {macro.name}")
            macro = macros[words[1]] = Macro(words[1])
        elif keyword == "PIN" and macro is not None and len(words) == 2:
            pin, use = words[1], "SIGNAL"
        elif keyword == "END" and len(words) == 2:
            if pin is not None and words[1] == pin:
                if use not in SUPPLY:
                    macro.signals.append(pin)
                pin = None
            elif macro is not None and words[1] == macro.name:
                if not macro.width or not macro.height:
                    raise RunError(f"{path}:{number}: MACRO {macro.name} has no SIZE")
                macro = None
            elif site is not None and words[1] == site:
                site = None

        # Read statements inside blocks
        elif keyword == "USE" and pin is not None and len(words) > 1:
            use = words[1]
        elif keyword == "CLASS" and macro is not None and pin is None:
            macro.classes = tuple(words[1:])
        elif keyword == "SITE" and macro is not None and pin is None and len(words) == 2:
            macro.site = words[1]
        elif keyword == "SIZE" and pin is None and (macro is not None or site is not None):
            if len(words) != 4 or words[2] != "BY":
                raise RunError(f"{path}:{number}: cannot read SIZE")
            size = (_nm(words[1], path, number), _nm(words[3], path, number))
            if macro is not None:
                macro.width, macro.height = size
            else:
                sites[site] = size
    if macro is not None:
        raise RunError(f"{path}: MACRO {macro.name} has no END")
    if not macros:
        raise RunError(f"{path}: no MACRO found")
    return sites, macros


# Placement and netlist


def _short(name):
    return name.removeprefix("kuslice__")


def place(macros, neighbour, row_height):
    """Two copies of each cell between two neighbours, in an R0 row and in the MX row above it."""
    if neighbour not in macros:
        raise RunError(f"the neighbour cell {neighbour} is not in the LEF")
    cells = [macro for macro in macros.values() if macro.classes == ("CORE",) and macro.signals]
    if not cells:
        raise RunError("the LEF has no CLASS CORE cell with a signal pin")
    for macro in cells + [macros[neighbour]]:
        if macro.height != row_height:
            raise RunError(f"{macro.name} is {macro.height / 1000:.3f} um high, its site {row_height / 1000:.3f} um")

    placements = []
    for band, macro in enumerate(cells):
        for level, orient in enumerate(ORIENTS):
            x, y = 0, (2 * band + level) * row_height
            for slot, cell in enumerate((neighbour, macro.name, macro.name, neighbour)):
                name = f"{_short(macro.name)}_{orient.lower()}_{slot}_{_short(cell)}"
                placements.append(Placement(name, cell, x, y, orient))
                x += macros[cell].width
    return placements


def _identifier(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name) else f"\\{name} "


def netlist(placements, macros, open_pins=()):
    """Each signal pin on a net of its own; an open pin gets no net, so pin access skips it."""
    wires, instances = [], []
    for placement in placements:
        ports = []
        for pin in macros[placement.cell].signals:
            net = ""
            if (placement.cell, pin) not in open_pins:
                net = _identifier(f"{placement.instance}_{pin}")
                wires.append(f"  wire {net};")
            ports.append(f".{_identifier(pin)}({net})")
        instances.append(f"  {placement.cell} {placement.instance} ({', '.join(ports)});")
    return "\n".join([f"module {TOP};", *wires, "", *instances, "endmodule"]) + "\n"


def _um(value):
    return f"{value / 1000:.3f}"


def script(tech_lef, lef, tracks, site, placements, macros, threads=THREADS):
    width = max(placement.x + macros[placement.cell].width for placement in placements)
    height = max(placement.y + macros[placement.cell].height for placement in placements)
    area = f"0 0 {_um(width)} {_um(height)}"
    rows = "\n".join(f"place_inst -name {placement.instance} -location {{{_um(placement.x)} {_um(placement.y)}}}"
                     f" -orientation {placement.orient} -status FIRM" for placement in placements)
    return f"""\
# Pin access of the kuslice cells

read_lef {{{tech_lef}}}
read_lef {{{lef}}}
read_verilog netlist.v
link_design {TOP}

# Rows alternate R0 and MX from the bottom
initialize_floorplan -site {site} -die_area {{{area}}} -core_area {{{area}}}
source {{{tracks}}}

# Place the rows
{rows}

# Find access points on met1 to met5, as the sky130hd flow routes
set_thread_count {threads}
set_routing_layers -signal met1-met5
pin_access

# Count stored access points by cell and pin
set block [ord::get_db_block]
set counts [dict create]
foreach point [$block getAccessPoints] {{
  set mpin [$point getMPin]
  if {{$mpin ne "NULL"}} {{
    dict incr counts "[[$mpin getMaster] getName] [[$mpin getMTerm] getName]"
  }}
}}

# Report the counts with the unique instances of each cell
set masters [dict create]
foreach inst [$block getInsts] {{
  dict lappend masters [[$inst getMaster] getName] [$inst getPinAccessIdx]
}}
foreach name [lsort [dict keys $masters]] {{
  puts "access_classes $name [llength [lsort -unique [dict get $masters $name]]]"
  foreach mterm [[[ord::get_db] findMaster $name] getMTerms] {{
    if {{[$mterm getSigType] in {{POWER GROUND}}}} {{
      continue
    }}
    set key "$name [$mterm getName]"
    puts "access_points $key [expr {{[dict exists $counts $key] ? [dict get $counts $key] : 0}}]"
  }}
}}

# Report the preferred access points of every connected instance pin
foreach inst [$block getInsts] {{
  foreach iterm [$inst getITerms] {{
    set mterm [$iterm getMTerm]
    if {{[$iterm getNet] eq "NULL" || [$mterm getSigType] in {{POWER GROUND}}}} {{
      continue
    }}
    set count [llength [$iterm getPrefAccessPoints]]
    puts "preferred_access [$inst getName] [[$inst getMaster] getName] [$mterm getName] $count"
  }}
}}

puts "{DONE}"
"""


# Log


def read_log(text):
    log = Log()
    for line in text.splitlines():
        words = line.split()
        if line.strip() == DONE:
            log.complete = True
        elif line.startswith("Error: "):
            log.tcl_errors.append(line.strip())
        elif not words or words[0] not in ("access_classes", "access_points", "preferred_access"):
            continue
        elif not words[-1].isdigit() or len(words) != {"access_classes": 3, "access_points": 4}.get(words[0], 5):
            log.errors.append(f"unreadable report line '{line}'")
        elif words[0] == "access_classes":
            log.classes[words[1]] = int(words[2])
        elif words[0] == "access_points":
            log.access[(words[1], words[2])] = int(words[3])
        else:
            log.preferred[(words[1], words[3])] = (words[2], int(words[4]))
    for line in ERROR_LINE.findall(text):
        match = NO_ACCESS.match(line)
        if match:
            instance, _, pin = match.group(1).rpartition("/")
            log.no_access.append((match.group(2), pin, instance, line))
        else:
            log.errors.append(line)
    return log


def run_failure(log, status, path="the log"):
    """Why a run cannot be read for access points, or None; DRT-0073 alone leaves it readable."""
    if log.errors:
        return f"OpenROAD stopped with {log.errors[0]} (see {path})"
    if status is not None and status < 0:
        return f"openroad crashed with signal {-status} (see {path})"
    if log.no_access:
        return None
    if status:
        tcl_errors = [line for line in log.tcl_errors if line]
        detail = f" after '{tcl_errors[-1]}'" if tcl_errors else ""
        return f"openroad exited with status {status}{detail} (see {path})"
    if not log.complete:
        return f"{path} has no line '{DONE}', so the run was cut off"
    return None


def access_failures(log, placements, macros, open_pins=()):
    """Every pin without an access point, as (cell, pin, instance, reason)."""
    failures = list(log.no_access)
    for cell in sorted({placement.cell for placement in placements}):
        for pin in macros[cell].signals:
            if (cell, pin) in open_pins:
                continue
            count = log.access.get((cell, pin))
            if count is None:
                failures.append((cell, pin, "-", "the log holds no access point count"))
            elif count == 0:
                failures.append((cell, pin, "-", "pin access stored no access point"))
    for placement in placements:
        for pin in macros[placement.cell].signals:
            if (placement.cell, pin) in open_pins:
                continue
            _, count = log.preferred.get((placement.instance, pin), (placement.cell, 0))
            if count == 0:
                failures.append((placement.cell, pin, placement.instance, "no preferred access point"))
    return failures


# Run


def kit_file(variable, relative):
    root = os.environ.get(variable)
    if not root:
        raise RunError(f"{variable} is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise RunError(f"{path} not found")
    return path


def run_openroad(folder):
    log = folder / "openroad.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "pin_access.tcl"],
                                    cwd=folder, stdin=subprocess.DEVNULL, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RunError(f"openroad ran longer than {TIMEOUT} s (see {log})") from None
    except OSError as error:
        raise RunError(f"cannot start openroad ({error})") from None
    return log, result.returncode


def check(lef, out, neighbour=NEIGHBOUR):
    """Pin access of every cell; a pin that stops it with DRT-0073 is left open and the run repeated."""
    start = time.monotonic()
    lef = Path(lef).resolve()
    sites, macros = read_lef(lef)
    if shutil.which("openroad") is None:
        raise RunError("openroad is not on PATH")
    tech_lef = kit_file("PDK_ROOT", TECH_LEF)
    tracks = kit_file("FLOW_HOME", TRACKS)

    # Place on the neighbour's site
    if neighbour not in macros:
        raise RunError(f"the neighbour cell {neighbour} is not in {lef}")
    site = macros[neighbour].site
    if sites.get(site) is None:
        raise RunError(f"{lef}: the site of {neighbour} ({site or 'none'}) is not defined with a SIZE")
    placements = place(macros, neighbour, sites[site][1])
    pins = {(placement.cell, pin) for placement in placements for pin in macros[placement.cell].signals}
    print(f"placing {len(placements)} instances of {len({placement.cell for placement in placements})} cells"
          f" in {len({placement.y for placement in placements})} rows", flush=True)

    # Clear the runs of an earlier check
    for folder in Path(out).glob("run_*"):
        if re.fullmatch(r"run_\d+", folder.name) and folder.is_dir():
            shutil.rmtree(folder)

    # Run until no pin stops pin access
    open_pins, stopped = set(), []
    for runs in range(1, len(pins) + 2):
        folder = Path(out) / f"run_{runs}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "netlist.v").write_text(netlist(placements, macros, open_pins))
        (folder / "pin_access.tcl").write_text(script(tech_lef, lef, tracks, site, placements, macros))
        print(f"run {runs}: openroad in {folder}", flush=True)
        path, status = run_openroad(folder)
        log = read_log(path.read_text(errors="replace"))
        problem = run_failure(log, status, path)
        if problem:
            raise RunError(problem)
        if not log.no_access:
            break
        for cell, pin, instance, line in log.no_access:
            if (cell, pin) in open_pins or (cell, pin) not in pins:
                raise RunError(f"{line} names an open or unknown pin (see {path})")
            print(f"run {runs}: {line} Leaving {pin} of {cell} open for the next run.", flush=True)
        stopped.extend(log.no_access)
        open_pins.update((cell, pin) for cell, pin, _, _ in log.no_access)
    else:
        raise RunError(f"pin access still stops after {runs} runs")

    failures = stopped + access_failures(log, placements, macros, open_pins)
    return Result(log, failures, runs, time.monotonic() - start)


def summary(result):
    """One line for each cell pin, then one for each failure."""
    log = result.log
    chosen = {}
    for (instance, pin), (cell, count) in log.preferred.items():
        total, found = chosen.get((cell, pin), (0, 0))
        chosen[(cell, pin)] = (total + 1, found + (count > 0))
    failed = set(result.failed_pins)
    lines = []
    for (cell, pin), count in sorted(log.access.items()):
        if (cell, pin) in failed:
            continue
        total, found = chosen.get((cell, pin), (0, 0))
        lines.append(f"{cell} {pin}: {count} access points in {log.classes.get(cell, 0)} unique instances,"
                     f" preferred point on {found} of {total} instances")
    for cell, pin, instance, reason in result.failures:
        lines.append(f"FAIL {cell} {pin} on {instance}: {reason}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kuslice.pin_access")
    parser.add_argument("--lef", type=Path, default=ROOT / "views" / "kuslice.lef")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "pin_access")
    parser.add_argument("--neighbour", default=NEIGHBOUR, help="cell placed on both sides of every cell")
    args = parser.parse_args(argv)
    try:
        result = check(args.lef, args.out.resolve(), args.neighbour)
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in summary(result):
        print(line)
    if result.failures:
        print(f"{len(result.failed_pins)} pins without access ({result.runs} runs, {result.seconds:.1f} s)")
        return 1
    print(f"every signal pin has access ({result.runs} runs, {result.seconds:.1f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
