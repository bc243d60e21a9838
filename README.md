# kealdosizer

kealdosizer sizes and builds capless digital LDOs on SKY130. It reads a specification in YAML, works out the device sizes, and writes the netlists, benches and layouts of the block from source. Its first block is `dldo10m`, an event-driven charge-pump DLDO with an AC-coupled high-Z loop that regulates 1.0 V from a 1.2 V to 1.8 V input for loads from 10 uA to 10 mA with 100 pF of load capacitance.

The block is built cell by cell. At present the power stage (the power PMOS M1 and the coupling capacitor C_C) is sized from a hand estimate in `sizes/dldo10m.yaml`, laid out through laygo2, and taken through sign-off. Every cell, bench and check of the plan that is not built yet is listed in `signoff/pending`.

## Setting up

On a machine with the SKY130 PDK under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout and Python 3.11, two commands do all the set-up.

```
make
make test
```

`make` creates `.venv`, installs the package with its pinned dependencies, and builds every netlist and layout of `dldo10m` into `build/dldo10m/`. `make test` runs the unit tests.

| Command | Does |
|---|---|
| `make` | creates `.venv`, installs the package, and builds `dldo10m` |
| `make test` | runs the unit tests |
| `make signoff` | runs `signoff run signoff/dldo10m.toml` |
| `make lock` | refreshes the copies of the locked specification and limits |

## Sign-off

The project needs `signoff`, the sign-off tool that is installed on the machine. It runs the kit's DRC in KLayout and Magic, LVS, Magic extraction and the benches on the extracted netlists at every corner, and it plants the faults listed in `signoff/dldo10m.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

`specs/dldo10m.yaml` and `signoff/dldo10m.limits.toml` are locked copies of the specification and its verification table. They are never edited here, and `signoff run` checks them against the originals.

## Layout

Layouts are generated with laygo2 and the project's own SKY130 technology in `kealdosizer/layout/` (layers from the kit's GDS map, placement and routing grids, and templates for the lvt PMOS with its well taps, the MIM unit, via stacks and tap rings). GDS is written by the project's exporter through KLayout's Python module, since laygo2's own export needs gdspy. The power stage layout is described in `doc/dldo10m/power_stage.md`.

## Packages

The dependencies are pinned in `pyproject.toml`. laygo2 imports matplotlib when it loads, so matplotlib is pinned as well.
