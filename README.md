# jaltrimosc

A trimmed current-starved ring oscillator on SKY130 that clocks the program and erase
charge pump of an embedded NVM macro. It is built only from the thick-oxide
`sky130_fd_pr__nfet_g5v0d10v5` and `sky130_fd_pr__pfet_g5v0d10v5` devices, runs from
3.3 V ±10% and gives a 20 MHz divided clock with a 4-bit trim. Every cell comes from a
Python generator in `primitives/` that writes the cell's Magic Tcl and its SPICE
subcircuit from the same parameters.

The specification is `signoff/oscillator.limits.toml`. What is not built or not met yet
is listed in `signoff/pending`, which CI prints at the end of every run.

## Build and test

```
make          # generators, Magic layouts, trim table search, then signoff on the primitives, the bias core and the oscillator
make test     # pytest
```

`.ci/run` installs what it needs, runs both and prints `signoff/pending`. `make test` also
writes the oscillator's schematic netlist (`build/spice/ring_oscillator.spice`), builds the
trim register for ngspice's d_cosim with Verilator (`make cosim`), runs the register's
Icarus bench, drives the oscillator's trim pins from the register in ngspice, compares
the divided clock with an XSPICE divide-by-two of the same ring at code 8, and compares the
flip-flop bench's supply current and clock charge with a sum of C·V·f over the extracted
cell's nets (`make divider-charge`).

The bias half of the oscillator is one laid-out cell, `bias_core` (`oscillator/bias_core.py`),
signed off on its own by `signoff/bias_core.toml` on its RC-extracted netlist, with its rows
of the trim bank's steps, the current against the hand model, the ladder switch and the
current with `en` low. Until the whole oscillator is laid out, its sign-off holds every row
of the specification to the schematic and ends in `SIGNOFF OPEN`, with the rows themselves
on the pending list. The oscillator's own rows of the disabled current and the decoupling
are printed as stretch rows on the schematic until then.

Several studies run outside CI, and their results are in `doc/design.rst` and
`doc/design_review.rst`.

| Command | Study |
|---|---|
| `make mc` | 300 mismatch samples of the search and trim benches at tt, with a short report (`build/mc/report.md`) |
| `make bank-study` | 300 mismatch samples of the bias core's DC bench at tt, with the bank's units as built and at 0.42/4.0 µm, beside Pelgrom's estimate (`build/bank_study/`) |
| `make model` | the hand model beside ngspice at tt, 27 C, 3.3 V and the four supply and temperature extremes, codes 0, 8 and 15, on the schematic and on the ring with the extracted stage cells, with each stage node's capacitance read from the netlist |
| `make gate` | the schematic at the centre code at the two extremes and at codes 0 and 15 at every corner |
| `make divider` | the transistor divider beside an XSPICE divider at codes 0, 8 and 15 |
| `make cv` | the MOS capacitor's C–V curve at tt, ss and ff |
| `make sample` | 40 stand-alone instances drawn at random over the generators' ranges, through DRC and LVS (`SAMPLE_SEED=N` for another draw) |
| `python3 benches/ladder_tc.py` | the high_po and xhigh_po segments' resistance over temperature beside the kit's coefficients |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off (DRC in Magic and KLayout, LVS with netgen, extraction, the specification's rows) |
| Magic | turning the generators' Tcl into layouts |
| ngspice | the benches, with its XSPICE models and d_cosim |
| Icarus Verilog, Verilator | the trim register's bench, and its d_cosim library through ngspice's `vlnggen` |
| netgen, KLayout | run by `signoff` for LVS and DRC |
| Python 3.11 with pytest and numpy | generators and tests |

The kit is read from `$PDK_ROOT/sky130A`. `signoff` is a tool that the project needs and
does not contain. Only a run whose last line is `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the project

| Path | Contents |
|---|---|
| `primitives/` | rule table, Magic Tcl and SPICE writers, the shared MOS row drawer and row stack, one generator per cell, `instances.toml` (the stand-alone instances), and `sample.py` (the random draw) |
| `oscillator/` | the oscillator's sizes (`design.toml`), the bias core's generator, the schematic generator, the hand model with its netlist reader (`netlist.py`), and the trim table (`trim_table.spice`) with its generator |
| `rtl/` | the trim register |
| `benches/` | the primitives' benches (stage, MOS capacitor, flip-flop, mirrors and bank, source pair, ladder), the bias core's DC bench, the oscillator's sign-off benches (tune, spread, search, trim, start-up, disabled current, decoupling) with the zero-crossing count, its gate, d_cosim and divider reference decks, the C–V study and the bank study's report |
| `signoff/` | sign-off configurations, the locked limits, the pending list |
| `doc/` | design notes (`design.rst`) and the design review table (`design_review.rst`) |
| `tests/` | pytest tests, the register's Icarus bench in `rtl/`, `cases/` with the tests' own inputs, and `faults/` with the planted faults' patches |

Nothing under `build/` is committed.
