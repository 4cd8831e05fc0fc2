Routed slice (sttl_slice)
=========================

1 Design
--------

sttl_slice is one sense gate of pop73 on its two floating nodes, placed on udtally_site rows and routed by OpenROAD with the flow scripts that pop73 will use. It is the routed block of ``signoff``'s ``routed`` check until pop73 exists, and it carries every row cell of the library as drawn. ``udtally/slice.py`` places it and writes its DEF, its Verilog netlist and the CDL that LVS compares it with, ``flow/route.tcl`` routes it and ``flow/merge.py`` merges the cell GDS into it with KLayout (``make slice``).

The four rows are listed in the following table, from the bottom. The rows alternate N and FS, so that neighbours share a rail, and every gap holds fill_bias_2 and fill_bias_1 cells.

.. list-table::
   :header-rows: 1
   :widths: 8 8 84

   * - Row
     - Flip
     - Cells
   * - 0
     - N
     - t_bias, which drives the T track of every row
   * - 1
     - FS
     - PHI node: tap_bias, fn_reset (reset_phi) and 19 cw_unit tiles
   * - 2
     - N
     - sttl_sense_x1, sttl_engen and sttl_join3
   * - 3
     - FS
     - TH node: tap_bias, fn_reset (reset_th) and 19 cw_unit tiles

Each node has the capacitance of a node of pop73. A node of the macro holds 11 units and five live inputs, and a slice node has one live input, so the generator adds the load of the four missing inputs as tiles whose plates sit on VSS. With one input of 37.73 fF and a tile of 18.64 fF at tt (the committed decision budget of the sense gate), that gives 11 + 8 = 19 tiles. The plate of the first tile of each node is a pin (PHI_P, TH_P), and the other 18 plates are tied to the VSS rail of their row.

The block is 203.52 µm × 20.16 µm (4103 µm²). ``signoff`` gives its layout an area of 4235 µm², which includes the rails and wells that overhang the row edges.

2 Pins
------

The pins of the slice are listed in the following table. The signal pins lie on Metal3 at the left edge, away from the T tracks, and the supply pins on the Metal2 straps at the bottom edge.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Function
   * - E
     - input
     - E of the sense gate, high during precharge, falling edge releases the gate
   * - TAIL
     - input
     - E_B of the sense gate, turns its tail on
   * - R, R_B
     - input
     - reset of both fn_reset switches, closed while R is high and R_B low
   * - PHI_P, TH_P
     - input
     - plate of the first tile of the PHI node and of the TH node
   * - D2, D3
     - input
     - the other two done inputs of sttl_join3, whose D1 is the gate's EO
   * - Q, Q_B
     - output
     - outputs of the sense gate, also read by sttl_engen
   * - EO_B
     - output
     - EO_B of sttl_engen, which drives a gate input of the phase line in pop73
   * - J, J_B
     - output
     - outputs of sttl_join3
   * - VDD, VSS
     - inout
     - supplies

The sense gate's S node has no load in the slice, because sttl_load is not drawn yet. T has no pin, as in pop73.

3 Node routes and straps
------------------------

The floating nodes are drawn by the generator, not by the router. A tile's Metal5 plate leaves no room for a TopVia1 under its strip, so each node strip is carried on TopMetal1 past the end of its tile row, over its fn_reset, and taken down there by a TopVia1 and a Via4 to a Metal4 route. That route lands on the Metal3 N strap of the switch with a Via3 and on the gate's input with a Via3, Via2 and Via1 stack. It runs on one Metal4 track with a VSS shield on the track at each side, and the shields are tied to the VSS rail of the node's row. Routing blockages keep Metal3, Metal4 and Metal5 free beside and over each route, and Metal5 is blocked over both node rows, so that no routed net runs under a node strip. The node routes, the shields and the ties of the padding plates are handed to OpenROAD as special nets with fixed wiring.

The generator checks each access point of the node routes (the gate's PHI and TH stubs, the switch's N strap, the tile's plate) against the cell's LEF pin, so that a redrawn cell stops the placement instead of leaving a via off its pin.

The strap column at the left end of every row holds a Metal2 strap of VDD and one of VSS, each with a Via1 on every rail of its supply, and a Metal4 strap with a Via3 on the T track of every row. OpenROAD's pdngen is not used for the supplies. Its channel repair stopped beside the drawn node routes, and the platform's grid lays TopMetal1 stripes that would short the node strips.

OpenROAD routes the 14 signal nets on Metal2 to Metal5 over the tracks of the row template, with global routing and then detailed routing with a fixed seed and at most 64 iterations. In the run of section 5 the detailed router ended with no violation, and Metal5 was used over the logic row alone.

4 Bench
-------

The slice_function bench drives the phases of pop73 from the pins (architecture, section 4). TAIL rises at 1 ns, RESET opens 3.5 ns later (the TAIL lead of the sense gate's characterisation), one plate steps by VDD/2 50 ps after RESET opens, and E falls 0.35 ns after RESET opens. D2 and D3 are held high, and every output carries 6 fF. The bench runs three transients. In the phi case the PHI plate steps, which puts PHI half a unit above TH, so Q_B must fall. In the th case the TH plate steps and Q must fall. In the none case no plate moves.

The figures are defined in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Definition
   * - wrong_decisions
     - plate cases in which the expected output did not fall below VDD/2 within 5 ns of release, or the other output fell below VDD/2
   * - margin_phi_mv, margin_th_mv
     - PHI − TH (phi case) and TH − PHI (th case) at release, so that the right sense is positive
   * - ab_phi_mv, ab_th_mv
     - A − B of the gate 100 ps after release, signed the same way
   * - release_mv
     - none case, PHI − TH at release less PHI − TH 20 ps before RESET opens
   * - unit_phi_mv, unit_th_mv
     - twice the move of the stepped node at release against the none case
   * - delay_phi_ps, delay_th_ps
     - E falling through VDD/2 to the falling output through VDD/2

The rows slice_decisions (no wrong decision, at tt and ss) and slice_margin (printed, 14 mV, which is 4 σin at the 3.5 mV limit of the decision budget) hold them. The planted fault slice_phi_th_swapped connects the gate's PHI input to the node of the TH plate and its TH input to the node of the PHI plate, in the placement and in the schematic alike, so that LVS matches and slice_decisions must fail.

5 Results
---------

The following table gives the figures of the extracted slice from the ``signoff run`` of commit 424418d, with the sttl_engen and sttl_join3 of section 5 of the architecture (revision 4).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - tt
     - ss
   * - wrong_decisions
     - 0
     - 0
   * - margin_phi_mv
     - 22.64
     - 21.15
   * - margin_th_mv
     - 22.84
     - 21.33
   * - ab_phi_mv
     - 36.20
     - 8.68
   * - ab_th_mv
     - 47.89
     - 18.64
   * - release_mv
     - −0.132
     - −0.116
   * - unit_phi_mv
     - 47.22
     - 43.66
   * - unit_th_mv
     - 47.05
     - 43.51
   * - delay_phi_ps
     - 572.1
     - 1125.8
   * - delay_th_ps
     - 595.5
     - 1163.2

In the run of commit e43a724, before sttl_engen and sttl_join3 were redrawn, the margins were 22.86 mV and 22.63 mV at tt and 21.34 mV and 21.15 mV at ss, the release differential 0.059 mV and 0.048 mV, the units the same to 0.01 mV, and the delays 545.8 ps and 556.7 ps at tt and 1081.3 ps and 1096.3 ps at ss. The redrawn sttl_engen loads Q and Q_B with 15.7 fF each at tt against 3.3 fF, which adds 26 ps to 39 ps at tt and 44 ps to 67 ps at ss, and the routes of the slice changed with the wider cells.

The margin is about half a unit, less the charge that the tail still draws after release. The release differential is under 0.15 mV, because both switches open on the same R and R_B edges and see the same T. The unit on each node lies within 0.5 % of the other, and ``make hand-check`` compares it with VDD·Cu/Ctot from the extracted slice: the MIM of one tile and all the capacitance on the node in the extracted netlist, one live input with the tails on (37.73 fF) and the open switch of the fn_reset_dc bench at tt. The hand figure is 46.37 mV on PHI and 46.20 mV on TH at tt, and the bench reads 1.8 % more on both.

The extracted slice decides in 572 ps (phi case) at tt, against about 390 ps for the extracted gate released on 22 mV from sources in the tail_lead bench with a 4 ns lead. The schematic slice of commit 403a22e, run by ``signoff sim --schematic``, decided in 229 ps. The difference was not traced in this work.

Each node carries 343 fF of MIM (38 squares by the process figures) and 46 fF (PHI) and 47 fF (TH) of extracted wiring. About 14 fF of that is the node strips of the 19 tiles, so the node routes with the switch's N strap and the gate's inputs come to about 32 fF and 34 fF, against the 20 fF that the decision budget still allows for node wiring. The largest couplings of a switching net into a node are 1.3 fF from J_B into TH and 0.75 fF from R_B into PHI (extraction of commit 424418d).

6 Flow
------

``make slice`` took 57 s to 70 s on two cores on this machine, most of it OpenROAD's detailed routing, and the CI stage times are in the CI stage times document. The figures of section 5 belong to the run named there, and ``make datasheets`` redraws the pictures below from ``build/slice/sttl_slice.gds``.

.. image:: slice.png
   :width: 100%

The gate with its two node routes and shields is shown in the following picture (x from 15 µm to 75 µm).

.. image:: slice_gate.png
   :width: 100%
