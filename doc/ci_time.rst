CI stage times
==============

1 Measurement
-------------

CI must end within 60 minutes on a 2-core machine. Each stage of ``.ci/run`` has a cap, and a stage that grows past its cap is cut by design (fewer and longer transients, smaller grids), never by leaving a check out. The times are measured by running ``env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone of main. The stage lines are printed by ``.ci/run`` and the Makefile.

2 Times
-------

The following table gives the stage times of the run on 2026-12-20 at commit 9319faf, which builds the nine row cells cw_unit, fn_reset, sttl_engen, sttl_join3, sttl_sense_x1, t_bias, tap_bias, fill_bias_1 and fill_bias_2 and the test rows cw_unit_row4 and cw_unit_row4_wide, and characterises the nine row cells at tt and ss. The Python packages were already present on the machine, so the install stage only checked them. A ``signoff run`` of the same commit ran on four other cores of the machine at the same time.

.. list-table::
   :header-rows: 1

   * - Stage
     - Cap
     - Measured
   * - install
     - 6 min
     - 4 s
   * - generate cells, route pop73
     - 6 min
     - 2 s (no routed block yet)
   * - signoff extract and characterisation
     - 12 min
     - 224 s (extract 3 s, characterisation 221 s)
   * - pytest and own checks
     - 4 min
     - 121 s (pin access 105 s, pytest 14 s)
   * - signoff run, faults included
     - 30 min
     - 360 s
   * - whole run
     - 60 min
     - 710 s

The characterisation reported 155 ngspice runs per corner on two jobs, 104 s at tt and 115 s at ss. The pin-access check spends most of its time on the Metal3 N strap of fn_reset, which OpenROAD tries at every crossing of the Metal2 and Metal4 tracks. Within ``signoff run``, DRC took 36 s, abutment 32 s, and logic, arcs and the benches 163 s, run side by side on the two cores. The four planted faults took 196 s.

The run before the cells of the T network, at commit 2fd84d5, took 451 s: characterisation 316 s, pytest and own checks 17 s, and ``signoff run`` 111 s.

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
