# Pirto

Pirto sizes precision low-frequency analog blocks on the SKY130 5 V devices
and carries each sizing through layout and sign-off. Its first block is
`chopamp`, a chopper-stabilised thermocouple amplifier with a gain of +100.
One sizing file, `designs/chopamp/sizing.toml`, drives both the netlists and
the Magic layouts, so a changed value reaches both views and LVS stays clean.

Today the feedback network `chopamp_rfb` is built and signed off on its own.
The opamp `chopamp_ota` and the top cell `chopamp` exist as schematics,
sized by `pirto size`. Their static benches (op, stb, stb_app, noise and
fullscale) and their chopped benches (offset, gain, startup and duty) meet
their rows on the schematic at every locked corner, as `doc/chopped.md`
describes. The device tables of the two 5 V devices are committed under
`tables/`. Everything else of the amplifier, including the layouts of
`chopamp_ota` and `chopamp`, is listed in `signoff/pending`.

## Getting started

On a fresh machine, two commands cover everything:

```
make        # build netlists and layouts from the committed sizing, then sign off
make test   # unit tests, the same build, the guard-ring rule and the whole sign-off
```

Each target creates a virtual environment in `.venv` on first use and
installs the Python packages it needs by name from PyPI (Jinja2, NumPy,
SciPy, pytest with pytest-xdist, and KLayout's `klayout` module). The unit
tests run on one pytest worker per core (`make unit JOBS=1` runs them on
one). Built files go under `build/` and are never committed.

## Tools you need

The following come with the machine and are not installed by the project:

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches over corners and mismatch, faults |
| Magic | layout generators, and extraction inside signoff |
| Netgen | LVS inside signoff |
| ngspice | benches and the unit tests against the kit models |
| sky130A under `$PDK_ROOT` | models, Magic device generators and rules (default `/opt/pdk`) |
| Python 3.11 with `venv` | the `pirto` package |

The last line that `signoff run signoff/chopamp.toml` prints is its verdict.
Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that
failed stands in `signoff/pending` with its reason, and the run exits 0.
`SIGNOFF FAIL` fails the build. `make test` prints the pending list before it
starts the sign-off.

The plan names Hdl21 as the primary netlister. It is not built yet, so the
Jinja2 templates under `netlist/` are the only netlister for now
(`pirto:netlist:hdl21` in `signoff/pending`).

## Device tables

The sizing equations read the operating point, capacitances, noise and
mismatch of `nfet_g5v0d10v5` and `pfet_g5v0d10v5` from `tables/`, one table
per device, corner and temperature. They are committed, so `make` does not
sweep them. To sweep them again:

```
make tables                 # every table, about 5 min on 8 cores
.venv/bin/python -m pirto tables --device nfet_g5v0d10v5 --corner ss --temp -40 --lengths 0.5,4
.venv/bin/python -m pirto tables-summary
```

`doc/tables.md` gives the grid, the lookup API, the interpolation and its
accuracy, and the mismatch fits.

## Sizing the opamp

`pirto size` sizes `chopamp_ota` from the device tables and the design
equations, and `doc/sizing.md` describes the equations, the variables and
the rows that it holds. The committed sizing was written by it with seed 1
and 2000 evaluations, which took 4 minutes on 7 worker processes of an
8-core machine.

```
.venv/bin/python -m pirto predict                 # predicted figures and offset terms per corner
.venv/bin/python -m pirto size --workers 7        # search and rewrite designs/chopamp/sizing.toml
.venv/bin/python -m pirto compare prediction      # predicted gm, ugf and margin against the schematic
.venv/bin/python -m pirto compare offset          # offset equation against 30 unchopped samples
.venv/bin/python -m pirto compare thesis-nmc      # the thesis worked example beside the thesis values
.venv/bin/python -m pirto switch-noise            # the chopper switch noise screen at every locked corner
```

`make test` runs `pirto compare prediction` after the sign-off run, with the
stb figures of that run. It fails when a figure is more than 15 % off, unless
`pirto:check:prediction` stands in `signoff/pending`, and it also fails when
that row stands while every figure agrees. The offset and thesis
comparisons gate nothing. The switch screen exits 1 when a switch size reads
NaN or less than half of 4kT/Ron at any corner.

## Working on a cell

While you design, you can run a single bench or some checks:

```
signoff sim signoff/chopamp.toml rfb --corner tt
signoff sim signoff/chopamp.toml stb --corner ss_hot --schematic
signoff sim signoff/chopamp.toml offset --corner tt --samples 30
signoff run signoff/chopamp.toml --only drc,lvs
```

The amplifier benches start from the operating points that `pirto nodeset`
writes to `build/nodeset` in `make build`: the benches of chopamp_ota start
from the point of the run's own corner at ss_cold, ff_cold and sf_cold and
from the tt point elsewhere, those of chopamp from the tt point, and fullscale
from the ss_cold point with its clock path in phase 1. A bench
refuses a run with an output or a summing node more than 0.3 V outside the
rails, which is the false state of the kit's xhigh_po model
(`doc/operating_point.md`). The chopped benches also refuse a run in which
the divider missed or added an edge (`doc/chopped.md`). The noise bench adds
the thermal noise of the xhigh_po units, which ngspice leaves out
(`doc/noise.md`).

A bench must give the same figures on every netlist of the same circuit.
`python3 tests/cases/identical/copies.py` writes three electrically
identical copies of the built netlists to `build/identical`, and
`doc/operating_point.md` explains how to run a bench on them and what
they showed.

Only a whole `signoff run` signs off. `make test` runs it and then two
checks of its results: `make cm1-window`, which holds the stage-1 output
common mode of the 30 offset samples inside the window of the headroom
module, and `make prediction`. The time of every bench is in
`doc/budget.md`. `signoff extract signoff/chopamp.toml chopamp_rfb` writes
the extracted netlist to `build/extracted/` in seconds.

## Repository

| Path | Content |
|---|---|
| `pirto/` | sizing loader, netlister, layout parameters, the feedback-network and nested-Miller equations, the first sizing, the switch noise screen, and the device-table sweeps and lookup |
| `tables/` | device tables of the 5 V devices and their mismatch fits, written by `pirto tables` |
| `designs/chopamp/sizing.toml` | the sizing of chopamp |
| `netlist/` | Jinja2 templates |
| `layout/` | Magic Tcl generators, and the KLayout guard-ring rule in `layout/rules/` |
| `benches/` | ngspice decks for signoff |
| `signoff/` | `chopamp.toml`, the locked `chopamp.limits.toml` and `pending` |
| `tests/` | unit tests; `tests/cases/` holds inputs written here, `tests/faults/` the planted bugs |
| `doc/` | cell guides, the device-table guide and the design review table |

The locked limits are copied from the specification with
`rsync -rl --exclude pending ../shared/lock/ .` and are never edited here.
