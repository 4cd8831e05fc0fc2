Characterisation
================

1 Method
--------

The row cells cw_unit, fn_reset, sttl_engen, sttl_join3, sttl_sense_x1, t_bias, tap_bias, fill_bias_1 and fill_bias_2 are characterised by ``udtally/characterise`` from the netlists that ``signoff extract`` writes to ``build/extracted``. The device models, supply and temperature of each corner are read from ``signoff/udtally.limits.toml``, so the decks load the same model sections as those of ``signoff``. Each corner gives one Liberty library holding every row cell, and a JSON summary for the datasheet beside it. The committed copies are ``lib/udtally_tt.lib`` and ``lib/udtally_ss.lib``. The test rows cw_unit_row4 and cw_unit_row4_narrow are no library cells and are not characterised.

T and the floating nodes N are held at 0.75·VDD (0.9 V at tt and 0.81 V at ss), the T bias of the macro, in every run that does not ramp them. The logic cells of the sign-off configuration must be given the same level, ``bias = {T = "0.75 * vdd"}``, so that ``signoff`` compares leakage at the same operating point. With T left open, its arcs check did not compare leakage in the states that the DC operating point loses.

The arcs of the logic cells follow from the functions in the cell modules. For each input and output, every state of the other inputs in which the input toggles the output is simulated, and each table entry is that of the slowest of these side states. In a run, the input rises and then falls as a straight ramp, the other inputs are held at the side state, and every output carries the table's load.

cw_unit, fn_reset, t_bias, tap_bias and the two fillers have no function, and ``signoff`` judges the first four by their benches. Their Liberty cells give the area, the power pins, the direction of every signal pin, a capacitance for every signal pin and the leakage in each legal input state, with no timing and no function. They are marked ``dont_use`` and ``dont_touch`` because they are analog, and synthesis and resizing must never pick or change them. OpenSTA and Yosys read both libraries with no warning. An input X and an input X_B are taken as a complementary pair, which ramp in opposite directions together and are complementary in every legal state. The runs of these cells are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Cell
     - Ramped pin
     - Other signal pins
   * - cw_unit
     - P
     - N and T at 0.75·VDD
   * - cw_unit
     - N, T
     - P low, the other of N and T at 0.75·VDD
   * - cw_unit
     - leakage
     - P low and P high, N and T at 0.75·VDD
   * - fn_reset
     - R, R_B
     - the other of R and R_B ramps the opposite way, so the switch opens and closes as in the macro, N and T at 0.75·VDD
   * - fn_reset
     - N, T
     - R low and R_B high, the other of N and T at 0.75·VDD
   * - fn_reset
     - leakage
     - closed (R high, R_B low) and open (R low, R_B high), N and T at 0.75·VDD
   * - t_bias, tap_bias, fill_bias_1, fill_bias_2
     - T
     - none, T is the only signal pin
   * - t_bias, tap_bias, fill_bias_1, fill_bias_2
     - leakage
     - T held at 0.75·VDD

N and T of fn_reset are ramped with the switch open. A closed switch would conduct to the other held pin, and the charge would then not be that of a capacitance. The capacitance of T in tap_bias is taken over the whole ramp, where its MOS devices pass from depletion to inversion, so it reads below the 429 fF that the tap_bias_ac testbench gives at T = 0.75·VDD. The leakage of t_bias is the current of its divider.

The quantities are defined in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Definition
   * - delay
     - input at 50 % to output at 50 % of the swing
   * - slew
     - 20 % to 80 % of the swing, for the input ramp and the output alike. The ramp lasts slew / 0.6.
   * - output energy
     - energy from VDD in a window from 0.1 ns before the ramp to 3 ns after it, less the standing current at the window's end over the window, less C·V² of each load that the edge charged. An edge that switches both outputs gives half to each.
   * - input energy
     - as the output energy, in each side state where the input toggles no output, over slew only
   * - pin capacitance
     - charge from the pin's source over the window, less its standing current, over the full swing from 0 to VDD. A logic cell takes the mean of its runs at 0.065 ns and 2 fF, and a cell without logic its one run at 0.065 ns.
   * - leakage, logic cells
     - power from VDD at the DC operating point of each input state, with gmin at 1e-15 S. The cell's figure is the mean of the states.
   * - leakage, cells without logic
     - as for the logic cells, but the power delivered by every source (VDD, the inputs, N and T) is counted. The gate current of the closed switch flows from N and T into R_B and never reaches VDD.
   * - Verilog path delay
     - cell_rise and cell_fall at the middle point, 0.15 ns and 8 fF

2 Grid
------

The macro gives its cells input slews of about 20 ps to 300 ps and loads of about 2 fF to 30 fF. Every table uses the grid of the following table.

.. list-table::
   :header-rows: 1

   * - Axis
     - Index
   * - input slew (ns)
     - 0.02, 0.065, 0.15, 0.30
   * - output load (fF)
     - 2, 8, 30

Every output of a cell carries the same load in a run, so a table holds only where the other outputs of the cell are loaded alike. The completion cells therefore drive each output from a stage of its own. ``make check-side-load`` (``udtally/checks/side_load.py``) runs every arc of sttl_engen and sttl_join3 at the middle slew and load of the grid (0.15 ns, 8 fF) with the other output at 0 fF and at 30 fF, at tt and ss, and fails when a delay moves by more than 5 % or 2 ps, whichever is larger. Before the redesign, in which EO of sttl_engen and J_B of sttl_join3 were inverters on the other output, a load of 30 fF on the other output moved EO by up to +241 ps (+131 %) and J_B by up to +247 ps (+115 %) at ss. With the stages of their own, no delay moves by more than 0.1 ps.

Delay and slew are close to linear in the load, so three loads are enough. Both bend with the input slew, most where the slew approaches the output's own edge. A first grid with three slews (0.02, 0.08 and 0.30 ns) left up to 6.6 % between grid points at tt, with 26 entries beyond both 5 % and 2 ps. Four slews keep every entry within the 5 % or 2 ps that ``signoff`` allows at a grid point.

The interpolation error was measured by simulating every arc at the 23 points that lie halfway between grid points along either axis or both, and comparing with bilinear interpolation of the tables. The following table gives the result of ``python3 -m udtally.characterise.midpoints --corner tt sttl_engen sttl_join3`` and the same with ``--corner ss``, run after ``make characterise`` at the redrawn completion cells. Without the cell names the script also takes the sense gate, whose statetable it cannot read, and stops.

.. list-table::
   :header-rows: 1

   * - Corner
     - Entries
     - Largest delay error
     - Largest slew error
     - Beyond 5 % and 2 ps
   * - tt
     - 920
     - −4.3 % (sttl_join3 D3 to J rise, 0.225 ns, 19 fF)
     - +112 % (sttl_engen Q to EO_B rise, 0.3 ns, 5 fF)
     - 34, all slews of sttl_engen
   * - ss
     - 920
     - −2.8 % (sttl_join3 D3 to J rise, 0.3 ns, 19 fF)
     - +74 % (sttl_engen Q_B to EO_B rise, 0.3 ns, 5 fF)
     - 28, all slews of sttl_engen

The delays of sttl_join3 hold everywhere. Each arc of sttl_engen is non-unate with two side states, and each entry is that of the slower one. The two paths differ by a stage (EO falls through the series pair of the AOI21 when Q rises with Q_B high, and through the NOR when Q falls with Q_B low), and their slews differ by up to a factor of two. The side state that an entry leaves out is faster than the delay table, and its slew can differ from the slew table by that factor. The committed tables of sttl_engen miss 5 % and 2 ps for that side state, at grid points as well as between them, in delay and in slew. Where the slower side is the one with the other output low, the entry describes a state that a sense gate which decides cleanly never presents. A path through sttl_engen can therefore be timed slow at sttl_engen and fast at the cell that it drives, and the two errors can cancel in the sum of the path. The midpoint comparison above takes the same slower side state as the tables, so it cannot see this miss. Its slew errors of sttl_engen come from the slower side changing between grid points. Tables per side state, with a ``when`` condition each, are not written yet, and the item stands in signoff/pending. The NAND cell before the redesign had no such arc, and its largest slew error was +4.7 % at tt.

3 Delays
--------

The following table gives the delays at the middle point (0.15 ns, 8 fF) of the committed libraries, in ps. The Verilog models and the cell datasheets quote the same point. The arcs of sttl_engen are non-unate, and each entry is that of the slower side state.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - sttl_engen
     - Q to EO
     - 139.5
     - 138.6
     - 203.4
     - 196.1
   * - sttl_engen
     - Q_B to EO
     - 142.6
     - 140.2
     - 204.4
     - 205.1
   * - sttl_engen
     - Q to EO_B
     - 130.3
     - 136.2
     - 188.0
     - 194.4
   * - sttl_engen
     - Q_B to EO_B
     - 129.0
     - 127.3
     - 182.6
     - 184.3
   * - sttl_join3
     - D1 to J
     - 105.4
     - 114.8
     - 135.6
     - 166.1
   * - sttl_join3
     - D2 to J
     - 100.5
     - 113.3
     - 130.3
     - 159.5
   * - sttl_join3
     - D3 to J
     - 93.4
     - 106.5
     - 122.5
     - 144.2
   * - sttl_join3
     - D1 to J_B
     - 149.5
     - 130.5
     - 222.9
     - 177.5
   * - sttl_join3
     - D2 to J_B
     - 147.8
     - 124.6
     - 216.3
     - 170.3
   * - sttl_join3
     - D3 to J_B
     - 140.6
     - 116.1
     - 201.1
     - 160.3

4 Cells without logic
---------------------

The pin capacitances of the committed libraries are given in the following table, in fF.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - tt
     - ss
   * - cw_unit
     - P
     - 14.18
     - 15.39
   * - cw_unit
     - N
     - 13.75
     - 14.96
   * - cw_unit
     - T
     - 0.64
     - 0.64
   * - fn_reset
     - R
     - 6.95
     - 6.86
   * - fn_reset
     - R_B
     - 17.52
     - 16.75
   * - fn_reset
     - N
     - 22.67
     - 23.15
   * - fn_reset
     - T
     - 23.67
     - 24.22

The P capacitance of cw_unit was compared with unit_ff of the bench cw_unit_ac, which ``signoff`` ran on the same extracted netlist and which gave 13.13 fF at tt and 14.34 fF at ss. The bench takes the current into N alone, whereas the Liberty figure also holds the plate's capacitance to the substrate (0.73 fF to VSS), to VDD (0.14 fF) and to T (0.19 fF) in the extracted netlist. These add up to 1.06 fF, and the Liberty figure is larger than the bench figure by 1.05 fF at both corners.

The leakage of the committed libraries is given in the following table, in pW.

.. list-table::
   :header-rows: 1

   * - Cell
     - State
     - tt
     - ss
   * - cw_unit
     - ``!P``
     - 0
     - 0
   * - cw_unit
     - ``P``
     - 0
     - 0
   * - fn_reset
     - ``!R & R_B`` (open)
     - 2.63
     - 271
   * - fn_reset
     - ``R & !R_B`` (closed)
     - 81.2
     - 293

The extracted tile has no DC path, so ngspice gives a leakage of exactly 0 in both states. Of the 81 pW of the closed switch at tt, 0.27 pW is drawn from VDD and almost all the rest is the gate current from N and T into R_B.

5 Sense gates
-------------

sttl_sense_x1 stores a comparison on E falling, so its Liberty cell is a statetable of E, PHI and TH with the nodes IQ and IQB, and Q and Q_B are the functions IQ and IQB. E high sets both nodes, E falling stores PHI in IQ and TH in IQB, and E low holds them. The legal inputs are ``(PHI ^ TH) & (E | E_B)``, which leaves out PHI equal to TH and E and E_B both low. PHI and TH are driven 11 mV either side of 0.75·VDD, so that every figure is taken at the 22 mV that the macro must resolve, and S is left open, as in the macro, while T is held at 0.75·VDD. The sign-off configuration states the same levels, legal inputs and bias.

The runs of the gate are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Run
     - Stimulus
   * - E edges
     - E_B rises from 0 at 0.2 ns with a 50 ps slew and E falls 3.5 ns later, the TAIL lead, then rises 5 ns after falling, at every slew and load of the grid, once with PHI above TH and once below. E falling gives cell_fall of the output that falls, and E rising cell_rise (precharge).
   * - setup and hold
     - PHI and TH swap at a gap before (setup) or after (hold) E falls, at 50 ps slews and the lightest load, with E_B risen at the TAIL lead before E falls. The gap is found by a bisection of nine steps between -0.2 and 0.6 ns.
   * - TAIL lead
     - E_B rises at a lead before E falls, at 50 ps slews and the lightest load, once with PHI above TH and once below. The lead is found by a bisection of nine steps between 0 and 6 ns.
   * - input swap
     - PHI and TH swap up and back in each legal enable state: precharge with the tail off, the TAIL lead, and evaluation.
   * - input step
     - PHI steps by the swing with TH at 0.75·VDD, E and E_B high, as a plate step moves one node.
   * - tail
     - E_B rises and falls with E high.
   * - standing power
     - one DC operating point of each of the six legal states, with the latch started on the side that PHI chose.

The tail is driven as the macro drives it. E_B rises from 0, so that S starts from the level at which it floats with the tail off, about 0.87 V at tt, and falls through the tail until E falls. The tables are taken at a lead of 3.5 ns, the largest least lead that the tail_lead bench finds for a gate with four dummy inputs on S, at the release of a first-layer or a second-layer gate and at tt, ss or ss at -40 °C, rounded up. S of the characterised gate carries no dummies, so its own setup of E_B is shorter than that lead.

The diode loads settle slowly at ss, and the precharge delay at ss moved by 8 % when E rose 3 ns after falling rather than 5 ns, so E stays low for 5 ns. The transients of the gate take steps of at most 5 ps, which moved no delay by more than 0.02 % against 2 ps.

The quantities that differ from those of the other logic cells are defined in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Definition
   * - setup
     - the least time from PHI and TH at 50 % to E at 50 % at which the gate stores the new data, with the output that must stay high never below half the swing and the decision delay pushed out by at most 10 % of its delay with the data 0.6 ns early
   * - hold
     - the least time from E at 50 % to PHI and TH at 50 % at which the gate keeps the old data under the same conditions
   * - setup of E_B
     - the least time from E_B rising at 50 % to E falling at 50 % at which the gate stores the data with its decision delay pushed out by at most 10 % of the delay with E_B 6 ns early, the larger of the two data levels; it is the setup_falling of E_B to E, with a rise_constraint alone, and the ``$setup(posedge E_B, negedge E, ...)`` of the Verilog model
   * - output energy
     - as for the other logic cells over a window that closes 5 ns after the edge, less the standing current of the state at the close, which is the current of the tail and mirrors while E is low or E and E_B are high
   * - pin capacitance of PHI and TH
     - charge over the 22 mV swing, the mean of the three input swap runs. The summary keeps each state and the input step separately, for the decision budget.
   * - leakage
     - power from VDD at the DC operating point; with the tail on this is the standing current of the gate, not a leakage

The figures of the committed libraries, characterised at commit a2dd89e, at the middle grid point (0.15 ns, 8 fF) are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
   * - E falling to Q or Q_B falling (decision)
     - 377 ps
     - 746 ps
   * - E rising to Q or Q_B rising (precharge)
     - 233 ps
     - 332 ps
   * - setup of PHI and TH to E falling
     - 289 ps
     - 356 ps
   * - hold of PHI and TH to E falling
     - 33 ps
     - 109 ps
   * - PHI capacitance, mean of the enable states
     - 44.5 fF
     - 33.6 fF
   * - PHI capacitance, stepped alone with the tails on
     - 37.7 fF
     - 29.6 fF
   * - standing power, TAIL lead (E and E_B high)
     - 233 µW
     - 102 µW
   * - standing power, evaluation (E low)
     - 145 µW
     - 64 µW

6 Running
---------

``make characterise`` extracts the row cells, characterises them at every corner of the limits file, writes the Verilog models of the logic cells to ``build/verilog`` and runs the hand-written deck ``benches/engen_delay_hand.sp``. ``make views`` then copies the results into ``lib/`` and ``verilog/``. A corner takes 171 ngspice runs by the count that the characteriser prints (155 before the completion cells were redrawn), each in its own folder under ``build/characterise/CORNER``, two at a time on one thread each, and then the bisections of the setup and hold of PHI and TH and of the setup of E_B of the sense gate, which that count leaves out. At commit a2dd89e, on two cores shared with other work, tt took 162 s and the whole target took 329 s.

The hand-written deck raises Q of sttl_engen with Q_B high and T at 0.75·VDD, at 0.15 ns and 30 fF, and ``udtally/checks/hand_delay.py`` compares its Q to EO fall delay with cell_fall of the tt library. At that point EO falls more slowly through the series pair of the AOI21 (Q rising with Q_B high) than through the NOR (Q falling with Q_B low), so the table holds the deck's side state. It must agree within 3 %, which separates cell_fall from cell_rise (188.3 ps against 241.2 ps at that point) and catches a factor of two. At the middle point (8 fF) the two edges lie within 1 % of each other, which is why the deck runs at the largest load. The run at the redrawn cell gave 188.33 ps against 188.32 ps in the table.
