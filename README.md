# kuslice

kuslice draws a pitch-matched latch-array register file for SKY130 from its own
standard cells and delivers it as a hard macro. The cells sit on a dense row of their
own, 2.38 um high (7 tracks of 0.34 um) on the site `kuslice_site` (0.46 um), with
li1 pins, met1 rails and separate tap cells. Every layout is drawn by the package
from one set of geometry objects and written both as GDS and as Magic `.mag`, so the
two always agree.

The first product is a 16-word by 8-bit register file with one write port and one
read port. It is not built yet. This release holds the geometry core, the row
template, the five central cells with the tap and fill cells, a routed block of
those cells, and Liberty tables for the five central cells.

## Setting up

On a machine that has the tools listed below, two commands do everything:

```
make          # draw the library into build/ (GDS, .mag and LEF)
make lib      # characterise and write the Liberty into build/lib
make test     # draw, run pytest, route the block, characterise, then run signoff
```

The first `make` installs the package with its Python dependencies (`klayout`,
`liberty-parser`) and pytest (`pip install -e ".[test]"`). CI
runs `.ci/run`, which also installs the Debian packages it uses, checks that the
tools below are on the machine and then calls `make test`.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off, configured in `signoff/kuslice.toml` |
| Magic, Netgen, KLayout | round trip, extraction, DRC and LVS (through `signoff`) |
| ngspice, OpenROAD | characterisation and the routed block (through `signoff`), and the pin access run |
| OpenROAD-flow-scripts under `$FLOW_HOME` | the sky130hd track definitions of the pin access run |
| Icarus Verilog | compiling the cell models in the tests |
| Python 3.11 with the `klayout` module | the package itself |
| sky130A under `$PDK_ROOT` | the Magic tech file, the KLayout deck and the models |

Only a last line of `SIGNOFF PASS` from `signoff run` means the library is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints at the end of every run. Every package that the
specification names is served here, so none is replaced.

## Cells

| cell | function | drawn width (sites) |
|---|---|---|
| kuslice__latbit_1 | transparent latch, Q follows D while GATE is high | 10 |
| kuslice__wgate_1 | write clock gate, GCLK = CLK and GATE latched while CLK is low | 13 |
| kuslice__ebufn_2 | three-state read driver, Z = A while TE_B is low | 10 |
| kuslice__a22oi_1 | Y = !((A1 & A2) \| (B1 & B2)) | 6 |
| kuslice__nand3_1 | Y = !(A & B & C) | 4 |
| kuslice__tap_1 | ties the nwell to VPWR and the substrate to VGND | 1 |
| kuslice__fill_1, kuslice__fill_2 | rails, nwell and implants | 1, 2 |

Every pfet is the high-threshold `sky130_fd_pr__pfet_01v8_hvt`, because the
standard-threshold device leaks far more when hot. Every cell, tap_1 and the fill
cells included, carries one hvtp band over its full width from the nwell edge
(y = 1.175 um) to the top edge, so that the bands of neighbouring and flipped rows
merge. The report "pfet threshold study" in `doc/reports/` gives the
measurement behind this choice.

inv_1, buf_4 and conb_1 have their CDL schematics and Verilog models in `cells/` but
no layout yet. `doc/cells.rst` gives the ports, the widths against their goals and
the met1 that wgate_1 and ebufn_2 hold inside the cell.

## Repository

| folder | contents |
|---|---|
| `kuslice/` | geometry core, GDS, `.mag`, LEF and Liberty writers, characteriser, row template, round trip, rule table reader, pin agreement check, pin access run, block netlist and routed block flow |
| `kuslice/cells/` | one generator for each drawn cell |
| `data/` | the layer map, the rule table read from the sky130A Magic tech file, and the port table (`cells.toml`) |
| `cells/` | CDL schematics and Verilog models, written by hand |
| `views/` | the committed LEF and Liberty (`make views` rewrites them from a fresh build) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `flow/block/` | the block netlist (generated) and its OpenROAD script |
| `benches/` | ngspice decks and their runners: the cell benches of sign-off, the design review benches and the pfet threshold study |
| `tests/` | pytest suites, with inputs written here in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the cell guide, the design review table and the reports |
| `shared/` | the specification and the reference documents, copied unchanged |

## Views

`make` writes the GDS and `.mag` of every drawn cell and the library LEF into
`build/`. `make lib` extracts the five central cells with `signoff extract`,
characterises them with ngspice at the three corners of the limits file,
tt_025C_1v80, ss_125C_1v80 and ss_n40C_1v80 (`python3 -m kuslice.characterise`),
and writes one Liberty file for each corner into `build/lib/`. None of the three
corners is fast, so these files bound neither hold nor leakage at the fast corner.
`make views` copies the LEF and Liberty over the committed ones in `views/` and
writes the `specify` delays of the Verilog models from the tt Liberty.
Sign-off fails when the committed and the rebuilt views differ.

The characteriser runs one ngspice process for each cell and corner, with the kit's
`libs.tech/combined` models loaded once and one thread each, in a pool sized by
`nproc` (`make lib JOBS=N` sets another size). It prints a line for each cell and
corner with its run count and time. Each arc is simulated from the slowest side state
that its `when` allows, with a straight input ramp, delays at 50% of the supply and
slews from 20% to 80%. The tables are 7 by 7, input slew from 0.01 ns to 1.5 ns by a
load index that runs to each output's max_capacitance, the load at which its slowest
slew reaches 1.5 ns. The files also hold rise and fall pin capacitances, the
capacitance of ebufn_2's Z with the driver off, the three-state enable and disable
arcs of ebufn_2, leakage for every `when` state from all supplies at gmin 1e-15 S,
and internal power per arc. The Liberty header states these thresholds and the gmin.
latbit_1 has its D to Q and GATE to Q tables, and wgate_1 is a
`clock_gating_integrated_cell` of type `latch_posedge` with its CLK to GCLK tables.
Their setup and hold (D against GATE falling, GATE against CLK rising) are tables of
clock slew by data slew, and their least pulse widths (GATE high, CLK low) tables of
slew. Each is found by bisection until the output is right 5 ns after the closing
edge and its delay has grown by at most 10%, at the smallest and the largest load
of the output's delay table, and the larger result is published. For wgate_1 a
disabled GCLK may rise by no more than 10% of the supply during CLK high. The least
CLK-low pulse of wgate_1 is searched between a disabled and an enabled cycle in both
orders and between two enabled cycles, where GCLK must fall through half the supply
and rise again, each edge with its delay grown by at most 10%. The
Verilog `specify` blocks carry `$setuphold` and `$width` from the tt Liberty. A cell
that is not drawn yet gets its planned width as its area, as the header says.
`tests/test_characterise.py` compares one figure of each kind that sign-off does not
simulate again with a hand calculation or a second simulation.

`python3 -m kuslice.pins` reads the CDL `*.PININFO` line, the Verilog module header
(with `USE_POWER_PINS` defined), the LEF and every Liberty file of the library, and
prints every pin whose name or direction differs between them, with the cell, the
pin and the views. It exits with 1 on a difference and with 2 when a view is missing
or cannot be read. `tests/test_pins.py` runs it on the library and on the cases in
`tests/cases/pins/`.

## Pin access

Every signal pin must be reachable from met1. The LEF writer refuses a cell with a
signal pin that has no track crossing (x = 0.23 + 0.46k um, y = 0.17 + 0.34j um)
where an mcon fits inside the pin's li1 and a met1 pad of 0.26 um by 0.29 um,
centred on the crossing, keeps 0.14 um from every met1 shape of the cell, rails
included. `doc/cells.rst` lists the clear crossings of each pin, and a test compares
that list with the cells.

`python3 -m kuslice.pin_access` places every cell with signal pins between copies of
latbit_1 in an R0 row and in the MX row above it, gives each signal pin a net, and
runs OpenROAD's `pin_access` with the sky130_fd_sc_hd technology LEF, `views/kuslice.lef`
and the sky130hd track definitions from `$FLOW_HOME`. It prints the access points of
each cell and pin, and exits with 1 on any DRT-0073, any other OpenROAD error or a
pin without an access point. `tests/test_pin_access.py` runs it on the library and on
a LEF with a blocked pin.

## Routed block

`make block` places and routes a 4-word by 4-bit slice of the register file with
OpenROAD and writes `build/block/block.odb`, `block.def`, `block.gds` (streamed by
KLayout from the DEF with the cells' own GDS), `block.png` (a picture of the
placement) and `route.log`. The netlist `flow/block/block.v` is written by
`python3 -m kuslice.block` and is committed. It holds four data-in latches, the
write decode and four wgate_1, 16 latbit_1 with an ebufn_2 each on the read bitlines
of two banks, and a22oi_1 merging the banks. Inverters are nand3_1 cells with their
inputs tied, because inv_1 is not drawn yet.

`flow/block/route.tcl` reads the sky130_fd_sc_hd technology LEF and
`views/kuslice.lef`, makes a floorplan on kuslice_site rows with the sky130hd tracks,
places tap_1 at most 14 um apart and the pins on met2 and met3, builds a power grid
of met1 rails and met4 stripes, places, fills with fill_1 and fill_2, and routes on
met1 to met4. It prints a line for each step. It leaves out timing repair and the
clock tree, because the library has no timing Liberty, no buffer and no tie cell
yet, and the write clocks are gated by wgate_1 cells. `python3 -m kuslice.route` runs
the script and fails on any OpenROAD error, on a violation left by the detailed
router, and on a DEF layer that the GDS layer map leaves out.

`make test` runs `make block` before sign-off, whose routed check runs DRC (the kit's
KLayout deck and Magic) and LVS on the block. `tests/test_block.py` runs the netlist
in Icarus with the cells' Verilog models against a behavioural register file on the
vectors in `tests/cases/block/` (seed 4417), and checks that two planted wrong
connections in `tests/faults/` make the comparison fail.

## Cell benches

Sign-off also runs the project's own benches on the extracted cells at every corner,
as `[[spec]]` rows of `signoff/kuslice.toml`.

| row | bench | must hold |
|---|---|---|
| wgate_1_clk_low_pulse | `benches/wgate_1_pulse/run.py` | GCLK falls at least 50% of the supply while CLK is low for the published width plus 2 ps |
| wgate_1_clk_low_pulse_full (stretch, gates nothing) | `benches/wgate_1_pulse/run.py` | GCLK falls at least 90% of the supply in the same pulses, which the published width does not meet (design review row 39) |

`benches/wgate_1_pulse/run.py` reads the corner's Liberty from `views/`, holds GATE
high through two CLK cycles and loads GCLK with the largest load of its delay
table. For each CLK slew of the pulse-width table, CLK stays high for 10 ns, goes
low between its 50% points for the published width plus 2 ps, and rises again. The
2 ps are the re-simulation tolerance of the specification, because the published
width is the least that passes, and a second simulation exactly at it can fall
short of half the supply by a fraction of a millivolt. The bench fails when either
cycle leaves GCLK more than 10% below the supply, and
`tests/test_wgate_1_pulse.py` compares its lowest GCLK with the same cycles run
through the characteriser.

## Planted faults

Each fault below is a patch in `tests/faults/` that `signoff run` applies to a copy of
the project, rebuilds and checks. The faults check fails unless the named check
fails on that copy. Each patch says in its first lines that it is a deliberate test
bug.

| fault | patch | must fail |
|---|---|---|
| a22oi_1 with its A1 and B1 pin labels exchanged | `a22oi_1_pins_exchanged.patch` | lvs of a22oi_1 |
| the hold node of latbit_1 cut (the li1 run from the internal inverter's output to the hold inverter's input) | `latbit_1_feedback_cut.patch` | lvs of latbit_1 |

## Studies

`make pfet-study` extracts the five cells with an output and runs
`benches/pfet_threshold/run.py`. It measures leakage at tt and rising and falling
delay at ss, at -40, 25 and 125 C, with the hvt pfets as drawn and with every pfet
renamed to the standard-threshold device, and checks one leakage figure against a
hand calculation and the delay ratio against the ratio of the two pfets' currents.
It takes about a minute and is not part of `make test`. The report "pfet threshold
study" in `doc/reports/` holds the figures of its last run.

## Geometry

Shapes are held in integer units of 5 nm, the Magic internal grid at `magscale 1 2`,
on the layers of `data/layers.toml`. The GDS writer uses the `klayout` module. The
`.mag` writer paints transistors under areaid.sc as Magic's standard-cell types
(scnmos, and scpmoshvt under hvtp) and writes nsdm, psdm, npc, hvtp and areaid.sc as
`MASKHINTS` properties,
so that the GDS that Magic writes from the `.mag` equals ours. The round trip
(`python3 -m kuslice.roundtrip CELL ...` after `make`) checks this by an XOR on every
layer, a comparison of the labels, and a comparison of the devices that Magic
extracts from both files.

Every width, spacing and enclosure in a generator comes from `data/rules.toml` by
rule name. `make rules` rewrites that table from
`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`.
