# udtally

udtally is a (7,3) parallel counter macro, pop73, for IHP SG13G2, built in self-timed threshold logic from the library's own leaf cells. Every cell is generated in Python from a table of the kit's layout rules, drawn with gdstk on one row template, and signed off with the `signoff` command. The design is described in the architecture document of the project (revision 4).

## 1 Getting started

On a fresh machine, two commands are needed:

    make          # build every view from source and run the sign-off
    make test     # the tests that CI runs: build, pytest, own checks and signoff run

`make datasheets` runs the sign-off and then writes the one-page datasheet of every row cell to `doc/cells/` (section 5).

Both install the Python packages of `requirements.txt` when they are missing. `.ci/run` installs them too and then calls `make test`.

## 2 Tools

The following tools must be on the machine.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, benches, rebuilt views and planted faults |
| ngspice, Magic, Netgen, KLayout | called by `signoff` |
| OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`) | routing of the slice, and pin access of the row cells, on the kit's technology LEF |
| IHP SG13G2 PDK under `$PDK_ROOT` | rule values, models and kit cells |
| Python 3.11 with gdstk, klayout, matplotlib and pytest | generators, LEF writer, own checks, studies and tests |

Only a run of `signoff run signoff/udtally.toml` whose last line reads SIGNOFF PASS is signed off. Until every part of the design is built, the run ends in SIGNOFF OPEN, and every open item stands in `signoff/pending` with its reason.

Every package that the customer requirements name is served. Extraction is done by Magic through `signoff extract`, so klayout-pex is not used.

## 3 Sources

The following table lists the top-level folders.

| folder | contents |
|---|---|
| `udtally/` | rule table, row template, geometry helpers, one generator per cell, placement of routed blocks, LEF writer, characteriser, datasheet generator, own checks, studies |
| `flow/` | OpenROAD routing script and KLayout merge of routed blocks, Magic DRC script |
| `cells/` | CDL of every cell, written by hand in the kit's CDL convention (M, C and R lines) |
| `lef/` | committed LEF abstracts, written by `udtally/views/lef.py` |
| `lib/` | committed Liberty of the row cells at tt and ss, written by `udtally/characterise` |
| `verilog/` | committed Verilog models of the logic cells, written by `udtally/characterise/verilog.py` |
| `benches/` | SPICE benches that `signoff` runs on the extracted netlists with their post scripts, and two hand-written decks of sttl_engen (its delay against the Liberty, and EO when Q and Q_B both fall) |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` for inputs written here, `tests/fixtures/` for files taken from elsewhere, `tests/faults/` for planted faults |
| `doc/` | cell datasheets, Monte Carlo results, design review table, CI stage times and characterisation |

`make slice` places the routed slice of section 7.1 of the architecture (`udtally/slice.py`), routes it with OpenROAD (`flow/route.tcl`) and merges the cell GDS into `build/slice/sttl_slice.gds` with KLayout (`flow/merge.py`). The placement also writes the slice's Verilog netlist and the CDL that LVS compares it with. The slice and its bench are described in `doc/slice.rst`.

Generated layout goes to `build/` and is never committed. After a change to a generator, `make views` copies the rebuilt LEF into `lef/`, which `signoff` compares with the rebuilt one. `make views` also characterises the row cells again (`make characterise`) and copies the Liberty and Verilog into `lib/` and `verilog/`. The characterisation is described in `doc/characterisation.rst`.

Yosys reads the Liberty with `read_liberty -lib`, which takes every cell as a black box with its pins and timing. Without `-lib`, Yosys builds each cell from the `function` of its outputs and knows internal states only from `ff` and `latch` groups. The sense gate sttl_sense_x1 states its behaviour in a `statetable`, whose nodes IQ and IQB drive Q and Q_B, so that read stops with `Can't resolve wire name IQ`. No form of the statetable is read there. An `ff` group would be read, but it would define Q and Q_B when E falls with PHI equal to TH, which the statetable leaves undefined, and it would drop TH from the function. The statetable is therefore kept, and OpenSTA reads it as written.

## 4 Own checks

The project's own checks run in `make test` next to `signoff`.

| command | checks |
|---|---|
| `make check-rules` | the rule table against the values that the kit's KLayout DRC deck loads |
| `make check-template` | every generated row cell against the row template, including that no shape labelled T, on any metal, is joined to the VDD or VSS rail directly or through vias |
| `make check-magic` | Magic's full DRC of the kit (`drc(full)`) on the unit tile and its test rows, where any marker fails (`udtally/checks/magic_drc.py`, `flow/magic_drc.tcl`); the kit's KLayout deck in `signoff` stays the reference |
| `make check-pins` | every signal pin of every row cell has an access point in OpenROAD's pin access, on the tracks of the row template and the kit's technology LEF (`udtally/checks/pin_access.py`) |
| `make hand-check` | bench figures of `signoff` against hand calculations from the SG13G2 process specification and the kit's model cards, each in a stated band, the unit of the committed decision budget against VDD·Cu/Ctot from the extracted tile, and every least lead of the tail_lead bench against the TAIL lead of the sense gate's characterisation (`udtally/checks/hand_check.py`) |
| `make characterise` | ends with `udtally/checks/hand_delay.py`, a hand-written delay deck of sttl_engen against the tt Liberty |
| `make check-tail` | the setup of E_B to E in the sense gate's Liberty, which `signoff` notes as not simulated: at each corner the extracted gate must decide within 10 % of its settled delay with E_B risen at the setup, and miss that 30 % short of it (`udtally/checks/tail_setup.py`) |
| `make check-side-load` | each output of sttl_engen and sttl_join3 at the middle slew and load of the grid, with the other output at 0 fF and at the largest load of the grid: the delay may move by 5 % or 2 ps, whichever is larger (`udtally/checks/side_load.py`) |

The sizing of the sense gate is run by hand and is not part of `make test`. Each target writes a generated table that names its commit and netlist in its first lines.

| command | runs |
|---|---|
| `make sizing` | the sense_sizing bench through `signoff sim` at tt and ss, each also at -40 C, into `doc/cells/src/sttl_sense_x1.sizing.csv`, or on the extracted netlist with `SIZING_NETLIST=--extracted` |
| `make sizing-sweep` | the same bench at 22 mV on the size candidates of sttl_sense_x1, into `doc/cells/src/sttl_sense_x1.candidates.csv` |
| `make sizing-check` | the bench's supply current and input charge against operating points of the gate at tt (also run by pytest) |

The targets run `python3 -m udtally.studies.sense_sizing_report`, `sense_sizing_sweep` and `sense_sizing_check`. They take the figures of each point from `udtally/studies/sense_sizing.py`, which the bench's post script `benches/sense_sizing.py` also calls. The post scripts and the studies read what a deck wrote with `udtally/bench_figures.py`, and `benches/post.py` puts the project root on the path for them.

## 5 Datasheets

Each built cell has a one-page datasheet, `doc/cells/NAME.rst` with its layout picture `NAME.png`. Both are written by `python3 -m udtally.views.datasheet [cells]` (or `make datasheets`) and are committed, but never edited by hand. The function, pin and design text is written in `doc/cells/src/NAME.toml`, where a field such as `{MIM_SIDE}` takes its value from the cell module. The other parts are read from the following inputs, and a missing or unreadable input stops the generator.

| part | input |
|---|---|
| size and picture | `build/gds/NAME.gds`, drawn by KLayout with `udtally/views/layout_picture.py` |
| bench figures (cells without logic) | `build/signoff/udtally/spec/values.csv` of the last `signoff run signoff/udtally.toml`, limits from `signoff/` |
| Liberty figures (logic cells) | `build/lib/udtally_tt.json` and `udtally_ss.json`, written by `python3 -m udtally.characterise` |

A description may also list `[[tables]]`: generated CSV tables (the sizing, candidate, Monte Carlo, budget and TAIL lead tables of the sense gate), each shown as a section with its provenance lines, optionally with some rows and columns only, and with a picture beside it. The two TAIL lead tables are written by `python3 -m udtally.studies.tail_table` from the post logs of the tail_lead bench, which `make datasheets` runs before the datasheets.

Each datasheet names the command and the commit of the checkout that made its figures, with `-dirty` when tracked files other than the datasheets had changed. The generator cannot tell how old `values.csv` is, so `make datasheets` runs `signoff run` on the same checkout first, and the generator alone must only follow such a run.

## 6 Studies

`make mc` runs the Monte Carlo study of the sense gate sttl_sense_x1, `python3 -m udtally.studies.sense_mc`, at every corner of the limits file. Each sample is one ngspice process with the kit's mismatch models of the low-voltage MOS, one thread and its own run folder, and the seeds are 1 to N (200 by default). `MC_FIRST_SEED=700001` starts the seeds there instead, so that a run draws samples that the committed table never used; its table and plot are written under `build/mc/`, and a first seed that is no whole number from 1 is refused. Within that process the offset of the sample is found by a bisection of PHI minus TH to 0.05 mV, and the gate is then run at applied offsets from 0 to 30 mV in steps of 2.5 mV with PHI above TH. A run counts as an error when Q_B does not fall. The error counts of these direct runs must agree with the counts implied by the bisected offsets, or the study stops. The same bisection on the gate without mismatch gives its nominal offset at each corner. The study prints the nominal offset, the mean and σin beside a hand figure from the kit's threshold coefficients and a `.op` of the hand CDL, and a σin above the 3.5 mV of the decision budget is printed as a miss.

The extracted netlist `build/extracted/sttl_sense_x1.spice` is simulated when it exists, and `make mc MC_FLAGS=--schematic` simulates the hand CDL instead. MC_FLAGS also takes `--samples`, `--jobs` (2 by default) and `--corner`. A failed run, a sample that does not resolve or a missing netlist stops the study. The outputs are listed in the following table.

| output | contents | committed |
|---|---|---|
| `build/mc/sense_mc.csv` | offset of every sample and the outcome of each direct run | no |
| `doc/cells/sttl_sense_x1_mc.csv` | error count and rate per corner and applied offset, with the nominal offset, mean, σin and hand figure of each corner and the generator, commit, netlist and seeds | yes |
| `doc/cells/sttl_sense_x1_mc.png` | error rate against the applied offset at each corner, with the Gaussian of the measured mean and σin | yes |

The committed table and plot come from the run of the extracted netlist named in the table's header.

`make budget` (`python3 -m udtally.studies.budget`) closes the decision budget of the architecture (section 3) and sizes the unit tile and the reset switch. It reads the figures of the last `signoff run` of this checkout (`build/signoff/udtally/spec/values.csv`, the bench post logs and the simulated netlists beside it), the input capacitance of the sense gate from the tt and ss characterisation (PHI stepped alone with the tails on), and σin and the nominal offset from `doc/cells/sttl_sense_x1_mc.csv`. It refuses figures that were measured on other sizes than the generators draw. Each candidate MIM side takes the kit's cap_cmim model at tt, at the slow corner and at the slow corner with the MIM at bcs, plus the wiring of the extracted tile. Each switch width scales the on-resistance, node capacitance and settling of fn_reset_dc from the drawn width. The node wiring of 20 fF is the one allowance, and the unit error, gate-load steering and kick residual keep their shares of the budget until the weights and pop73_timing benches measure them. The study writes the closure at the chosen point to `doc/cells/src/sttl_sense_x1.budget.csv` and every candidate with its node area to `doc/cells/src/budget_candidates.csv`. The chosen point is the least node area that meets 4 σin at the 3.5 mV limit, the on-resistance and the settling limits and that can be drawn, and pytest holds the drawn tile, the drawn switch and the node of the reset benches to it.
