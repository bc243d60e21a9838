# kealdosizer

kealdosizer sizes and builds capless digital LDOs on SKY130. It reads a specification in YAML, works out the device sizes, and writes the netlists, benches and layouts of the block from source. Its first block is `dldo10m`, an event-driven charge-pump DLDO with an AC-coupled high-Z loop that regulates 1.0 V from a 1.2 V to 1.8 V input for loads from 10 uA to 10 mA with 100 pF of load capacitance.

The block is built cell by cell. At present the power stage (the power PMOS M1 and the coupling capacitor C_C) is sized by the tool's solver, laid out through laygo2, and taken through sign-off. The tool's first three stages are in place. `kealdosizer.spec` reads the specification into a validated object and refuses a missing key, a wrong type or unit and an impossible range by name. `kealdosizer.devices` holds the gm/ID tables of the kit's transistors in `tables/`, made in batch ngspice by `make tables` and read through pygmid, as described in `doc/dldo10m/device_tables.md`. `kealdosizer.sizing.loop` is the reduced-order model of the loop that the coarse-law study and the solver will use, checked against a second simulation of the same loop in ngspice (`doc/dldo10m/loop_model.md`), and `kealdosizer.fom` gives the figure of merit. The CT comparator of the deadzone bounds is drawn in transistors, sized from the tables and characterised by `make characterise` (`doc/dldo10m/ct_comparator.md`), and the loop model takes its measured delay. `kealdosizer size` sizes the block from its specification with SciPy on the loop model and writes the sizes and the prediction sheet, naming every row that it cannot meet (`doc/dldo10m/sizing.md`). The coarse-law study (`make study`) runs every coarse law of the plan and two more on the loop model at the 12 corner and VIN points, and `doc/dldo10m/feasibility.md` gives the chosen law and which binding rows the architecture can reach. Every cell, bench and check of the plan that is not built yet is listed in `signoff/pending`.

## Setting up

On a machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout and Python 3.11, two commands do all the set-up.

```
make
make test
```

`make` creates `.venv`, installs the package with its pinned dependencies, sizes `dldo10m` from `specs/dldo10m.yaml` (151 s and 130 s on 8 cores in the CI runs of b56298d and 3aba535) and builds every netlist and layout of it into `build/dldo10m/` (the netlists of the power stage and the CT comparator, and the power stage's layout). `make test` runs the unit tests.

| Command | Does |
|---|---|
| `make` | creates `.venv`, installs the package, and builds `dldo10m` |
| `make size` | sizes the design into `build/dldo10m/sizes.json` and `prediction.csv`, accepting the unmet rows that the Makefile names |
| `make test` | runs the unit tests |
| `make signoff` | runs `signoff run signoff/dldo10m.toml` |
| `make tables` | regenerates the device tables in `tables/` (about two minutes on 8 cores, not part of CI) |
| `make characterise` | runs the CT comparator's cell benches and rewrites `tables/ct_comparator.yaml` (about seven minutes on 8 cores, not part of CI) |
| `make coupling` | extracts the power stage and prints the tool's C_C/(C_C+C_G) at every corner |
| `make study` | runs the coarse-law study and rewrites `studies/coarse_law/results.md` (about 25 minutes on 8 cores, not part of CI) |
| `.venv/bin/python -m kealdosizer loop` | runs one load step of the loop model (`--help` lists the settings) |
| `make lock` | refreshes the copies of the locked specification and limits |

## Sign-off

The project needs `signoff`, the sign-off tool that is installed on the machine. It runs the kit's DRC in KLayout and Magic, LVS, Magic extraction and the benches on the extracted netlists at every corner, and it plants the faults listed in `signoff/dldo10m.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

`specs/dldo10m.yaml` and `signoff/dldo10m.limits.toml` are locked copies of the specification and its verification table. They are never edited here, and `signoff run` checks them against the originals.

## Layout

Layouts are generated with laygo2 and the project's own SKY130 technology in `kealdosizer/layout/` (layers from the kit's GDS map, placement and routing grids, and templates for the lvt PMOS with its well taps, the MIM unit, via stacks and tap rings). GDS is written by the project's exporter through KLayout's Python module, since laygo2's own export needs gdspy. The power stage layout is described in `doc/dldo10m/power_stage.md`.

## Packages

The dependencies are pinned in `pyproject.toml`. laygo2 imports matplotlib when it loads, so matplotlib is pinned as well. pygmid reads the device tables. YAML files are read with YAML 1.2's rule for numbers, so `10e-3` is a number as well as `10.0e-3`.
