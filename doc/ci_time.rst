CI stage times
==============

1 Measurement
-------------

CI must end within 60 minutes on a 2-core machine. Each stage of ``.ci/run`` has a cap, and a stage that grows past its cap is cut by design (fewer and longer transients, smaller grids), never by leaving a check out. The times are measured by running ``env HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`` in a fresh clone of main. The stage lines are printed by ``.ci/run`` and the Makefile.

2 Times
-------

The following table gives the stage times of the run on 2026-12-21 at commit 03f343f, in a fresh clone, on two cores (``taskset -c 0,1``) with an empty HOME. It builds the nine row cells and the two test rows, places and routes the slice (``make slice``), characterises the nine row cells at tt and ss, runs the own checks and pytest, and signs off the library, the slice with its slice_function bench and the five planted faults. The caps are those of section 12 of the architecture (revision 5), which also keeps 20 minutes for pop73 in ``signoff run`` and 8 minutes for the spread between runs. The Python packages were already present on the machine, so the install stage only checked them.

.. list-table::
   :header-rows: 1

   * - Stage
     - Cap
     - Measured
   * - install
     - 2 min
     - 12 s
   * - generate cells, route the slice and pop73
     - 4 min
     - 47 s (cells 1 s, placement, OpenROAD routing and merge of the slice 47 s)
   * - signoff extract and characterisation
     - 8 min
     - 471 s (extract 5 s, characterisation 466 s)
   * - pytest and own checks
     - 3 min
     - 305 s (pin access 217 s, side load of the completion cells 42 s, pytest 26 s, setup of E_B 16 s, Magic DRC of the tiles 3 s), over its cap
   * - signoff run of the library and the slice, faults included
     - 15 min
     - 939 s, over its cap
   * - whole run
     - 60 min
     - 1775 s (sum of the stage lines)

Two stages are over their caps, and both overruns stand in signoff/pending. OpenROAD's pin access spends most of its time on the Metal1 strips R and R_B and the Metal3 N strap of fn_reset, which the 36 µm switch made longer. The cut by design, shorter pin shapes on the strips of fn_reset, is not made yet. Within ``signoff run``, the spec check took 564 s, logic 524 s and arcs 226 s, run side by side on the two cores, and the five planted faults took 374 s, of which the swap of PHI and TH on the slice routes the slice again and simulates it at tt and ss. DRC took 62 s, LVS and extraction 75 s each, the routed check 74 s and abutment 105 s. The characterisation stage is 9 s inside its cap. A second run of the same cells at commit 6503940, also in a fresh clone on two cores, took 2868 s, with pin access 405 s, extract and characterisation 726 s and ``signoff run`` 1507 s, so the characterisation stage is over its cap in one run of two and stands in signoff/pending too.

The run at commit 1d09d39, with the same cells, took 2653 s on two cores, with the run of commit 7f7cd94 (below) on two other cores of the machine during its first 35 minutes: the slice 76 s, characterisation 675 s, pytest and own checks 497 s (pin access 373 s, side load 60 s, pytest 34 s, setup of E_B 24 s) and ``signoff run`` 1393 s, within which the spec check took 840 s, logic 807 s, arcs 724 s and the five planted faults 551 s. It was timed against the caps of revision 4 of the architecture (6, 6, 12, 4 and 30 minutes in the order of the table).

The run at commit 7f7cd94, with the slice but before the completion cells were redrawn, took 2448 s on two cores beside other runs: the slice 54 s, characterisation 545 s, pytest and own checks 394 s (pin access 335 s) and ``signoff run`` 1442 s. The first run with the slice, at commit e43a724, took 2739 s beside a ``signoff run`` and characterisation runs on the other six cores, with 91 s for the slice.

The run at commit be5045d, before the slice, took 1832 s: characterisation 405 s, pytest and own checks 379 s (pin access 333 s) and ``signoff run`` 1045 s, within which the spec check took 726 s, DRC 60 s, abutment 54 s, logic 497 s and arcs 495 s, and the four planted faults 317 s. A ``make datasheets`` ran on the other six cores during its first 16 minutes.

The run at commit 3c189bc, before the tail_lead bench and the setup of E_B, took 1310 s: characterisation 362 s, pytest and own checks 324 s (pin access 294 s) and ``signoff run`` 618 s, within which DRC took 45 s, abutment 65 s, logic 265 s and arcs 249 s. On the same machine, with nothing else running, the pin access of the row cells of commit 14a2381 took 195 s and that of the cells of commit 3c189bc took 295 s, so the wider switch added about half. In the CI run at commit 14a2381 the same check took 89 s, so the machine also ran about twice as slow in that run, and the characterisation and ``signoff run`` stages show the same.

3 Earlier runs
--------------

The run at commit 9319faf, before the redraw of the unit tile and the reset switch, took 710 s: characterisation 221 s, pytest and own checks 121 s (pin access 105 s), and ``signoff run`` 360 s, with a ``signoff run`` of the same commit on four other cores of the machine. The run before the cells of the T network, at commit 2fd84d5, took 451 s: characterisation 316 s, pytest and own checks 17 s, and ``signoff run`` 111 s.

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

The characterisation stage varies by about a third from run to run on this machine. The Monte Carlo study (``make mc``, 6480 s for 200 samples at tt and ss on four jobs at commit 18cd927, beside other runs), the sizing runs (``make sizing``, 528 s on the extracted netlist) and the budget study (``make budget``, under a second) are not part of CI.
