# kuslice

kuslice draws a pitch-matched latch-array register file for SKY130 from its own
standard cells and delivers it as a hard macro. The cells sit on a dense row of their
own, 2.38 um high (7 tracks of 0.34 um) on the site `kuslice_site` (0.46 um), with
li1 pins, met1 rails and separate tap cells. Every layout is drawn by the package
from one set of geometry objects and written both as GDS and as Magic `.mag`, so the
two always agree.

The first product is a 16-word by 8-bit register file with one write port and one
read port. It is not built yet. This release holds the geometry core, the row
template and the first central cells.

## Setting up

On a machine that has the tools listed below, two commands do everything:

```
make          # draw the library into build/ (GDS, .mag and LEF)
make test     # draw, run pytest, then run signoff on every configuration
```

The first `make` installs the package and pytest (`pip install -e ".[test]"`). CI
runs `.ci/run`, which also installs the Debian packages it uses, checks that the
tools below are on the machine and then calls `make test`.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off, configured in `signoff/kuslice.toml` |
| Magic, Netgen, KLayout | round trip, extraction, DRC and LVS (through `signoff`) |
| ngspice, OpenROAD | characterisation and the routed block (through `signoff`) |
| Python 3.11 with the `klayout` module | the package itself |
| sky130A under `$PDK_ROOT` | the Magic tech file, the KLayout deck and the models |

Only a last line of `SIGNOFF PASS` from `signoff run` means the library is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which CI prints at the end of every run. Every package that the
specification names is served here, so none is replaced.

## Cells

| cell | function | drawn width (sites) |
|---|---|---|
| kuslice__latbit_1 | transparent latch, Q follows D while GATE is high | 9 |
| kuslice__nand3_1 | Y = !(A & B & C) | 4 |
| kuslice__tap_1 | ties the nwell to VPWR and the substrate to VGND | 1 |
| kuslice__fill_1, kuslice__fill_2 | rails, nwell and implants | 1, 2 |

wgate_1, ebufn_2, a22oi_1, inv_1, buf_4 and conb_1 have their CDL schematics and
Verilog models in `cells/` but no layout yet. `doc/cells.rst` gives the ports and the
widths against their goals.

## Repository

| folder | contents |
|---|---|
| `kuslice/` | geometry core, GDS, `.mag` and LEF writers, row template, round trip, rule table reader |
| `kuslice/cells/` | one generator for each drawn cell |
| `data/` | the layer map and the rule table read from the sky130A Magic tech file |
| `cells/` | CDL schematics and Verilog models, written by hand |
| `views/` | the committed LEF (`make views` rewrites it from a fresh build) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest suites |
| `doc/` | the cell guide, the design review table and the reports |
| `shared/` | the specification and the reference documents, copied unchanged |

## Geometry

Shapes are held in integer units of 5 nm, the Magic internal grid at `magscale 1 2`,
on the layers of `data/layers.toml`. The GDS writer uses the `klayout` module. The
`.mag` writer paints transistors under areaid.sc as Magic's standard-cell types
(scnmos, scpmos) and writes nsdm, psdm, npc and areaid.sc as `MASKHINTS` properties,
so that the GDS that Magic writes from the `.mag` equals ours. The round trip
(`python3 -m kuslice.roundtrip CELL ...` after `make`) checks this by an XOR on every
layer, a comparison of the labels, and a comparison of the devices that Magic
extracts from both files.

Every width, spacing and enclosure in a generator comes from `data/rules.toml` by
rule name. `make rules` rewrites that table from
`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`.
