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
     - 12
     - 8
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
latbit_1 uses 0.36 um nfets throughout, and every other cell uses 0.42 um.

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
     - 8
     - 9
     - 0.36 / 0.42
   * - nand3_1
     - 4
     - 4
     - 0.42 / 0.64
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
   * - wgate_1, ebufn_2, a22oi_1, inv_1, buf_4, conb_1
     - 11, 7, 5, 3, 6, 3
     - not drawn yet
     -

latbit_1 misses its goal by one site. Its two stages both need GATE on one row
and gate_b on the other, and those four gate halves stand on either side of the
store_b contact column. GATE crosses under the store_b strip in poly, and gate_b
crosses over it in met1, because li1 and poly alone cannot carry both crossings in
the 2.38 um row. The poly crossing leaves no room to contact the other two gate
halves in place, so their contacts stand beside them, and those offsets cost the
extra site.

The gate_b jumper is the only met1 inside a cell between the rails. It runs at
y = 1.29 to 1.52 um from x = 0.185 um to the middle of latbit_1, and at y = 0.755 to
0.985 um from the middle to x = 2.845 um (LEF OBS). Tracks at y = 0.51 um and
1.87 um stay free over the whole cell.
