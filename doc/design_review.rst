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
     - The budget study (``make budget``) closes the inequality of revision 4 with the loads measured on the built cells. With 2.4 µm squares the tile is 18.64 fF at tt, the node 482 fF, and the unit 46.5 mV at tt and 43.1 mV at ss with the MIM at bcs, which leaves 14.26 mV, 4.07 σin at the 3.5 mV limit and 4.52 σin at the measured 3.16 mV. ``make mc`` on the extracted gate (200 samples per corner, seeds 1 to 200, commit 18cd927) gives σin of 3.16 mV at tt and 2.90 mV at ss, means of 0.15 mV and 0.10 mV, and a nominal offset of -0.025 mV at both corners, so the gate shows no systematic offset at the 0.05 mV resolution of the bisection. Twenty samples of seeds 700001 to 700020 (``MC_FIRST_SEED``) gave a mean of 1.25 mV at tt, 2.5 standard errors from zero, which the 200 samples and the nominal offset do not bear out. pop73_vectors and the macro part of sense_mc are pending.
   * - R2
     - A 2.1 fF unit needs a 1.05 fF half tile, a 0.82 µm square, below the 1.14 µm MIM width.
     - serious
     - A unit is two identical MIM squares and the half tile is one of them.
     - The squares are 2.4 µm since revision 4. signoff drc passes on cw_unit, and Magic's full DRC (``make check-magic``) finds no marker on it. cw_half and its ratio are pending.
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
     - fn_reset is a 36 µm PMOS with half-size dummies, the width that the budget study chose. With its T side held at 0.75·VDD less 0.05 V, fn_reset_dc gives at most 0.17 kΩ at tt and 0.33 kΩ at ss, and 0.51 kΩ at ss, -40 C, where the largest node of the budget (420 fF and the switch's own 61 fF) settles to 0.1 mV in 0.96 ns (``signoff run`` at commit 5868b56). The kick residual in pop73_timing is pending.
   * - R9
     - 5 µA at 1.2 V is 240 kΩ with a 45 kΩ source at 0.75 VDD. 18 to 54 fC per cycle from the tails with 0.5 pF on T put T 92 mV low at release.
     - moderate
     - The 45 kΩ source is stated, T carries at least 2 pF of decoupling in tap_bias, and the dip at release is held inside the common-mode window.
     - t_bias gives T = 0.75·VDD with a source resistance of 45.1 kΩ at tt and 50.6 kΩ at ss (t_bias_dc). One tap_bias gives 429 fF at tt and 406 fF at ss (tap_bias_ac), so the six cells beside the six fn_reset cells hold 2.44 pF at ss. T at release in pop73_timing is pending.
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

2 Review of revision 3
----------------------

Revision 3 states how the reset switch is measured and how its charge is cancelled, states the T network and the power-up hold, and adds the routed slice. One reviewer who had no part in it worked its cases in small ngspice decks with the kit's models. The findings are listed in the following table, with the run that covers each fix. Figures are from the extracted netlists in ``signoff run signoff/udtally.toml`` at commit 9319faf.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Six 54 µm switches step each 300 fF node by +107 mV at tt when RESET opens and put 29 fC each into T. A skew of 10 ps between two R_B edges leaves 14 mV between PHI and TH.
     - serious
     - The switch is kept near 24 µm, with half-size dummies on the node side and the T side driven by the opposite phase. One R_B driver feeds a balanced tree, and a tap_bias sits beside every fn_reset.
     - fn_reset_dc opens the drawn 36 µm switch on a 420 fF node with 50 ps edges. The step is -0.11 mV at tt and +0.03 mV at ss with the dummies, held to ±2 mV by the project row reset_release_step. The same switch without dummies, as a schematic device in the deck, steps the node by 46 mV at tt and puts 21.1 fC into T, against 0.19 fC with them (``signoff run`` at commit 5868b56). The skew of the R_B tree and the release differential of every compared pair are pending in pop73_timing.
   * - R13
     - Both terminals at T - 0.2 V gave 3.1 kΩ for 18 µm at ss, -40 C, a state that the macro never reaches.
     - serious
     - fn_reset_dc holds the T side at 0.75·VDD less 0.05 V and sweeps the node over it ± 0.2 V, and a settling figure is added.
     - fn_reset_dc at tt and ss and the project rows at -40 C: at most 0.51 kΩ, and 0.96 ns to 0.1 mV on the largest node of the budget at ss, -40 C, against 1 kΩ and 1 ns. The switch was widened from 24 µm to 30 µm for a 300 fF node, and to 36 µm by the budget study of revision 4 for its larger node.
   * - R14
     - With E high, T charges its decoupling and six nodes through 45 to 49 kΩ, and at 0.5 µs it is 66 mV low at ss, -40 C.
     - moderate
     - The hold was five time constants, about 1 µs. Revision 4 restates it as 3 µs.
     - t_bias_powerup ramps VDD in 100 ns with six tap_bias cells and six fn_reset cells closed onto nodes of 420 fF, the largest node of the budget without its switch. T comes within 1 mV of its value 1.64 µs after VDD is valid at tt and 1.76 µs at ss (1.77 µs at ss, -40 C), within the 3 µs hold that the rows t_powerup and t_powerup_cold hold it to (``signoff run`` at commit 5868b56). With the 300 fF nodes of revision 3 it took 1.49 µs at ss and missed the hold of 1 µs.
   * - R15
     - The CI slow corner has the MIM at its largest, where the margin inequality is easiest to meet.
     - moderate
     - pop73_vectors, weights and sense_mc also run at ss with the MIM at bcs.
     - Pending: pop73_vectors, weights and the macro part of sense_mc need pop73.
   * - R16
     - A slice node of two tiles and a 54 µm switch steps +264 mV at release, so the slice bench could not fail on the hazards it exists for.
     - moderate
     - Slice nodes are padded to the macro's node capacitance, node routes are drawn as in the macro, and a half-unit step comes from a half-swing plate.
     - The routed slice (doc/slice.rst) pads each node to 19 tiles, draws the node routes between VSS shields, and steps one plate by VDD/2. In the ``signoff run`` at commit e43a724, slice_function decided right at tt and ss on the extracted slice with margins of 22.6 mV and 21.1 mV, a release differential under 0.1 mV and a unit of 47.1 mV and 43.5 mV, and the planted fault slice_phi_th_swapped made slice_decisions fail. The same fault on pop73 needs pop73_vectors.

3 Review of revision 4
----------------------

Revision 4 closes the decision budget with the loads measured on the built cells, sizes the unit tile and the reset switch again, and restates the power-up hold and the timing targets. One reviewer who had no part in it worked its cases in ngspice decks with the kit's models. The findings are listed in the following table, with the test or run that covers each fix, or the part that will.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - With the tails off, S floats to 0.87 V at tt, and TAIL draws 7.8 fC per live input and as much per dummy. An S node with three dummies has drawn 20 % of that charge 0.25 ns after TAIL, so with RESET opened 4 τ after TAIL, phi moved 11 mV against ny1 at tt and 18 to 22 mV at ss after release, while the differential at release read 2 to 4 mV.
     - serious
     - The TAIL lead is set by the settling of the most heavily loaded S node, about 2 ns at tt and 3 ns at ss, and a gate whose S settles faster is preferred. The kick residual is taken at the E1 and E2 instants.
     - The tail_lead bench (benches/tail_lead.sp) on the extracted gate, with four dummies of the live input's size on S and on TH, nodes of the closure and switches of its size. The least lead that holds the residual to 2 mV is 1.42 ns at tt, 1.82 ns at ss and 1.47 ns at ss, -40 °C at E1 (0.15 ns after release), and 2.03 ns, 3.37 ns and 2.04 ns at E2 (2 ns after release), in the ``signoff run`` at commit be5045d. At the lead of revision 3, 4 τ of the switch (about 0.38 ns at tt and 0.71 ns at ss), the residual is about 16 mV at tt and 8 mV at ss at E1, and 43 mV and 33 mV at E2. The rows tail_lead_typical and tail_lead_slow hold the E1 lead to 2 ns and 3 ns, and tail_lead_second_slow, over 3 ns at ss, stands in signoff/pending. The sense gate's Liberty is taken with E_B rising 3.5 ns before E falls, and carries the setup of E_B to E. Pending: the release differential of every compared pair in pop73_timing, and the dummies as drawn in sttl_load.
   * - R18
     - The first-layer decision was taken from the bare gate. A gate with four dummies on S, released 0.35 ns (tt) and 0.9 ns (ss) after TAIL, took 0.50 ns and 0.92 ns longer, and DONE passes through a sttl_engen and a sttl_join3 of 0.3 ns and 0.42 ns. With the lead of R17 the sum is 3.5 to 3.9 ns at tt and 5.5 to 6.6 ns at ss.
     - moderate
     - E falling to DONE is held to 4 ns at tt and 7 ns at ss.
     - Pending: pop73_timing, whose row in signoff/pending carries these targets. ``make sizing`` gives the decision of the extracted gate, with E_B risen 3.5 ns before E falls and no dummies on S, at the two edges of the common-mode window: 22 mV decides in 586 ps at 0.6 V and 540 ps at 1.05 V at tt, and in 974 ps and 1192 ps at ss (sizing table of the sense gate, commit f86a8ad). With four dummies on S, released at the least E1 lead of the tail_lead bench, the gate decides 22 mV at T in 523 ps at tt and 1522 ps at ss, against 390 ps and 767 ps with a 4 ns lead.
   * - R19
     - Near its offset the gate holds Q and Q_B both low for about 0.5 ns. At S = 4, ss, with g4 at its offset, the NAND of sttl_engen reads both-low as done and E2 is released on half-moved thresholds, so the count is 111. In the second layer both-low forces the NAND latch of sttl_obuf to Y = 1 and raises DONE.
     - serious
     - sttl_engen gives done only when exactly one of Q and Q_B is low, and sttl_obuf sets and resets Y only on the two decided states and drives G = Q and not Q_B.
     - sttl_engen is redrawn: EO is an AOI21 of Q, Q_B and their NOR, high only while exactly one of Q and Q_B is low, and EO_B an OAI21 of Q, Q_B and their NAND. signoff's logic check runs it over every input state, both-low included, where it must read EO low and EO_B high. Pending: sttl_obuf with its both-low logic case, and the case of pop73_timing with one gate held at its offset.

The budget study of revision 4 chose a tile of two 2.4 µm squares and a 36 µm switch, against the hand estimate of about 2.7 µm and 50 µm. The input load at ss is 29.6 fF against 37.7 fF at tt, and the study takes each corner's own load, which leaves a smaller node at ss with the MIM at bcs. Vmim arrays with cuts on MIM.d at every edge, which keep Magic's full DRC clean, exist for sides up to 2.40 µm and from 2.82 µm, so 2.4 µm is also the largest side below that gap.

4 Later changes
---------------

A change to the architecture gets one reviewer of the same kind before design work on it starts. No such change has been made since revision 4. One departure of the cells from its text is stated in its datasheet: fn_reset is a PMOS switch with dummies and no NMOS, because the NMOS of a transmission gate has no gate drive at T.
