CI stage times
==============

1 Measurement
-------------

CI must end within 60 minutes on a 2-core machine. Each stage of ``.ci/run`` has a cap, and a stage that grows past its cap is cut by design (fewer and longer transients, smaller grids), never by leaving a check out. The times are measured by running ``env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone of main. The stage lines are printed by ``.ci/run`` and the Makefile.

2 Times
-------

The following table gives the stage times of the run on 2026-12-20 at commit 88e77d4, which builds cw_unit, fn_reset, sttl_engen, sttl_join3 and the test row cw_unit_row4, and characterises the four row cells at tt and ss. The Python packages were already present on the machine, so the install stage only checked them.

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
     - 95 s (extract 2 s, characterisation 93 s)
   * - pytest and own checks
     - 4 min
     - 6 s
   * - signoff run, faults included
     - 30 min
     - 40 s
   * - whole run
     - 60 min
     - 145 s

The characterisation made 117 ngspice runs per corner on two jobs, 45 s at tt and 46 s at ss, and the rest of the stage is the Verilog writer and the hand-written delay deck. Within ``signoff run``, DRC took 21 s, abutment 35 s, and arcs, logic and the benches 31 s, run side by side on the two cores. The two planted faults took 5 s.

A second run, at commit d219b8b, took 129 s for the characterisation and 188 s in all, so the stage varies by about a third from run to run on this machine. Both stay far inside their caps.

The previous measurement, on 2026-12-19 at commit 9278570 with cw_unit and fn_reset alone, gave 48 s for signoff run and 55 s for the whole run.
