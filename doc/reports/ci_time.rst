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
   * - install-debian
     - 13
     - 5
     - 4
   * - check-tools
     - 0
     - 0
     - 0
   * - install-python
     - 9
     - 11
     - 7
   * - test (draw, pytest, signoff run)
     - 28
     - 33
     - 30
   * - total
     - 50
     - 49
     - 41

At a638082 the test stage draws the five drawn cells, runs 90 pytest cases (14 s,
most of it the Magic round trip) and runs ``signoff run signoff/kuslice.toml``
(about 15 s). Characterisation, the routed block and the macro are not built yet,
so their stages are not in these figures.
