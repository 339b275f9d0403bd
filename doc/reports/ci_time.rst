CI time
=======

The table gives the wall time of each stage of ``.ci/run``, as the script prints it
at the end of a run. Both runs were made on a clean clone of commit c03d50c with an
empty HOME. The two-core run used ``taskset -c 0,1 bash .ci/run``, the smallest
machine that CI runs on.

.. list-table::
   :header-rows: 1

   * - stage
     - 8 cores (s)
     - 2 cores (s)
   * - install-debian
     - 13
     - 5
   * - check-tools
     - 0
     - 0
   * - install-python
     - 9
     - 11
   * - test (draw, pytest, signoff run)
     - 28
     - 33
   * - total
     - 50
     - 49

The test stage draws the five drawn cells, runs 80 pytest cases (about 15 s, most
of it the Magic round trip) and runs ``signoff run signoff/kuslice.toml`` (about
15 s). Characterisation, the routed block and the macro are not built yet, so their
stages are not in these figures.
