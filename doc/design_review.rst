Design review
=============

Before any design work, reviewers who had no part in the plan worked concrete cases
through it. Each row below is a failing case that they showed, with the fix that the plan now
carries and the test or run that covers it. Rows 12 to 16 came later: row 12 was
found while latbit_1 was drawn, and rows 13 to 16 come from a second reading of the
plan against the specification. Rows 17 and 18 were found while wgate_1 and ebufn_2
were drawn. Rows 19 to 22 come from a review of the plan with those drawn widths, by
a reviewer who had no part in drawing them. It assembled a write word-line row
(wgate_1, 8 latbit_1 with fill, ebufn_2 and taps, GCLK on met1 over 75.2 um) and a
bitline column (8 latbit_1 and ebufn_2 on a met2 bitline into a22oi_1) from the
drawn cells, extracted them with Magic (no resistance), and simulated them in
ngspice. Every pfet of those netlists was renamed pfet_01v8_hvt, as the plan
requires, and inv_1 and buf_4 were schematics at 0.42 um nfets and 0.79 um pfets,
since they are not drawn yet. Its decks and layout scripts were run outside the
project and are not kept here. Rows 23 to 26 come with the move of every pfet to
pfet_01v8_hvt. Their failing cases were run on the drawn cells, as each row says.
Rows 27 to 29 come with the 14-transistor redraw of latbit_1. Rows 30 to 35 come
from a review of that redraw by a reviewer who had no part in it. It ran ngspice
with the kit's models on the extracted cells at tt, ss and ff (and fs and 1.62 V
where noted), with 20% to 80% slews of 50 ps unless a row says otherwise, and a
word line of wgate_1 driving 8 latbit_1 GATE pins and 15 fF of met1. Its decks
were run outside the project and are not kept here. A row whose part is not built
yet says so, and its part is held open by the row of ``signoff/pending`` that is
named. Rows 36 and 37 come with the sequential characterisation, from its own
runs, and row 38 from a fault of its published CLK-low width of wgate_1. Rows 39
and 40 come from a review of that row's fix by a reviewer who had no part in it. It
drove the extracted wgate_1 and latbit_1 with the characteriser's own sequences and
pass rules, which reproduced the published widths to 0.1 ps, and its decks were run
outside the project and are not kept here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - One transient of the whole macro (about 4,300 transistors) takes about 580 s
       at ss 125 C on one thread, so characterising it, or re-simulating it bit by
       bit in sign-off, does not fit the CI time.
     - high
     - The macro is signed off as an analog block. Its Liberty is measured on path
       netlists cut from the extracted macro, and one long whole-macro run per
       corner checks the read data and the access times.
     - Not covered yet (macro not built, ``rf16x8:*``).
   * - 2
     - A read word line drives 16 TE_B pins and about 24 um of wire (80 fF). A
       nand3_1 takes over 1 ns into that at ss_125C_1v80.
     - medium
     - A buf_4 drives each read word line, and the read budget counts 16 loads.
     - Not covered yet (macro not built, ``rf16x8:*``).
   * - 3
     - Poly over ndiff in a ``.mag`` becomes Magic's nfet, which must be 0.42 um
       wide and extracts as nfet_01v8, while our GDS read back gives scnfet. The
       XOR stays empty, yet the ``.mag`` fails Magic's DRC at 0.36 um.
     - medium
     - The ``.mag`` writer paints transistors under areaid.sc as scnmos and scpmos.
       The round trip also compares the devices that Magic extracts from the
       ``.mag`` and from our GDS.
     - ``tests/test_round_trip.py``: an empty XOR, equal labels and equal devices
       for every drawn cell, and a planted nmoslvt device that the device
       comparison catches.
   * - 4
     - ngspice has no nfet_01v8 model at 0.36 um, and Magic extracts an nfet under
       0.42 um inside areaid.sc as special_nfet_01v8.
     - medium
     - Schematics name every nfet under 0.42 um special_nfet_01v8.
     - LVS of latbit_1 in ``signoff run signoff/kuslice.toml`` (12 devices, all
       nfets 0.36 um).
   * - 5
     - ebufn_2 with 8 transistors gives Z = !A and needs TE as well as TE_B.
     - medium
     - 12 transistors: an inverter on A, an inverter on TE_B and the doubled
       three-state inverter.
     - LVS of ebufn_2 in ``signoff run signoff/kuslice.toml`` (12 devices and 7
       ports match), and its logic check at the three corners, which drives Z
       from both rails and off.
   * - 6
     - The macro has no timing view at the parent's corners (ss_100C_1v60,
       ff_n40C_1v95), and the write race is never simulated at the fast corner.
     - high
     - The macro is characterised at those corners too, and the write-race bench
       runs at ff_n40C_1v95 with mismatch.
     - Not covered yet (``rf16x8:*``).
   * - 7
     - The macro OBS covers its own met3 pins, so the router finds no access point.
     - high
     - OBS leaves a cut around each pin out to the macro edge.
     - Not covered yet (``rf16x8:*``, ``rf16x8_top:*``).
   * - 8
     - The first routed block has no buffer or tie cell, so the stock flow stops.
     - medium
     - The block is routed by our own OpenROAD script until buf_4 and conb_1
       exist.
     - Not covered yet (``kuslice:routed``).
   * - 9
     - With taps only at the row's left end, slices 1 and 2 lie more than 15 um
       from a tap.
     - medium
     - Tap columns stand between the decoder column and slice 1, and after every
       fourth slice.
     - Not covered yet (``rf16x8:*``).
   * - 10
     - The comparison with sky130hd needs its own Liberty of the kit cells and a
       whole flow, which do not fit in CI.
     - high
     - ``make compare`` builds and judges them. CI runs only the comparison's own
       tests on fixtures.
     - Not covered yet (``study:comparison:sky130hd``, ``hd_cells:*``).
   * - 11
     - inv_1 does not fit in 2 sites (0.94 um of diffusion with its spacing).
     - low
     - inv_1 is planned at 3 sites.
     - The port table in ``doc/cells.rst``. Its layout is not drawn yet
       (``kuslice:drc:kuslice__inv_1``).
   * - 12
     - In latbit_1 both clocked stages need GATE on one row and gate_b on the
       other, on either side of the store_b contact column. Li1 and poly cannot
       carry both crossings in the 2.38 um row, so the plan's five free met1 tracks
       over every cell do not hold for latbit_1.
     - medium
     - The 12-transistor layout crossed gate_b over the strip in a met1 jumper.
       The 14-transistor redraw puts the write stage's clocked devices at the
       supply end, so that its clock column stands next to the gate inverter and
       one poly strap changes GATE and gate_b over. li1 and poly then carry every
       crossing, and latbit_1 has no met1 between its rails.
     - LVS, DRC and the LEF (no met1 OBS) of latbit_1 in ``signoff run
       signoff/kuslice.toml``. The word-line tracks over the array are not
       covered yet (``rf16x8:*``).
   * - 13
     - wgate_1 setup found by "the output is right and its delay grows by at most
       10%" accepts a runt GCLK pulse in a disabled cycle, because a disabled
       cycle has no wanted GCLK edge. In the macro such a pulse overwrites the
       old word.
     - high
     - In every disabled cycle GCLK must stay below 10% of the supply throughout
       CLK high, in the setup and hold search of wgate_1 and for every unselected
       GCLK in the macro's WE and WA setup and hold.
     - The characteriser's setup and hold search of wgate_1 applies the rule
       (``tests/test_sequential.py``: a runt of 0.181 V fails and one of 0.179 V
       passes), and signoff's setup and hold items of wgate_1 pass at the
       three CI corners. The macro's unselected GCLK check is not covered yet
       (``rf16x8:*``). The schematic run of ``benches/review/wgate_1_runt.sp``
       (tt, 25 C, 5 fF on GCLK) found no window at 121.8 ps. On the extracted
       cell with hvt pfets, ``benches/review/run.sh wgate_1_runt`` at commit
       ab54cae gives the offset from which GCLK ends low, and the one from which
       its peak stays below 0.18 V, as 233.5 and 233.5 ps at tt, 310.8 and
       310.8 ps at ss_125C_1v80, and 321.6 and 321.7 ps at ss_n40C_1v80. At
       ss_n40C_1v80 that leaves a window of 0.16 ps in which GCLK ends low but
       peaks at 0.87 V, a miss of the rule that is listed here. The published
       setup of GATE falling (the disabled cycle, at 0.01 ns slews) is 224.6 ps
       at tt, 304.7 ps at ss_125C_1v80 and 314.5 ps at ss_n40C_1v80, and it
       grows with slew (369.1 ps with GATE at 0.1225 ns at ss_n40C_1v80).
   * - 14
     - The latbit_1 feedback inverter reads Q, the loaded output pin. With a heavy
       Q load, store_b flips and GATE falls, the feedback turns on while Q is still
       old and writes store_b back, so the required setup grows with the Q load.
     - high
     - latbit_1 setup and the minimum GATE pulse width are measured and published
       with Q at its Liberty max_capacitance.
     - The characteriser bisects the setup at the smallest and the largest load
       of Q's delay table (0.46 fF and 112.4 fF at tt) and publishes the larger.
       At tt with 0.01 ns slews it finds 71.3 ps and 72.3 ps for a rising D and
       113.3 ps and 134.8 ps for a falling D, and with 0.1225 ns slews 137.7 ps
       and 134.8 ps, and 110.4 ps and 130.9 ps; signoff's setup items pass at
       every corner. Its criterion also bounds the delay push-out to 10%, which
       the bench below does not.
       The run ``benches/review/latbit_1_setup_load.sp`` on the extracted
       12-transistor latbit_1 (tt, 25 C) showed the case: the least D-to-GATE
       offset that still captures a rising D was 74 ps at 1 fF of Q load, 138 ps
       at 10 fF, 341 ps at 30 fF and 661 ps at 60 fF. At 60 fF store_b was fully
       written when GATE fell, Q had reached only 0.67 V, and the feedback wrote
       store_b back. The same deck (``benches/review/run.sh latbit_1_setup_load``),
       which now steps D both ways, gives on the 14-transistor cell with 0.57 um
       write pfets, at commit 1ab185b, 79.9 ps at 1 fF, 78.7 ps at 10 fF, 78.5 ps
       at 30 fF, 78.4 ps at 60 fF and 78.4 ps at 100 fF for a rising D, and
       111.3, 109.4, 108.9, 108.7 and 108.6 ps for a falling D. The offset at
       100 fF is within 3% of the one at 1 fF for both. At every load store_b is
       still near 0.4 V (rising D) or 0.6 V (falling D) when GATE closes on the
       last failing offset, and no load writes the old value back. Row 27 holds
       this fault and its fix.
   * - 15
     - The write path has about 30 ps of race margin at ff_n40C_1v95 against its
       own 50 ps limit, and no stage of the planned data path adds delay.
     - high
     - The data path gets two inv_1 in series between each data-in latch and its
       buf_4, sized for 50 ps with mismatch at ff_n40C_1v95.
     - Not covered yet (``rf16x8:*``).
   * - 16
     - Five whole-macro runs of about 580 s each do not fit the 60-minute CI on two
       cores.
     - medium
     - CI runs the five-corner benches on a reduced extracted netlist that keeps
       the exercised words and every line load. The whole macro at five corners
       runs in a separate target that a release requires.
     - Not covered yet (``rf16x8:*``). CI takes 49 s on two cores today
       (``doc/reports/ci_time.rst``).
   * - 17
     - wgate_1 has the split clock columns of latbit_1 on either side of the en_b
       contact column, and its NAND needs CLK again beside en at the far end of
       the latch. CLK and clk_b must cross between the clocked columns, and CLK
       must then pass the en and gclk_b links, which each join the n and p rows
       across the whole channel. Li1 and poly alone do not close this at 11, 12
       or 13 sites.
     - medium
     - clk_b crosses in poly and CLK reaches its three gate groups through one
       met1 strap (y = 0.815 to 1.55 um), which leaves the tracks at y = 0.51 um
       and 1.87 um free. The cell is 13 sites against a goal of 11, and its latch
       nfets are 0.36 um. The LEF writer follows the strap, so CLK's antenna gate
       area counts all six gates.
     - LVS, DRC and LEF of wgate_1 in ``signoff run signoff/kuslice.toml``, and
       ``tests/test_lef.py`` (CLK gate area 0.36 um2 by hand). The word-line
       tracks over it are not covered yet (``rf16x8:*``).
   * - 18
     - The tri-state stage of ebufn_2 needs TE_B on its pfet gates and te on its
       nfet gates. The 0.70 um channel holds one row of poly contacts, so a split
       gate column cannot be contacted on both halves, and with Z in the middle
       five nets must pass Z where li1 and poly give three ways past it.
     - medium
     - The TE_B pfets and the te nfets stand in columns of their own, joined in
       pairs by poly straps, and te and a_b cross in two met1 jumpers that keep
       the tracks at y = 0.51 um and 1.87 um free. The cell is 10 sites against a
       goal of 7, so a bit slice is 20 sites (9.20 um), not 17.
     - LVS, DRC and LEF of ebufn_2 in ``signoff run signoff/kuslice.toml``. The
       macro budgets with the wider slice are not covered yet (``rf16x8:*``).
   * - 19
     - Write race at ff_n40C_1v95. From CLK falling to the far latch's gate_b at
       50% takes 0.375 ns with the drawn wgate_1 (0.266 ns with the kit's
       dlclkp_1 in its place), while the data path (data-in latch, two inv_1,
       buf_4, write bitline with 15 other D pins and 7 fF) takes 0.317 ns for a
       rising D and 0.378 ns for a falling one. The margin is -57 ps (D rising)
       and +3 ps (D falling) against a limit of at least 50 ps. The stored value
       still held with the data side 140 ps early and flipped at 160 ps.
     - high
     - The data-path delay is sized from the simulated closing path of the
       drawn wgate_1 row, not from kit gate delays, and the write-race bench
       runs both data polarities, with the margin taken at 50% crossings. If the
       delay chain no longer fits the periphery rows, the output nfet of wgate_1
       (0.42 um into about 35 fF) is widened instead.
     - Not covered yet (``rf16x8:*``, the write-race row of the macro at
       ff_n40C_1v95).
   * - 20
     - Both word lines need the track at y = 0.51 um. ebufn_2's TE_B has one clear
       crossing, at (0.69, 1.19), and a met1 drop to it from y = 1.87 um runs
       through the te jumper. latbit_1's GATE crossings are at y = 0.85 um, and a
       drop to them from y = 1.87 um runs through the gate_b jumper. Both pins
       flip together in MX rows, so flipping does not help.
     - medium
     - RWL_B takes the track at y = 0.51 um, which TE_B forces. The redrawn
       latbit_1 gives GATE clear crossings at (0.69, 1.53), (1.15, 1.53) and
       (1.61, 1.53) um and holds no met1, so GCLK at y = 1.87 um drops to GATE in
       met1. D lands at (1.61, 1.19), clear of both word lines.
     - The crossings: the pin access table of ``doc/cells.rst`` and its test in
       ``tests/test_lef.py``. The word lines themselves are not covered yet: the
       macro's DRC and LVS (``rf16x8:*``).
   * - 21
     - The pin access pad of the plan (0.26 um by 0.29 um) is no kit via. The
       kit's L1M1_PR has met1 0.29 um wide and 0.23 um tall, and L1M1_PR_R and
       L1M1_PR_M 0.23 um wide and 0.29 um tall. The wide form at TE_B of ebufn_2
       comes 0.13 um from the a_b jumper, and at GATE and CLK of wgate_1 0.125 um
       from the CLK strap. The tall form at y = 0.85 um or 1.53 um comes 0.125 um
       from a word line at y = 0.51 um or 1.87 um. Every drawn pin keeps at least
       one legal form at one crossing.
     - low
     - The LEF writer's check keeps the plan's 0.26 um by 0.29 um pad, which
       holds the tall kit form (0.23 um by 0.29 um), so a clear crossing always
       takes the tall form. OpenROAD's pin access run places the kit's own vias.
       The macro records which form it uses beside its word-line tracks.
     - The LEF writer's refusal and its tests in ``tests/test_lef.py``, and
       ``tests/test_pin_access.py`` (OpenROAD pin access of every drawn cell
       beside latbit_1 in both flips). The macro's choice is not covered yet
       (``rf16x8:*``).
   * - 22
     - The area budget no longer holds. A bit is 20 sites (21.90 um2, planned
       18.6 um2), the array 2803 um2 (planned 2380 um2), a row 84.64 um wide
       (planned 74.5 um), and the macro about 3827 um2 with 19 rows (planned
       3350 um2).
     - low
     - None needed for the specification: the macro is still 48% of the
       7888 um2 core that the stock flow gives on sky130hd, and below its
       5969 um2 of cells. The macro issue takes these widths for its floorplan.
     - Not covered yet (``rf16x8:*``, the macro SIZE, and
       ``study:comparison:sky130hd``).
   * - 23
     - With the request's standard-threshold pfet_01v8, the extracted cells leak
       far more when hot: nand3_1 13.3 nW and latbit_1 7.57 nW at tt 125 C
       (mean over their input states), against 0.050 nW and 0.125 nW with
       pfet_01v8_hvt in the same layouts. An array of such bits would leak many
       times as much as the sky130_fd_sc_hd flip-flop array it must beat.
     - high
     - Every pfet is pfet_01v8_hvt under one hvtp band, and nand3_1's pfets are
       widened to 0.79 um to win back most of the rise. The misses against the
       15% allowance are listed in Cell library, High-threshold pfets.
     - ``benches/pfet_threshold/run.py`` (figures and the run in the
       report "pfet threshold study"), LVS of every cell in signoff, and
       ``tests/test_views_parse.py``, which refuses a CDL that names a plain
       pfet_01v8.
   * - 24
     - An hvtp band that ends 0.18 um beyond the pfet gates leaves a gap at the
       VPWR rail between the bands of flipped rows. With every band ending at
       y = 2.325 um, signoff's abutment check reported 399 hvtp.2 errors from
       the kit deck, first between fill_1, fill_2 and tap_1 at y = 2.38 um.
     - high
     - One band per cell over its full width, from y = 1.175 um (the nwell
       edge) to the top edge.
     - abutment and drc in ``signoff run signoff/kuslice.toml``, and
       ``tests/test_round_trip.py``, which checks the band of every drawn cell
       and its mask hint in the ``.mag``.
   * - 25
     - Fill and tap cells without the band leave the bands of neighbouring
       cells ending at their edges, and in staggered rows those bands touch at
       a corner on the rail. With the band left out of fill_1, fill_2 and
       tap_1, signoff's abutment check reported hvtp.1 and hvtp.2 from the kit
       deck at a22oi_1 beside fill_1 and tap_1 at y = 2.38 um.
     - high
     - tap_1, fill_1 and fill_2 carry the same band, written as a mask hint in
       their ``.mag``.
     - abutment in ``signoff run signoff/kuslice.toml``, and
       ``tests/test_round_trip.py`` (the band of every drawn cell).
   * - 26
     - ngspice's default gmin of 1e-12 S puts a conductance across every
       junction, which outweighs the real leakage of an hvt cell when cool. The
       extracted nand3_1 reports 7.51 pW at tt 25 C with the default, where
       gmin 1e-15 S gives 1.01 pW.
     - medium
     - Every leakage operating point runs at gmin 1e-15 S, and the figure is
       stated with the result.
     - ``benches/pfet_threshold/run.py``, which runs at 1e-15 S and repeats
       nand3_1 at the default (the report "pfet threshold study", gmin). The Liberty
       leakage comes with the characteriser (``kuslice:liberty:*``).
   * - 27
     - The hold inverter of the 12-transistor latbit_1 read Q, the loaded output
       pin. With hvt pfets, ``benches/review/run.sh latbit_1_setup_load`` on
       that cell at commit 52b8af2 (tt, 25 C) gave a least capturing offset of
       75.7 ps at 1 fF on Q, 157.9 ps at 10 fF, 412.2 ps at 30 fF, 816.6 ps at
       60 fF and 1368.9 ps at 100 fF, and a heavy Q wrote the old value back.
     - high
     - 14 transistors: an internal inverter copies the stored value into the
       hold inverter, and a separate inverter drives Q.
     - LVS of latbit_1 in signoff, the planted fault that cuts the internal hold
       node, and the same bench on the 14-transistor cell (row 14).
   * - 28
     - D of the 12-transistor latbit_1 had one track crossing, under its met1
       jumper, so no mcon and met1 pad could land on it. ``python3 -m
       kuslice.pin_access`` on the LEF of commit f7a3d27 stopped with ``[ERROR DRT-0073] No access point for
       a22oi_1_r0_0_latbit_1/D (kuslice__latbit_1)``, and the pin-on-track test
       had looked at li1 alone.
     - high
     - The LEF writer refuses a signal pin without a clear crossing for an mcon
       and a 0.26 um by 0.29 um met1 pad, 0.14 um from every met1 shape of the
       cell. The redrawn latbit_1 holds no met1, and its D lands at
       (1.61, 1.19) um.
     - ``tests/test_lef.py`` (one clear crossing, the same crossing covered,
       met1 at 0.135 um and at 0.14 um from the pad, a pin without li1, every
       drawn cell) and ``tests/test_pin_access.py`` (the library, and a LEF with
       a blocked pin that must fail). The routed block (``make block``) reaches
       every pin of its 63 logic cells, 20 of them latbit_1, with no DRT-0073
       and no violation left.
   * - 29
     - The 14-transistor latch does not fit 9 sites. As drawn, its diffusion
       spans 4.33 um, and 9 sites leave 3.87 um between the diffusion edge
       clearances.
     - medium
     - latbit_1 is 10 sites wide, its goal.
     - drc, lef and abutment of latbit_1 in ``signoff run
       signoff/kuslice.toml``.
   * - 30
     - store_b of latbit_1 rose slowly: it charged through the two series
       0.42 um hvt write pfets and carries the gate of the 0.79 um output pfet.
       At ss_n40C_1v80 with 1 fF on Q, D to Q took 143 ps rising and 351 ps
       falling, GATE to Q 144 ps and 404 ps, and store_b's rising slew was
       345 ps against 56 ps falling. The setup for a falling D (265 ps with a
       10% push-out at 100 fF) and the least GATE pulse for a falling Q
       (331 ps) were about twice the rising ones.
     - medium
     - The write pfets are widened to 0.57 um, as far as the 10-site layout
       allows (see the cell guide). At ss_125C_1v80 into 5 fF the D to Q fall
       went from 407.3 ps to 315.8 ps and the rise from 216.6 ps to 223.3 ps
       (``make pfet-study`` at aa2582e and at 1ab185b), and at tt the setup for
       a falling D went from 162.3 ps (the run at 29a24b9) to 111.3 ps at 1 fF
       (row 14). Leakage at tt 125 C rose from 0.174 nW to 0.189 nW. The
       figures at ss_n40C_1v80 were not measured again, and the write-race
       bench must run again once it exists.
     - The setup bench, which steps D both ways (row 14), the pfet threshold
       study, and the published setup, hold and pulse width of latbit_1 for both
       D senses, which signoff's arcs items check at every corner.
   * - 31
     - A word line rises slowly. GCLK of wgate_1 driving 8 GATE pins (2.8 fF to
       3.0 fF each) and 15 fF of met1 has a 748 ps rising slew at
       ss_n40C_1v80 (284 ps falling), and CLK to the far GATE takes 589 ps
       rising. The far bit is written only if CLK stays high for 725 ps at
       ss -40 C (592 ps at ss 125 C), 2.2 times the cell's own least pulse.
     - medium
     - Drive GCLK harder: a larger output stage in wgate_1 or a buffer per word
       line. Doubling the output inverter on an edited copy of the netlist gave
       a 388 ps rising slew and a 412 ps least CLK pulse.
     - Not covered yet: the macro's least CLK pulse on a path netlist that keeps
       the whole word line (``rf16x8:*``).
   * - 32
     - A slow GATE edge samples the two D senses far apart. The gate inverter
       switches at 0.76 V to 0.84 V, so gate_b turns the write pfets off late.
       With a 1.5 ns GATE slew a falling D must stay 231 ps after GATE's 50%
       point at ff_n40C_1v95 and 331 ps at ss_n40C_1v80, while a rising D must
       lead by 411 ps at ss -40 C.
     - low
     - None for the macro, where the far bit's hold on the real word line is
       -45 ps to -171 ps from its own GATE. The setup and hold tables must reach
       the 1.5 ns GATE slew for both D senses.
     - The setup and hold tables of latbit_1 run to a 1.5 ns GATE slew for both
       D senses (at tt a rising D needs 902.3 ps of setup there), and signoff's
       setup and hold items pass at every corner.
   * - 33
     - The 14-transistor latbit_1 leaks 0.174 nW at tt 125 C (mean of its 6
       states, gmin 1e-15 S), 41% more than the 12-transistor cell's 0.124 nW,
       which the plan's leakage figures still use. With the write pfets at
       0.57 um (row 30) it leaks 0.189 nW.
     - low
     - None: the two added inverters are the purpose of the redraw. Macro
       leakage estimates take 0.189 nW per bit.
     - The report "pfet threshold study", and the Liberty leakage of latbit_1,
       which signoff's arcs items check.
   * - 34
     - D toggling while GATE is low drives the floating write nodes beyond the
       rails through the D devices next to store_b: write_p reaches 2.46 V at
       ff_n40C_1v95 and write_n -0.34 V at ss 125 C, and store_b moves by up to
       136 mV (7% of the supply, ff 125 C). store_b never comes near 50%.
     - low
     - None needed. Moving the clocked devices next to store_b cut the kick
       below 0.5% on an edited copy but slowed the D to Q fall from 351 ps to
       409 ps.
     - Not covered by a project bench.
   * - 35
     - The write-race reference of row 19 is pessimistic. It takes the far
       latch's gate_b 50% point, 377 ps after CLK at ff_n40C_1v95, while the
       latch's own bisected hold on the drawn word line is 210 ps (D rising) and
       215 ps (D falling) after CLK. Against row 19's data-path delays the
       margin would be +107 ps and +164 ps, not -57 ps and +3 ps, so the planned
       delay chain may be about 160 ps longer than needed.
     - low
     - The write-race margin is data arrival minus the far latch's bisected hold
       on the real word line.
     - Not covered yet (the write-race bench of ``rf16x8:*``).
   * - 36
     - A setup or hold bisected at a heavy load alone comes out too small,
       because the 10% delay allowance grows with the delay. In the
       characteriser's runs the heavy load alone would have published, for
       wgate_1's enabled-cycle setup at 0.01 ns slews, 76.2 ps where the light
       load needs 187.5 ps at tt (155.3 ps against 278.3 ps at ss_125C_1v80),
       and for latbit_1's rising-D setup with a 1.5 ns GATE slew at
       ss_125C_1v80, 668.0 ps where 989.3 ps is needed.
     - high
     - Every setup, hold and pulse width is bisected at the smallest and the
       largest load of the output's delay table, and the larger is published.
     - ``tests/test_sequential.py`` (unequal values in both orders), and
       signoff's setup and hold items of latbit_1 and wgate_1 at every corner.
   * - 37
     - A GATE pulse width found only until the value is stored is too short.
       For latbit_1 at tt with a 0.01 ns GATE slew and Q falling into the heavy
       load, a deck run outside the project (not kept here) found the value
       stored from 158.6 ps of GATE high, where GATE to Q
       takes 1286.6 ps against 880.2 ps when settled (46% more); at
       ss_125C_1v80, 209.2 ps gives 1650.6 ps against 1135.7 ps.
     - high
     - The pulse width is bisected with the setup criterion: the right value
       and a delay within 10%, at both loads. The published widths are 187.8 ps
       at tt and 255.9 ps at ss_125C_1v80.
     - Signoff's pulse items of latbit_1 at every corner (the cell works at the
       published width and is disturbed 30% short of it), and
       ``tests/test_sequential.py``. wgate_1's pulse items are pending (row 38).
   * - 38
     - At the largest GCLK load, two enabled cycles around the published CLK-low
       width (tt, 258.8 ps) left GCLK at 85% of the supply.
     - high
     - Two enabled cycles are searched too: 679.8 ps (make lib at 7a12270).
     - Spec row wgate_1_clk_low_pulse; ``tests/test_sequential.py``.
   * - 39
     - At the published CLK-low width plus 2 ps and the largest GCLK load, GCLK
       dips only to 0.897 V (681.8 ps at 112.2 fF, tt) and crosses half the
       supply about 30 ps after CLK has risen. Its next rise comes 60.9 ps after
       CLK, where the table gives 1121.5 ps. A latbit_1 on that GCLK never
       closes: at tt a D edge 800 ps after CLK falls reaches Q at 1064 ps, while
       STA holds the latch closed until 1804 ps, so a hold check downstream is
       about 1 ns optimistic. At 44.9 fF the same width pulls GCLK to 0.07 V, so
       the macro's word line (about 39 fF) is not affected.
     - medium
     - None yet. The rule of the Liberty header is kept. GCLK held below 10% of
       the supply would need 1304.9 ps at tt, 1762.9 ps at ss_125C_1v80 and
       1146.4 ps at ss_n40C_1v80 (0.01 ns CLK slew), which a table without a
       load index would also impose on light loads. A width table by GCLK load
       would serve both.
     - Stretch row wgate_1_clk_low_pulse_full of ``signoff/kuslice.toml``,
       GCLK within 10% of ground at the same pulses, prints the miss at every
       run (50.12% of the supply at its worst).
   * - 40
     - wgate_1's setup for a falling GATE is characterised at GATE slews of
       0.01, 0.1225 and 1.5 ns only, and the need bows above the straight line
       between them. With CLK at 0.01 ns, a GATE fall at the interpolated setup
       plus 2 ps leaves the cycle enabled and GCLK pulses to 1.80 V. At tt the
       table gives 427.0 ps at a 0.6507 ns GATE slew where 454.1 ps is needed
       (6.4% short), and 316.5 ps at 0.2823 ns where 328.1 ps is needed. At
       ss_125C_1v80 it gives 496.3 ps at 0.6507 ns against 522.5 ps.
     - high
     - None yet. Characterise setup and hold on the seven slews of the delay
       tables, or hold the table to no less than a fresh search at slews between
       its points. The GATE-rise setup and latbit_1's tables were not run off
       their points.
     - Not covered yet. Signoff's setup items simulate grid points, where the
       table is exact.
