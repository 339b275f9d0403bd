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
     - rails and nwell only
     - none
     - 1
   * - fill_2
     -
     -
     - rails and nwell only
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
several fingers is written as one line for each finger. The sizes of latbit_1 and
nand3_1 are provisional and can change when the cells are drawn.

Note that an nfet narrower than 0.42 um must be named
``sky130_fd_pr__special_nfet_01v8``. It is the same transistor as
``sky130_fd_pr__nfet_01v8`` under the standard-cell marker (areaid.sc), and Magic
extracts it under that name. ngspice has no ``nfet_01v8`` model below 0.42 um. The
present schematics use 0.42 um nfets throughout.

In the Verilog the ports follow the kit's order: outputs, inputs, then VPWR, VGND,
VPB and VNB. The supply ports are present only when ``USE_POWER_PINS`` is defined.
latbit_1 and wgate_1 are modelled as level-sensitive latches, which Icarus and Yosys
both read. The ``specify`` blocks hold zero delays until ``make views`` writes them
from the typical Liberty.

Drawn widths
------------

The drawn widths are filled in as the cells are drawn.

.. list-table::
   :header-rows: 1

   * - cell
     - goal (sites)
     - drawn (sites)
   * - latbit_1
     - 8
     - not drawn yet
   * - wgate_1
     - 11
     - not drawn yet
   * - ebufn_2
     - 7
     - not drawn yet
   * - a22oi_1
     - 5
     - not drawn yet
   * - nand3_1
     - 4
     - not drawn yet
   * - inv_1
     - 3
     - not drawn yet
   * - buf_4
     - 6
     - not drawn yet
   * - conb_1
     - 3
     - not drawn yet
   * - tap_1
     - 1
     - not drawn yet
   * - fill_1
     - 1
     - not drawn yet
   * - fill_2
     - 2
     - not drawn yet
