CI stage times
==============

1 Measurement
-------------

CI must end within 60 minutes on a 2-core machine. Each stage of ``.ci/run`` has a cap, and a stage that grows past its cap is cut by design (fewer and longer transients, smaller grids), never by leaving a check out. The times are measured by running ``env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone of main. The stage lines are printed by ``.ci/run`` and the Makefile.

2 Times
-------

The following table gives the stage times of the run on 2026-12-19 at commit 9278570, which builds cw_unit, fn_reset and the test row cw_unit_row4. The Python packages were already present on the machine, so the install stage only checked them.

.. list-table::
   :header-rows: 1

   * - Stage
     - Cap
     - Measured
   * - install
     - 6 min
     - 3 s
   * - generate cells, route pop73
     - 6 min
     - 1 s (no routed block yet)
   * - signoff extract and characterisation
     - 12 min
     - not run (no logic cell yet)
   * - pytest and own checks
     - 4 min
     - 3 s
   * - signoff run, faults included
     - 30 min
     - 48 s
   * - whole run
     - 60 min
     - 55 s

Within ``signoff run``, DRC took 43 s, abutment 30 s and the benches 30 s, run side by side on the two cores. The two planted faults took 4 s.
