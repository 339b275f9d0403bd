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
   * - install-debian
     - 13
     - 5
     - 4
     - 13
     - 5
     - 4
     - 5
     - 7
   * - check-tools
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
   * - test (draw, pytest, block, signoff run)
     - 28
     - 33
     - 30
     - 46
     - 66
     - 58
     - 87
     - 141
   * - total
     - 50
     - 49
     - 41
     - 67
     - 80
     - 72
     - 100
     - 163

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
