# kealdosizer

kealdosizer sizes and builds capless digital LDOs on SKY130. It reads a specification in YAML, works out the device sizes, and writes the netlists, benches and layouts of the block from source. Its first block is `dldo10m`, an event-driven charge-pump DLDO with an AC-coupled high-Z loop. The specification asks it to regulate 1.0 V from a 1.2 V to 1.8 V input for loads from 10 uA to 10 mA with 100 pF of load capacitance. Architecture of dldo10m (`doc/architecture.md`) describes the block, its cells, the coarse law and the budgets.

## State of the block

The block is built cell by cell, and it does not yet meet its specification. The power stage (the power PMOS M1 and the coupling capacitor C_C) is sized by the tool's solver, laid out through laygo2 and taken through sign-off. The CT comparators of the two deadzone bounds are drawn in transistors and characterised. The other cells are not built. The solver judges the sized block on its loop model over a sweep of the comparator delays. It meets the droop and recovery rows, and misses the opposite-bound margin and the count of coarse events, since law (g), which it still applies and which the fourth design review withdrew, crosses the far bound after partial steps and falls. Sizing results of dldo10m (`doc/dldo10m/sizing_results.md`) gives every row with its figure and point. Every row that is not met, and every cell, bench and check that is not built yet, is a row of `signoff/pending`, which CI prints.

## Setting up

On a machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout and Python 3.11, two commands do all the set-up.

```
make
make test
```

`make` creates `.venv`, installs the package with its pinned dependencies, sizes `dldo10m` from `specs/dldo10m.yaml` (34 s on 8 cores in a local run on the development machine) and builds every netlist and layout of it into `build/dldo10m/`. `make test` runs the tests, most of which drive ngspice or the loop model (724 tests in 459 s on 8 cores in a local run on the same machine). The loop model is compiled by numba on its first use after an install or a change, which adds about 15 s once.

Two variables of the Makefile change what `make` does. `ACCEPT_UNMET` lists the rows of the solver that the sizing may leave unmet (`make ACCEPT_UNMET="opposite_margin event_count leakage_onto_g"` is the default), and each of them is a row of `signoff/pending`. `JOBS` sets the count of model runs and ngspice runs at once (default: the count of cores), which changes the run time and not the figures.

| Command | Does |
|---|---|
| `make` | creates `.venv`, installs the package, and builds `dldo10m` |
| `make size` | sizes the design into `build/dldo10m/sizes.json`, `prediction.csv` and `sizing_results.md`, accepting the unmet rows that the Makefile names |
| `make results` | copies `build/dldo10m/sizing_results.md` to `doc/dldo10m/sizing_results.md`, which a test holds equal to what `make` writes |
| `make test` | runs the tests |
| `make signoff` | runs `signoff run signoff/dldo10m.toml` |
| `make tables` | regenerates the device tables in `tables/` (about two minutes on 8 cores, not part of CI) |
| `make characterise` | runs the cell benches of both CT comparators at every corner, VIN end and bias and rewrites `tables/ct_comparator.yaml` (164 runs in 45 minutes on 8 cores, not part of CI) |
| `make coupling` | extracts the power stage and prints the tool's C_C/(C_C+C_G) at every corner |
| `make study` | runs the coarse-law study and rewrites `studies/coarse_law/results.md` (53 s on 6 workers in a local run, not part of CI) |
| `make lock` | refreshes the copies of the locked specification and limits |

## Command line

The package installs the command `kealdosizer` into `.venv`, and `. .venv/bin/activate` puts `kealdosizer` on PATH. This manual and the tool's messages give commands in that short form. Without the activation the same command is `.venv/bin/python -m kealdosizer`, which is how the Makefile runs it. Commands run from the project root, and each lists its flags with their defaults and units under `--help`.

| Command | Does |
|---|---|
| `size DESIGN [--spec PATH] [--accept-unmet ROW ...]` | sizes a design from its specification into `build/DESIGN/sizes.json`, refusing it with the best sizes and the rows that it cannot meet unless they are named |
| `build DESIGN [--spec PATH]` | writes the netlists and layouts from `build/DESIGN/sizes.json` and the specification that it records, and with `--spec` refuses sizes of any other specification |
| `loop [--sizes PATH] [--csv PATH] [--plot PATH]` | runs one load step of the loop model on a sized design and prints the figures of the edge that it ran |
| `characterise [--spec PATH]` | runs the CT comparator's benches and rewrites `tables/ct_comparator.yaml`, or with `--spec` measures only the corner points of that specification that the table lacks |
| `study DESIGN` | runs the coarse-law study |

A variant or a specification of your own is sized under its own name, the specification's `block`. `kealdosizer size dldo5m --spec tests/cases/dldo5m.yaml` writes `build/dldo5m/sizes.json`, which records the path of the specification, relative to the project root where it lies inside it, and the SHA-256 of its bytes. `kealdosizer build dldo5m` and `kealdosizer loop --sizes build/dldo5m/sizes.json` read the specification from there. They refuse sizes whose specification has changed since, or that record none, and name the command that sizes the design again. A new sizing removes the netlists, the layout and `power_stage.json` of the design's last build. `make` builds with `--spec specs/dldo10m.yaml`, so it refuses sizes of any other specification and asks for `build/dldo10m/sizes.json` to be removed.

A refused sizing prints the best sizes that it found. It names the rows to accept as `--accept-unmet ROW ...` and, where the specification is the design's own in `specs/`, as `make ACCEPT_UNMET="ROW ..."`.

The solver sizes from the specification's own corner points and refuses, by the key that asks for it, a VIN or temperature at which the tables hold no measurement, naming the command that measures it (Sizing, section "Specifications of other ranges"). `kealdosizer characterise --spec PATH` writes the points that it measures into `build/NAME/ct_comparator.yaml` for the specification's block NAME, as the committed table with the new points added, and reports each run on stderr as it ends. That table records the SHA-256 of the committed table that it extends. `kealdosizer size NAME` reads it while the hash matches `tables/ct_comparator.yaml`, and refuses it once the committed table has changed. The committed table changes only through `make characterise`.

## Sign-off

The project needs `signoff`, the sign-off tool that is installed on the machine. It runs the kit's DRC in KLayout and Magic, LVS, Magic extraction and the benches on the extracted netlists at every corner, and it plants the faults listed in `signoff/dldo10m.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

`specs/dldo10m.yaml` and `signoff/dldo10m.limits.toml` are locked copies of the specification and its verification table. They are never edited here, and `signoff run` checks them against the originals.

## Documents

| Document | Covers |
|---|---|
| Architecture of dldo10m (`doc/architecture.md`) | the block, its cells, the coarse law, the budgets and the known risks |
| Device tables (`doc/dldo10m/device_tables.md`) | the gm/ID tables of the kit's transistors, read through pygmid |
| Loop model (`doc/dldo10m/loop_model.md`) | the reduced-order model of the loop and its agreement with ngspice |
| Feasibility of dldo10m (`doc/dldo10m/feasibility.md`) | the coarse-law study and which binding rows the design can reach |
| Sizing (`doc/dldo10m/sizing.md`) | the solver, its rows and the prediction sheet |
| Power stage of dldo10m (`doc/dldo10m/power_stage.md`) | the layout and extraction of M1 and C_C |
| CT comparator (`doc/dldo10m/ct_comparator.md`) | the comparator of the deadzone bounds and its benches |
| Design review (`doc/design_review.rst`) | the findings of the design reviews and what answers each |

## Layout

Layouts are generated with laygo2 and the project's own SKY130 technology in `kealdosizer/layout/` (layers from the kit's GDS map, placement and routing grids, and templates for the lvt PMOS with its well taps, the MIM unit, via stacks and tap rings). GDS is written by the project's exporter through KLayout's Python module, since laygo2's own export needs gdspy.

## Packages

The dependencies are pinned in `pyproject.toml`. laygo2 imports matplotlib when it loads, so matplotlib is pinned as well. pygmid reads the device tables. YAML files are read with YAML 1.2's rule for numbers, so `10e-3` is a number as well as `10.0e-3`. The package is built in `.venv/package-build`, so that `build/` holds only the design outputs.
