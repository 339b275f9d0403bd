CI time
=======

The table gives the wall time of each stage of ``.ci/run``, as the script prints it
at the end of a run. Each run was made on a clean clone with an empty HOME. The
two-core runs used ``taskset -c 0,1 bash .ci/run``, the smallest machine that CI runs
on.

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores, c03d50c (s)
     - 2 cores, c03d50c (s)
     - 2 cores, a638082 (s)
     - 8 cores, ce15df8 (s)
     - 2 cores, ce15df8 (s)
     - 2 cores, 22198b5 (s)
     - 2 cores, d9e1060 (s)
     - 2 cores, ebb1f95 (s)
     - 2 cores, 35d5dc2 (s)
     - 2 cores, edda1ea (s)
     - 2 cores, 2d28d3c (s)
     - 2 cores, 6b8ea84 (s)
   * - install-debian
     - 13
     - 5
     - 4
     - 13
     - 5
     - 4
     - 5
     - 7
     - 4
     - 5
     - 4
     - 10
   * - check-tools
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - install-python
     - 9
     - 11
     - 7
     - 8
     - 9
     - 10
     - 8
     - 15
     - 11
     - 8
     - 9
     - 8
   * - test (draw, pytest, block, characterise, signoff run)
     - 28
     - 33
     - 30
     - 46
     - 66
     - 58
     - 87
     - 141
     - 293
     - 280
     - 1033
     - 870
   * - total
     - 50
     - 49
     - 41
     - 67
     - 80
     - 72
     - 100
     - 163
     - 308
     - 293
     - 1046
     - 888

At a638082 the test stage draws the five drawn cells, runs 90 pytest cases (14 s,
most of it the Magic round trip) and runs ``signoff run signoff/kuslice.toml``
(about 15 s). At ce15df8 it draws eight cells, writes the interface Liberty, runs
139 pytest cases (27 s on two cores) and runs sign-off with its two planted faults.
The two-core run at ce15df8 shared the machine with a design-review job that ran
ngspice, so it may be a few seconds slow. At 22198b5, with hvt pfets in every
cell, it runs 175 pytest cases (22 s on two cores), 30 of them for the pfet
threshold study's runner on saved ngspice output. Characterisation, the routed block and
the macro are not built yet, so their stages are not in these figures.

From d9e1060 on, ``make test`` also places and routes the block (``make block``)
before sign-off, and sign-off runs DRC and LVS on it. On two cores ``make block``
took 12 s alone at d9e1060 (9 s of it OpenROAD and the GDS stream), and the test
stage ran 235 pytest cases in 31 s. The run at ebb1f95 shared the machine with a
characterisation job that kept four ngspice processes busy, so its figures are
slow: pytest took 50 s and the block 24 s.

From 35d5dc2 on, ``make test`` also characterises nand3_1, a22oi_1 and ebufn_2 at
the three CI corners (``make lib``) before sign-off. In the two-core run at 35d5dc2
the characteriser made 3,240 ngspice runs (transients and operating points) in
147 s, the test stage ran 280 pytest cases in 57 s, and the block took 8 s. The
table gives ``make lib`` alone, as the characteriser's development runs measured it
on a clean build. The runs per cell are the same at every corner within a few
points.

.. list-table::
   :header-rows: 1

   * - run
     - wall time
     - of it characterising
   * - ``taskset -c 0,1 make lib``, machine otherwise quiet
     - 2 min 37 s
     - 151 s
   * - ``taskset -c 0-3 make lib``
     - 1 min 29 s
     - 83 s
   * - ``make lib JOBS=6`` on eight cores, beside other ngspice work
     - 1 min 9 s
     - 64 s
   * - ``make lib`` on all eight cores (``nproc``), machine otherwise quiet, at edda1ea
     - 1 min 3 s
     - 58 s

At tt, every delay and slew of the three cells was also run with a fixed 1 ps step
(``python3 -m kuslice.characterise --fixed-step 1e-12``). The largest difference of
the characteriser's own step setting was 0.49% for a delay (a22oi_1 B1 to Y falling
at 1.5 ns and the lightest load, 58.81 ps against 58.52 ps) and 1.09% for a slew
(ebufn_2 TE_B to Z falling at 1.5 ns and the lightest load, 68.24 ps against
67.49 ps). The mean differences were 0.03% and 0.09%, and the 1 ps run took about
four times as long.

In the two-core run at edda1ea the characteriser took 124 s and the block 22 s,
and the test stage ran 280 pytest cases in 48 s.

From 2d28d3c on, ``make lib`` also characterises latbit_1 and wgate_1, with their
setup, hold and pulse-width bisections. In the two-core run at 2d28d3c the
characteriser made 11,467 ngspice runs in 827 s, the block took 17 s, the test stage
ran 305 pytest cases in 75 s, and the whole run took 17 min 26 s of the 60 minutes
that CI allows. ``taskset -c 0,1 make lib`` alone took 956 s in the characteriser's
development run. Each cell and corner runs in one ngspice session, so on more cores
the run ends on the longest of them.

From 6b8ea84 on, wgate_1's least CLK-low pulse is also searched between two enabled
cycles, 198 ngspice runs more. In the two-core run at 6b8ea84 the characteriser
made 11,665 ngspice runs in 676 s, the block took 15 s, the test stage ran 333
pytest cases in 87 s, and the whole run took 14 min 48 s. That run shared the
machine with a design-review job that ran up to three ngspice processes on any
core, so its figures may be slow.
