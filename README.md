# udtally

udtally is a (7,3) parallel counter macro, pop73, for IHP SG13G2, built in self-timed threshold logic from the library's own leaf cells. Every cell is generated in Python from a table of the kit's layout rules, drawn with gdstk on one row template, and signed off with the `signoff` command. The design is described in the architecture document of the project (revision 3).

## 1 Getting started

On a fresh machine, two commands are needed:

    make          # build every view from source and run the sign-off
    make test     # the tests that CI runs: build, pytest, own checks and signoff run

Both install the Python packages of `requirements.txt` when they are missing. `.ci/run` installs them too and then calls `make test`.

## 2 Tools

The following tools must be on the machine.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, benches, rebuilt views and planted faults |
| ngspice, Magic, Netgen, KLayout | called by `signoff` |
| IHP SG13G2 PDK under `$PDK_ROOT` | rule values, models and kit cells |
| Python 3.11 with gdstk, klayout and pytest | generators, LEF writer, own checks and tests |

Only a run of `signoff run signoff/udtally.toml` whose last line reads SIGNOFF PASS is signed off. Until every part of the design is built, the run ends in SIGNOFF OPEN, and every open item stands in `signoff/pending` with its reason.

Every package that the customer requirements name is served. Extraction is done by Magic through `signoff extract`, so klayout-pex is not used.

## 3 Sources

The following table lists the top-level folders.

| folder | contents |
|---|---|
| `udtally/` | rule table, row template, geometry helpers, one generator per cell, LEF writer, own checks |
| `cells/` | CDL of every cell, written by hand |
| `lef/` | committed LEF abstracts, written by `udtally/views/lef.py` |
| `benches/` | SPICE benches that `signoff` runs on the extracted netlists |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest; `tests/cases/` for inputs written here, `tests/fixtures/` for files taken from elsewhere, `tests/faults/` for planted faults |
| `doc/` | design review table and CI stage times |

Generated layout goes to `build/` and is never committed. After a change to a generator, `make views` copies the rebuilt LEF into `lef/`, which `signoff` compares with the rebuilt one.

## 4 Own checks

The project's own checks run in `make test` next to `signoff`.

| command | checks |
|---|---|
| `make check-rules` | the rule table against the values that the kit's KLayout DRC deck loads |
| `make check-template` | every generated row cell against the row template |
| `make hand-check` | bench figures of `signoff` against hand calculations from the SG13G2 process specification |
