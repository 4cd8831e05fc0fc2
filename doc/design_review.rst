Design review
=============

1 Findings
----------

Revision 1 of the architecture was reviewed before any design work, by reviewers who had no part in it. Each finding below was worked through a concrete failing case and fixed in revision 2. The last column names the test or run that covers the fix, and says where that test is not built yet.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, half a unit is 15.75 to 20.25 mV. A 7 mV kick residual and 0.07 u of unit error leave 6.5 to 10.4 mV, and the kit's mismatch model gives about 10 mV of offset for a 1 µm × 0.3 µm pair.
     - serious
     - The margin is derived from the kit's mismatch coefficients: σin ≤ 3.5 mV, u ≈ 50 mV, a unit tile of about 12.5 fF and a node of about 300 fF.
     - The unit tile is built: cw_unit_ac gives 13.13 fF at tt and 14.34 fF at ss. sttl_sense_x1 is built, sized by its sizing bench and signed off. ``make mc`` on its extracted netlist (200 samples per corner, commit a2dd89e) gives σin of 3.16 mV at tt and 2.90 mV at ss, within the 3.5 mV of the budget; the hand CDL gave 3.53 mV and 3.29 mV at the same commit, and the hand figure from the kit's coefficients is 2.91 mV without the cross-coupled pair. With the extracted input load of 37.7 fF the recomputed budget leaves 11.8 mV, 3.75 σin, short of 4 σin, and the miss stands in signoff/pending. pop73_vectors and the macro part of sense_mc are pending.
   * - R2
     - A 2.1 fF unit needs a 1.05 fF half tile, a 0.82 µm square, below the 1.14 µm MIM width.
     - serious
     - A unit is two identical MIM squares of 2.0 µm and the half tile is one of them.
     - signoff drc passes on cw_unit. cw_half and its ratio are pending.
   * - R3
     - ny0 with five dummies in inversion has 0.82 of phi's unit, so gy0 gives y0 = 1 at S = 6 and y0 = 0 at S = 1, while a bench on extracted capacitance passes.
     - serious
     - Dummies sit on live common-source nodes and are sized to match. Units are measured by a charge-step transient with the tails on, and the padding is chosen from it.
     - Pending: the weights bench (unit_error, locked at 2 %) and pop73_vectors need pop73.
   * - R4
     - S = 3 with phi run 20 µm beside g2's G net: phi rises about 20 mV when g2 fires, so g4 can read 4 and the output becomes 100 or 111.
     - serious
     - Node routes are drawn by the generator between VSS shields and handed to OpenROAD as pre-routed. The extraction keeps coupling capacitance.
     - Pending: the coupling figure of the weights bench and pop73_vectors need pop73.
   * - R5
     - S = 4 with gy2's offset above its input gives 000, and S = 3 gives 111, an error of three or four counts.
     - serious
     - gy2 compares ny1 with n4, which differ by ±2 u according to g4, so it repeats g4's decision with four times the margin.
     - Pending: pop73_vectors and the macro error rate of sense_mc.
   * - R6
     - About 91 minute-scale checks need 91 to 182 core-minutes against the 120 that two cores give in 60 minutes.
     - serious
     - Each CI stage has a cap, each stage is measured on the central cells first, all 128 vectors run in one transient per corner, and a fault copy runs only its own check.
     - .ci/run timed on two cores at every issue, recorded in the CI time table.
   * - R7
     - Two serial engen chains of three cells cost about twelve gate delays, 1.4 to 1.8 ns at tt against 1.3 ns.
     - moderate
     - Completion of a layer is joined in parallel by sttl_join3. The targets are 1.6 ns at tt and 2.6 ns at ss until the timing bench restates them.
     - sttl_engen and sttl_join3 are built and signed off with logic, liberty and arcs. At 0.15 ns and 8 fF their committed Liberty gives 101 ps from Q falling to EO_B rising and 192 ps from D1 rising to J_B rising at tt (130 ps and 294 ps at ss), so a layer's completion costs about 0.3 ns at tt and 0.42 ns at ss. sttl_sense_x1 decides in 377 ps at tt and 746 ps at ss (E falling to the falling output, 22 mV at 0.75·VDD, same point), so two layers of decisions with their completion take about 1.4 ns at tt and 2.3 ns at ss before the phase line and the output latches. At 0.6 V common mode the decision takes 1.30 ns at ss, 125 C (sizing bench, extracted). pop73_timing is pending.
   * - R8
     - 2 kΩ on a 112 fF node is 0.22 ns, so a 4 τ lead takes 0.9 ns at ss.
     - moderate
     - The reset switch is held to 1 kΩ over T ± 0.2 V at every corner, and the lead is stated against a measured kick residual of at most 2 mV.
     - fn_reset_dc passes at tt (0.43 kΩ) and ss (0.92 kΩ) in the signoff run of this revision. At ss and -40 C it gives 2.82 kΩ (signoff sim), which misses the limit and stands in the pending list. The kick residual in pop73_timing is pending.
   * - R9
     - 5 µA at 1.2 V is 240 kΩ with a 45 kΩ source at 0.75 VDD. 18 to 54 fC per cycle from the tails with 0.5 pF on T put T 92 mV low at release.
     - moderate
     - The 45 kΩ source is stated, T carries at least 2 pF of decoupling in tap_bias, and the dip at release is held inside the common-mode window.
     - Pending: t_bias_dc and T at release in pop73_timing.
   * - R10
     - VDD ramps with E low at -40 C: RESET never closes, the nodes are never reset, and DONE rises late on a count that was never sampled.
     - moderate
     - E must be held high for five T time constants after VDD is valid. The demonstration block holds E high under reset.
     - Pending: the power-up cases of pop73_timing.
   * - R11
     - At E rising, ny0 is kicked by up to 6 u through a closed switch, so the precharge order of revision 1 did not hold.
     - moderate
     - The first-layer gates precharge with PLATE, before RESET closes.
     - Pending: the phase margins of pop73_timing.

2 Later changes
---------------

A change to the architecture gets one reviewer of the same kind before design work on it starts. No such change has been made since revision 2.
