pfet threshold study
====================

Every pfet in the kuslice cells is sky130_fd_pr__pfet_01v8_hvt, because with the
standard-threshold pfet_01v8 a cell leaks 13 nW to 29 nW at 125 C, which is too
much for a storage array. The high-threshold pfet cuts that leakage by a factor of 150
to 270 at 125 C and slows a rising output by 15% to 36% at equal width, so the pfets
are widened where the row leaves room. This report gives the measurement of both
forms on the extracted layouts.

Method
------

``benches/pfet_threshold/run.py`` runs ngspice 45 on the netlists that ``signoff
extract`` writes, with the kit models in ``libs.tech/combined/sky130.lib.spice``.
The hvt form is the extracted netlist as it is. The standard form is a copy in which
every pfet_01v8_hvt is renamed pfet_01v8, so both forms have the same layout and
parasitics.

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - supply
     - 1.8 V on VPWR and VPB, VGND and VNB at 0 V
   * - gmin
     - 1e-15 S in every deck (the default 1e-12 S adds about 7 pW per cell)
   * - leakage
     - DC operating point at tt, current drawn from VPWR times 1.8 V, mean over the
       input states (8 for nand3_1, 6 for latbit_1)
   * - delay
     - transient at ss into 5 fF, input ramp from rail to rail in 100 ps, from 50% of
       the input to 50% of the output
   * - state check
     - the output of every leakage state, and of every delay run before and after the
       edge, must be within 10% of the supply of its rail

The latbit_1 states are GATE high with D low and high, and GATE low with each value
of D and of the stored bit. Its hold states start from a ``.nodeset`` on Q and on
the storage node store_b. Without it, the operating point of the hvt form of the
earlier 12-transistor cell left Q at 0.75 V in one hold state at -40 C and at 0.76 V
in another at 25 C, and the runner refuses such a state instead of averaging it.

Study
-----

Leakage is given at tt in nW and delays at ss in ps. The rising arcs are A falling
to Y rising for nand3_1 (B = C = 1) and D rising to Q rising for latbit_1 (GATE = 1).
The falling arcs are the same inputs in the other sense. latbit_1 is the
14-transistor cell.

.. list-table::
   :header-rows: 1

   * - cell
     - form
     - leakage -40 C
     - leakage 25 C
     - leakage 125 C
     - rise -40 C
     - rise 25 C
     - rise 125 C
     - fall -40 C
     - fall 25 C
     - fall 125 C
   * - nand3_1
     - hvt
     - 0.00099
     - 0.00101
     - 0.0497
     - 129.6
     - 118.1
     - 104.2
     - 129.6
     - 146.0
     - 168.5
   * - nand3_1
     - standard
     - 0.00129
     - 0.126
     - 13.3
     - 95.7
     - 87.8
     - 77.7
     - 129.0
     - 145.2
     - 167.8
   * - nand3_1
     - ratio hvt/standard
     - 0.766
     - 0.0080
     - 0.0037
     - 1.355
     - 1.345
     - 1.341
     - 1.005
     - 1.005
     - 1.004
   * - latbit_1
     - hvt
     - 0.00620
     - 0.00650
     - 0.189
     - 209.6
     - 215.4
     - 223.3
     - 377.6
     - 346.2
     - 315.8
   * - latbit_1
     - standard
     - 0.00471
     - 0.228
     - 28.6
     - 177.9
     - 185.6
     - 194.7
     - 295.4
     - 276.6
     - 255.8
   * - latbit_1
     - ratio hvt/standard
     - 1.316
     - 0.028
     - 0.0066
     - 1.178
     - 1.160
     - 1.147
     - 1.278
     - 1.252
     - 1.235

The falling output of nand3_1 is driven by nfets alone and is unchanged within 0.5%.
The falling Q of latbit_1 is 24% to 28% slower with hvt pfets, because D falling
first raises store_b through the two pfets of the write inverter before the output
inverter pulls Q down.

The hvt pfet at ss is faster when hot, so the rising delay of the hvt form is largest
at -40 C (129.6 ps for nand3_1 against 104.2 ps at 125 C). The ratio to the standard
form stays between 1.34 and 1.36 for nand3_1 at all three temperatures.

At -40 C both forms leak only a few pW, and latbit_1 leaks more with hvt pfets than
with standard ones. In a separate operating point at tt in the first run, a single
off pfet of 0.42 um drew 2.3 pA as pfet_01v8_hvt and 1.2 pA as pfet_01v8 at -40 C,
and the hvt current hardly changed up to 25 C. The cold leakage of the hvt cells is
therefore set by a current that barely depends on temperature.

Sizing
------

The table gives the output-rising delay of each drawn cell with an output at
ss_125C_1v80 into 5 fF, with the same ramp, for both forms of the layout as it is
now drawn. ebufn_2 does not invert, so its output-rising arc is A rising.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - hvt (ps)
     - standard (ps)
     - ratio hvt/standard
   * - nand3_1
     - A falling to Y rising (B = C = 1)
     - 104.2
     - 77.7
     - 1.341
   * - a22oi_1
     - A1 falling to Y rising (A2 = 1, B1 = B2 = 0)
     - 180.3
     - 132.5
     - 1.361
   * - ebufn_2
     - A rising to Z rising (TE_B = 0)
     - 221.8
     - 181.6
     - 1.221
   * - wgate_1
     - CLK rising to GCLK rising (GATE = 1)
     - 182.2
     - 156.1
     - 1.167
   * - latbit_1
     - D rising to Q rising (GATE = 1)
     - 223.3
     - 194.7
     - 1.147
   * - latbit_1
     - GATE rising to Q rising (D = 1, stored 0)
     - 224.4
     - 195.7
     - 1.147

The rise of nand3_1, a22oi_1, ebufn_2 and wgate_1 grows by more than 15% at equal
width. The pull-up pfets of a22oi_1 and ebufn_2 and the GCLK pfet of wgate_1 were
already 0.79 um, the most that the row holds, so they stay as drawn. nand3_1 was
widened, as the next section shows. latbit_1 was redrawn with 14 transistors and an
output inverter of its own (0.79 um pfet, 0.42 um nfet) and with 0.57 um write
pfets, and its rise is within 15% of its standard form.

Widening
--------

The first run of this study, at commit 45fe54a, measured nand3_1 with its pfets at
0.64 um, the width drawn for pfet_01v8. Its pfets are now 0.79 um. The table sets the
rising and falling delays of the standard-threshold design at 0.64 um, from that
run, beside the hvt design at 0.79 um, from the run below.

.. list-table::
   :header-rows: 1

   * - nand3_1 at ss, 5 fF
     - -40 C
     - 25 C
     - 125 C
   * - rise, pfet_01v8 at 0.64 um (ps)
     - 113.7
     - 103.2
     - 90.4
   * - rise, pfet_01v8_hvt at 0.79 um (ps)
     - 129.6
     - 118.1
     - 104.2
   * - rise ratio
     - 1.140
     - 1.144
     - 1.153
   * - fall, pfet_01v8 at 0.64 um (ps)
     - 125.8
     - 141.5
     - 163.0
   * - fall, pfet_01v8_hvt at 0.79 um (ps)
     - 129.6
     - 146.0
     - 168.5

At the row's full 0.79 um, the rising delay at ss_125C_1v80 is still 15.3% above the
standard-threshold design, just over the 15% that the plan allows. The wider pfets
also load Y with more drain, so the fall grows by 3%. At hvt and 0.64 um the rise
ratio was 1.366.

The first run also measured the 12-transistor latbit_1, whose pfets were all 0.42 um
and whose Q inverter also fed the hold stage. The 14-transistor cell with hvt pfets
rises faster from D than that cell did with standard-threshold pfets, and within 4%
as fast from GATE and in its fall.

.. list-table::
   :header-rows: 1

   * - latbit_1 at ss_125C_1v80, 5 fF
     - 12 transistors, pfet_01v8 (ps)
     - 14 transistors, pfet_01v8_hvt (ps)
   * - D rising to Q rising
     - 241.2
     - 223.3
   * - GATE rising to Q rising
     - 217.3
     - 224.4
   * - D falling to Q falling
     - 301.4
     - 315.8

Hand check of the leakage
-------------------------

The leakage of nand3_1 with A = B = C = 1 (tt, 125 C, hvt) is compared with the off
current of one pfet_01v8_hvt (w = 1 um, l = 0.15 um, Vgs = 0, Vds = -1.8 V, tt,
125 C, gmin 1e-15 S) times the width of the three off pfets in the extracted netlist.
The runner fails if the two differ by more than a factor of 2 either way.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - cell current from VPWR
     - 116.7 pA
   * - pfet off current per um of width
     - 34.65 pA
   * - off pfet width
     - 2.37 um (3 pfets of 0.79 um)
   * - estimate
     - 82.1 pA
   * - cell over estimate
     - 1.42

The cell draws more than the estimate. At 0.64 um, the first run found two causes
in separate operating points: the kit model gives 48 pA per um at w = 0.64 um
against 34.6 pA per um at 1 um, and the drain and source junctions of the three
pfets add about 14 pA. They were not measured again at 0.79 um.

Cross-check of the delay ratio
------------------------------

The saturation currents of the two pfets (w = 1 um, l = 0.15 um, Vgs = Vds = -1.8 V,
ss, 125 C) are 173.3 uA for pfet_01v8 and 124.1 uA for pfet_01v8_hvt, a ratio of
1.397. The rising delay ratio hvt/standard of nand3_1 at ss, 125 C is 1.341, which is
4.0% below the current ratio. The runner fails if they differ by more than 20% of
the current ratio, which would catch a doubled delay or a swapped edge or sense.

gmin
----

Every deck sets gmin to 1e-15 S. The run repeats the nand3_1 leakage of the hvt form
at ngspice's default of 1e-12 S, to show what the default adds.

.. list-table::
   :header-rows: 1

   * - nand3_1, hvt, tt (nW)
     - -40 C
     - 25 C
     - 125 C
   * - gmin 1e-15 S
     - 0.00099
     - 0.00101
     - 0.0497
   * - gmin 1e-12 S
     - 0.00728
     - 0.00751
     - 0.0564

At the default, the cell reports 7.5 times its leakage at 25 C.

The run
-------

The figures come from this command, run from the repository root at commit 1ab185b
on 2026-12-20, after drawing the cells with ``python3 -m kuslice.build --out build``
and extracting the five cells with ``signoff extract`` (``make pfet-study`` does all
three):

.. code-block:: sh

   python3 benches/pfet_threshold/run.py --out build/pfet_threshold

It ran 19 ngspice decks, three at a time on one thread each, in 47 s. The figures of
the standard-threshold nand3_1 at 0.64 um and of the 12-transistor latbit_1 come from
the first run of the same command at commit 45fe54a.
