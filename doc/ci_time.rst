CI stage times
==============

1 Measurement
-------------

CI must end within 60 minutes on a 2-core machine. Each stage of ``.ci/run`` has a cap, and a stage that grows past its cap is cut by design (fewer and longer transients, smaller grids), never by leaving a check out. The times are measured by running ``env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone of main. The stage lines are printed by ``.ci/run`` and the Makefile.

2 Times
-------

The following table gives the stage times of the run on 2026-12-20 at commit 2fd84d5, which builds cw_unit, fn_reset, sttl_engen, sttl_join3, sttl_sense_x1 and the test row cw_unit_row4, and characterises the five row cells at tt and ss. The Python packages were already present on the machine, so the install stage only checked them.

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
     - 319 s (extract 3 s, characterisation 316 s)
   * - pytest and own checks
     - 4 min
     - 17 s
   * - signoff run, faults included
     - 30 min
     - 111 s
   * - whole run
     - 60 min
     - 451 s

The characterisation made 147 ngspice runs per corner on two jobs, and then the 44 runs of the setup and hold searches of sttl_sense_x1, 152 s at tt and 160 s at ss. The sense gate takes about two thirds of it: its 30 runs per corner hold E low for 5 ns on a netlist of 61 devices, and its searches run one step after another. Within ``signoff run``, DRC took 33 s, abutment 48 s, and arcs, logic and the benches 74 s, run side by side on the two cores. The four planted faults took 36 s, the logic fault of the sense gate among them.

Earlier measurements of the same kind, before the sense gate, are given in the following table.

.. list-table::
   :header-rows: 1

   * - Commit
     - Cells
     - Characterisation
     - Whole run
   * - 9278570
     - cw_unit, fn_reset
     - none
     - 55 s
   * - 88e77d4
     - and sttl_engen, sttl_join3
     - 93 s
     - 145 s
   * - d219b8b
     - the same
     - 129 s
     - 188 s

The characterisation stage varies by about a third from run to run on this machine, and every stage stays inside its cap. The Monte Carlo study (``make mc``) and the sizing runs (``make sizing``) are not part of CI.
