Characterisation
================

1 Method
--------

The logic cells sttl_engen and sttl_join3 are characterised by ``udtally/characterise`` from the netlists that ``signoff extract`` writes to ``build/extracted``. The device models, supply and temperature of each corner are read from ``signoff/udtally.limits.toml``, so the decks load the same model sections as those of ``signoff``. Each corner gives one Liberty library holding every logic cell, and a JSON summary for the datasheet beside it. The committed copies are ``lib/udtally_tt.lib`` and ``lib/udtally_ss.lib``.

The arcs follow from the functions in the cell modules. For each input and output, every state of the other inputs in which the input toggles the output is simulated, and each table entry is that of the slowest of these side states. In a run, the input rises and then falls as a straight ramp, the other inputs are held at the side state, and every output carries the table's load. T is held at 0 V. ``signoff`` leaves T open, but its coupling to either output is below 0.03 fF in the extracted netlists.

The quantities are defined in the following table.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Definition
   * - delay
     - input at 50 % to output at 50 % of the swing
   * - slew
     - 20 % to 80 % of the swing, for the input ramp and the output alike; the ramp lasts slew / 0.6
   * - output energy
     - energy from VDD in a window from 0.1 ns before the ramp to 3 ns after it, less the standing current at the window's end over the window, less C·V² of each load that the edge charged. An edge that switches both outputs gives half to each.
   * - input energy
     - as the output energy, in each side state where the input toggles no output, over slew only
   * - pin capacitance
     - charge from the input source, less its standing current, over the swing; mean of the runs at 0.065 ns and 2 fF
   * - leakage
     - VDD power at the DC operating point of each input state, with gmin at 1e-15 S; the cell's figure is the mean of the states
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

Delay and slew are close to linear in the load, so three loads are enough. Both bend with the input slew, most where the slew approaches the output's own edge. A first grid with three slews (0.02, 0.08 and 0.30 ns) left up to 6.6 % between grid points at tt, with 26 entries beyond both 5 % and 2 ps. Four slews keep every entry within the 5 % or 2 ps that ``signoff`` allows at a grid point.

The interpolation error was measured by simulating every arc at the 23 points that lie halfway between grid points along either axis or both, and comparing with bilinear interpolation of the tables. The following table gives the result of ``python3 -m udtally.characterise.midpoints --corner tt`` and ``--corner ss``, run after ``make characterise``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Entries
     - Largest delay error
     - Largest slew error
     - Beyond 5 % and 2 ps
   * - tt
     - 920
     - −4.1 % (sttl_engen Q_B to EO_B rise, 0.225 ns, 19 fF)
     - +4.7 % (sttl_engen Q_B to EO_B rise, 0.0425 ns, 2 fF)
     - 0
   * - ss
     - 920
     - −2.7 % (sttl_engen Q_B to EO_B rise, 0.225 ns, 5 fF)
     - +4.1 % (sttl_engen Q_B to EO_B rise, 0.225 ns, 19 fF)
     - 0

3 Delays
--------

The following table gives the delays at the middle point (0.15 ns, 8 fF) of the committed libraries, in ps. The Verilog models and the cell datasheets quote the same point.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - sttl_engen
     - Q to EO_B
     - 100.9
     - 113.5
     - 129.9
     - 157.1
   * - sttl_engen
     - Q_B to EO_B
     - 95.6
     - 112.1
     - 124.1
     - 148.9
   * - sttl_engen
     - Q to EO
     - 172.8
     - 153.0
     - 255.1
     - 211.9
   * - sttl_engen
     - Q_B to EO
     - 171.6
     - 147.9
     - 246.9
     - 204.6
   * - sttl_join3
     - D1 to J
     - 113.8
     - 126.5
     - 146.3
     - 183.7
   * - sttl_join3
     - D2 to J
     - 109.1
     - 125.1
     - 140.4
     - 176.6
   * - sttl_join3
     - D3 to J
     - 102.7
     - 118.6
     - 132.7
     - 161.1
   * - sttl_join3
     - D1 to J_B
     - 192.4
     - 161.1
     - 293.7
     - 223.6
   * - sttl_join3
     - D2 to J_B
     - 191.0
     - 156.0
     - 286.5
     - 216.0
   * - sttl_join3
     - D3 to J_B
     - 184.5
     - 149.5
     - 271.1
     - 206.5

4 Running
---------

``make characterise`` extracts both cells, characterises them at every corner of the limits file, writes the Verilog models to ``build/verilog`` and runs the hand-written deck ``benches/engen_delay_hand.sp``. ``make views`` then copies the results into ``lib/`` and ``verilog/``. A corner takes 108 ngspice runs, each in its own folder under ``build/characterise/CORNER``, two at a time on one thread each. Both corners take about 110 s on two cores.

The hand-written deck drives Q of sttl_engen with Q_B high, at 0.15 ns and 8 fF, and ``udtally/checks/hand_delay.py`` compares its Q to EO_B fall delay with cell_fall of the tt library. It must agree within 3 %, which separates cell_fall from cell_rise (100.9 ps against 113.5 ps at that point) and catches a factor of two. The run gave 113.45 ps in both.
