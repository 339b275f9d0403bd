Cell library
============

The kuslice cells are placed on a row of their own, 2.38 um high, which is 7 tracks
of 0.34 um. The site is kuslice_site, 0.46 um wide and 2.38 um high, and every cell
is a whole number of sites wide. VGND runs along the bottom edge and VPWR along the
top edge on met1, and every signal pin is on li1. The logic cells have no well taps,
so you must place tap_1 cells in every row. The row does not abut sky130_fd_sc_hd.

Cells
-----

Every cell name carries the library prefix ``kuslice__`` (for example
``kuslice__latbit_1``), so that its GDS cell never collides with a cell of another
library. The table gives the short names.

.. list-table::
   :header-rows: 1

   * - cell
     - inputs
     - outputs
     - function
     - transistors
     - width (sites)
   * - latbit_1
     - D, GATE
     - Q
     - Q follows D while GATE is high
     - 14
     - 10
   * - wgate_1
     - CLK, GATE
     - GCLK
     - GCLK = CLK & (GATE latched while CLK is low)
     - 18
     - 11
   * - ebufn_2
     - A, TE_B
     - Z (three-state)
     - Z = A while TE_B is low, else high impedance
     - 12
     - 7
   * - a22oi_1
     - A1, A2, B1, B2
     - Y
     - Y = !((A1 & A2) | (B1 & B2))
     - 8
     - 5
   * - nand3_1
     - A, B, C
     - Y
     - Y = !(A & B & C)
     - 6
     - 4
   * - inv_1
     - A
     - Y
     - Y = !A
     - 2
     - 3
   * - buf_4
     - A
     - X
     - X = A
     - 10
     - 6
   * - conb_1
     -
     - HI, LO
     - HI = 1, LO = 0
     - 2
     - 3
   * - tap_1
     -
     -
     - ties the nwell to VPWR and the substrate to VGND
     - none
     - 1
   * - fill_1
     -
     -
     - rails, nwell and implants only
     - none
     - 1
   * - fill_2
     -
     -
     - rails, nwell and implants only
     - none
     - 2

Every cell except tap_1 also has the supply pins VGND, VNB, VPB and VPWR, with the
kit's meaning. tap_1 has only VGND and VPWR, because it ties the wells inside the
cell. The widths are the planned ones. The cells as drawn are listed under
`Drawn widths`_.

Note that inv_1 needs 3 sites although it has only two transistors. Its 0.94 um of
diffusion, with the spacing it needs, does not fit in the 0.92 um of two sites. This
was found in the design review of the plan.

Schematics and models
---------------------

Each cell has a CDL schematic (``cells/kuslice__NAME.cdl``) and a Verilog model
(``cells/kuslice__NAME.v``). Both are written by hand. The schematic is never derived
from the layout, because LVS compares the two.

In the CDL the ports follow the kit's order: signal inputs, then VGND, VNB, VPB and
VPWR, then outputs. The ``*.PININFO`` line gives the direction of every port (I for
an input, O for an output including the three-state Z, B for a supply). Transistors
are subcircuit calls with the kit's full device names and L = 0.15 um. A device with
several fingers is written as one line for each finger.

Note that an nfet narrower than 0.42 um must be named
``sky130_fd_pr__special_nfet_01v8``. It is the same transistor as
``sky130_fd_pr__nfet_01v8`` under the standard-cell marker (areaid.sc), and Magic
extracts it under that name. ngspice has no ``nfet_01v8`` model below 0.42 um.
latbit_1 uses 0.36 um nfets except in its output inverter, and so do the clock
inverter and the latch of wgate_1. Every other nfet is 0.42 um.

Every pfet is ``sky130_fd_pr__pfet_01v8_hvt``, the high-threshold form of the 1.8 V
pfet, as in the kit's own cells. The standard-threshold pfet_01v8 leaks 60 to 270
times as much at 125 C (the report "pfet threshold study"). Every cell, tap_1 and
the fill cells included, carries one hvtp band over its full width from the nwell
edge at y = 1.175 um to the top edge. The bands of neighbouring cells and of the
flipped row above then merge into one, and no gap or corner contact of hvtp is left
at the VPWR rail.

In the Verilog the ports follow the kit's order: outputs, inputs, then VPWR, VGND,
VPB and VNB. The supply ports are present only when ``USE_POWER_PINS`` is defined.
latbit_1 and wgate_1 are modelled as level-sensitive latches, which Icarus and Yosys
both read. The ``specify`` blocks hold zero delays until ``make views`` writes them
from the typical Liberty.

Drawn widths
------------

The table gives the width of each cell as drawn by its generator, against the
planned width.

.. list-table::
   :header-rows: 1

   * - cell
     - goal (sites)
     - drawn (sites)
     - devices (n / p, um)
   * - latbit_1
     - 10
     - 10
     - 0.36 and 0.42 / 0.42, 0.57 and 0.79
   * - nand3_1
     - 4
     - 4
     - 0.42 / 0.79
   * - tap_1
     - 1
     - 1
     -
   * - fill_1
     - 1
     - 1
     -
   * - fill_2
     - 2
     - 2
     -
   * - wgate_1
     - 11
     - 13
     - 0.36 and 0.42 / 0.42 and 0.79
   * - ebufn_2
     - 7
     - 10
     - 0.42 / 0.42 and 0.79
   * - a22oi_1
     - 5
     - 6
     - 0.42 / 0.79
   * - inv_1, buf_4, conb_1
     - 3, 6, 3
     - not drawn yet
     -

latbit_1 meets its goal. Its write inverter has the clocked devices at the supply
end, so the write stage's clock column (a GATE nfet under a gate_b pfet) stands next
to the gate inverter, and a poly strap at the foot of the channel joins the two GATE
gates. gate_b and GATE then reach both clocked stages on two li1 runs through the
channel without crossing each other, and store_b joins its n and p contacts right
of the hold stage, where no other net passes. The cell therefore holds no met1
between its rails. From left to right its gate columns are the gate inverter, the
write clock, D, the hold clock (a gate_b nfet under a GATE pfet), store, the
internal inverter and, on a diffusion of its own, the output inverter.

The two series write pfets of latbit_1 are 0.57 um wide, so that store_b rises
faster (design review row 30). They reach down into the channel as one block, and
the pc-to-pdiff spacing from the hold stage's GATE contact, measured corner to
corner as the kit's KLayout deck and Magic's Euclidean DRC both measure it, stops
them there. Because the usual NPC box over each group of poly contacts would come
within npc.4 of these wider gates, latbit_1 draws its own NPC over each contact and
across the gaps between close neighbours, instead of ``row.npc``.

wgate_1 misses its goal by two sites. Its latch has the same split clock columns as
latbit_1, with CLK on one row and clk_b on the other on either side of the en_b
contact column, and the NAND needs CLK again beside en at the far end of the latch.
clk_b crosses between the two clocked columns in poly, and CLK reaches its three
gate groups through one met1 strap. The poly crossing of clk_b costs one site,
because its riser must keep poly spacing to the CLK contacts on both sides. The
second site goes to contact and pin clearances (the GATE landing, GCLK beside the
output inverter's input contact, the en contact of the hold gate). The clock
inverter and the latch use 0.36 um nfets, because a 0.42 um nfet leaves the two poly
pads of a split column 0.205 um apart, short of the 0.21 um poly spacing.

ebufn_2 misses its goal by three sites. Its tri-state stage needs TE_B on the pfet
gates and te on the nfet gates. The 0.70 um channel holds only one row of poly
contacts, so a split gate column cannot be contacted on both halves, and the two
TE_B pfets stand left of the two te nfets in columns of their own, each pair joined
by a poly strap. With Z in the middle, up, down, a_b, te and TE_B all have terminals
on both sides of Z, and li1 and poly offer only three ways past it. te and a_b
therefore cross in two met1 jumpers, and the separate columns and jumper clearances
cost the three sites.

a22oi_1 misses its goal by one site. Its four poly contacts share the single contact
level of the channel, so each pad must keep the poly spacing to its neighbours and
the gate pitch grows to 0.44 um. At 5 sites the middle track falls within li1
spacing of the A1 and B1 contacts, and the Y crossing would take the B1 track.

High-threshold pfets
--------------------

The hvt pfet slows a rising output by 17% to 38% at equal width (ss_125C_1v80, 5 fF,
the report "pfet threshold study"). A pfet that was sized for the standard
threshold is widened, within the row's 0.79 um, where a cell's rising delay would
otherwise grow by more than 15%. The table gives the outcome for each cell with an
output. The delays are from the run named in that report.

.. list-table::
   :header-rows: 1

   * - cell
     - pfets
     - rise ratio at ss_125C_1v80
     - outcome
   * - nand3_1
     - 0.64 um widened to 0.79 um
     - 1.154 against the standard design at 0.64 um (1.366 before widening)
     - Widened to the row's limit. Its poly contacts moved to the foot of the
       channel, with the input landings at y = 0.85 um. The rise still misses the
       15% by 0.4%.
   * - a22oi_1
     - 0.79 um, unchanged
     - 1.361
     - Already at the row's limit.
   * - ebufn_2
     - output stack 0.79 um, unchanged
     - 1.221
     - Already at the row's limit. The 0.42 um pfets of the A and TE_B inverters
       are not on an output-rising path.
   * - wgate_1
     - GCLK pfet 0.79 um, unchanged
     - 1.167
     - Already at the row's limit. The 0.42 um latch and NAND pfets are not on the
       CLK to GCLK rising path.
   * - latbit_1
     - 0.42 um, 0.57 um in the write stage and 0.79 um in the output inverter
     - 1.147 (D to Q), 1.147 (GATE to Q)
     - The 14-transistor redraw gives Q an inverter of its own, with a 0.79 um pfet
       and a 0.42 um nfet. Against the 12-transistor cell with standard-threshold
       pfets the rise from D is faster (223.3 ps against 241.2 ps) and the rise
       from GATE 3% slower (224.4 ps against 217.3 ps).

Met1 inside the cells
---------------------

wgate_1 and ebufn_2 each hold met1 between the rails. Every other cell has met1
only in its rails. The table gives the bounding box of each piece, from the LEF OBS.
Tracks at y = 0.51 um and 1.87 um stay free over every cell, so the macro can run
its word lines there.

.. list-table::
   :header-rows: 1

   * - cell
     - net
     - met1 (x1 y1 x2 y2, um)
   * - wgate_1
     - CLK
     - 1.420 0.815 1.650 1.550 and 1.650 0.815 4.775 1.045
   * - ebufn_2
     - te
     - 0.115 1.430 3.170 1.660
   * - ebufn_2
     - a_b
     - 0.965 0.865 3.620 1.495

Note that a pin whose only clear crossing is at y = 0.85 um (A and Z of ebufn_2,
every input of a22oi_1 and of nand3_1) cannot take a met1 pad there where a word line runs at
y = 0.51 um, because the pad would come 0.125 um from the line.

Pin access
----------

A router reaches a pin through an mcon and a met1 pad on one of the pin's track
crossings (x = 0.23 + 0.46k um, y = 0.17 + 0.34j um). A crossing is clear when an
mcon fits inside the pin's li1 there and a met1 pad of 0.26 um by 0.29 um, centred
on it, keeps 0.14 um from every met1 shape of the cell. The pad covers the kit's
L1M1_PR_R via (0.23 um by 0.29 um of met1). Next to a rail only y = 0.85, 1.19 and
1.53 um can be clear. The LEF writer refuses a cell with a signal pin that has no
clear crossing. The table lists the clear crossings of every pin, and
``tests/test_lef.py`` fails when it differs from the cells.

.. list-table::
   :header-rows: 1

   * - cell
     - pin
     - clear crossings
     - where (x, y in um)
   * - latbit_1
     - D
     - 1
     - (1.61, 1.19)
   * - latbit_1
     - GATE
     - 3
     - (0.69, 1.53), (1.15, 1.53), (1.61, 1.53)
   * - latbit_1
     - Q
     - 3
     - (4.37, 0.85), (4.37, 1.19), (4.37, 1.53)
   * - wgate_1
     - CLK
     - 2
     - (0.69, 1.53), (1.15, 1.53)
   * - wgate_1
     - GATE
     - 1
     - (1.15, 1.19)
   * - wgate_1
     - GCLK
     - 3
     - (5.75, 0.85), (5.75, 1.19), (5.75, 1.53)
   * - ebufn_2
     - A
     - 1
     - (3.91, 0.85)
   * - ebufn_2
     - TE_B
     - 1
     - (0.69, 1.19)
   * - ebufn_2
     - Z
     - 1
     - (2.53, 0.85)
   * - a22oi_1
     - A1
     - 1
     - (1.15, 0.85)
   * - a22oi_1
     - A2
     - 1
     - (0.69, 0.85)
   * - a22oi_1
     - B1
     - 1
     - (1.61, 0.85)
   * - a22oi_1
     - B2
     - 1
     - (2.53, 0.85)
   * - a22oi_1
     - Y
     - 3
     - (2.07, 0.85), (2.07, 1.19), (2.07, 1.53)
   * - nand3_1
     - A
     - 1
     - (0.23, 0.85)
   * - nand3_1
     - B
     - 1
     - (1.15, 0.85)
   * - nand3_1
     - C
     - 1
     - (1.61, 0.85)
   * - nand3_1
     - Y
     - 1
     - (0.69, 1.53)

latbit_1's D lands at y = 1.19 um, clear of both word-line tracks, and its GATE
crossings at y = 1.53 um can be reached by a met1 drop from a word line at
y = 1.87 um, since the cell has no met1 between its rails.
``python3 -m kuslice.pin_access`` runs OpenROAD's pin access on every cell, beside
latbit_1 in both row flips, with the kit's own vias (see the README).
