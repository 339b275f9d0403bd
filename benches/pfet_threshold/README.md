# pfet threshold study

This bench measures what the high-threshold pfets cost and save. It runs ngspice on
the extracted cells in two forms: the hvt form is the netlist that `signoff extract`
writes, and the standard-threshold form is a copy of it in which every
`sky130_fd_pr__pfet_01v8_hvt` is renamed `sky130_fd_pr__pfet_01v8`. It gates
nothing, and `doc/reports/pfet_threshold.rst` keeps the figures of its last run.

## Running it

From the repository root, draw and extract the five cells that have an output, then
run the study:

```
python3 -m kuslice.build --out build
for cell in nand3_1 latbit_1 a22oi_1 ebufn_2 wgate_1; do
    signoff extract signoff/kuslice.toml kuslice__$cell
done
python3 benches/pfet_threshold/run.py
```

You can give another run folder with `--out` (the default is `build/pfet_threshold`)
and another folder of extracted netlists with `--extracted`. You need ngspice on the
PATH and the sky130A kit under `$PDK_ROOT`. The run writes 18 decks and runs them
three at a time, each ngspice process on one thread, and takes about a minute. It
prints a line for every cell, form and temperature as each deck finishes, then the
tables and the two checks.

## What it measures

| figure | cells | corner | method |
|---|---|---|---|
| leakage | nand3_1 (8 input states), latbit_1 (6 states) | tt at -40, 25 and 125 C | DC operating point, current drawn from VPWR times 1.8 V, mean over the states |
| rising and falling delay | nand3_1, latbit_1 | ss at -40, 25 and 125 C | transient into 5 fF |
| sizing delay | nand3_1, a22oi_1, ebufn_2, wgate_1, latbit_1 | ss at 125 C | transient into 5 fF, output rising |
| pfet off current | one pfet of each form, w = 1, l = 0.15 | tt at 125 C | Vgs = 0, Vds = -1.8 V |
| pfet saturation current | one pfet of each form, w = 1, l = 0.15 | ss at 125 C | Vgs = Vds = -1.8 V |

Every deck sets `.option gmin=1e-15`, because the default of 1e-12 S adds about
7 pW per cell. Inputs are straight ramps from rail to rail in 100 ps, and a delay is
taken from 50% of the input to 50% of the output. The edge comes 2 ns after an
operating point with the inputs at rest. The hold states of latbit_1, and the GATE
arc that starts from a stored 0, get a `.nodeset` on Q and on the storage node
(the input of the inverter that drives Q, named from the extracted netlist),
because a plain operating point can settle between the rails at -40 C and 25 C.

The arcs are given below. ebufn_2 does not invert, so its output-rising arc is A
rising.

| cell | arc | held inputs |
|---|---|---|
| nand3_1 | A falling to Y rising, and A rising to Y falling | B = C = 1 |
| latbit_1 | D rising to Q rising, and D falling to Q falling | GATE = 1 |
| latbit_1 | GATE rising to Q rising | D = 1, stored 0 |
| a22oi_1 | A1 falling to Y rising | A2 = 1, B1 = B2 = 0 |
| ebufn_2 | A rising to Z rising | TE_B = 0 |
| wgate_1 | CLK rising to GCLK rising | GATE = 1 |

## Checks

The run stops with a message and exit status 1 when any of these fails:

| check | rule |
|---|---|
| netlist form | the extracted netlist has at least one `pfet_01v8_hvt` and no plain `pfet_01v8` |
| ports | the extracted subckt has exactly the ports of the `.SUBCKT` line in `cells/kuslice__CELL.cdl` |
| ngspice | it exits with 0, prints no error line, and prints every measurement with a number |
| leakage state | the output of every state is within 10% of the supply of the rail that the state implies |
| delay | the output starts and ends within 10% of the supply of its rails and crosses 50% after the input |
| hand check | the nand3_1 leakage at A = B = C = 1 (tt, 125 C, hvt) is within a factor of 2 of the pfet off current per um times the width of its off pfets |
| delay cross-check | the nand3_1 rising delay ratio hvt/standard at ss, 125 C is within 20% of the saturation current ratio standard/hvt |

The sizing table marks every ratio above 1.15, where the rising delay of a cell grew
by more than 15% with the hvt pfets.

## Output

The run folder holds the two netlist forms (`hvt/`, `standard/`), each deck with its
log, `results.csv` with one row for every measured figure, and `summary.txt` with the
tables that the run prints at the end.
