# Sizing

`kealdosizer size` turns the specification, the device tables, the CT comparator's measured table and the loop model into the sizes of the block. It writes `build/NAME/sizes.json`, from which `make` builds the netlists and layouts, and the prediction sheet `build/NAME/prediction.csv`, which the agreement rows of the later benches read. A specification that the model cannot meet is refused, unless each unmet row is named on the command line.

```
.venv/bin/python -m kealdosizer size dldo10m --accept-unmet droop opposite_margin leakage_onto_g
```

## What it sizes

The coarse law is law (g) with the parameters that the coarse-law study chose (Feasibility of dldo10m, section "Chosen law"). The solver sizes the rest.

| Size | How it is chosen |
|---|---|
| M1 fingers | 10 um fingers at the specification's least length. The fewest fingers that hold G at least 0.3 V above VSS at the full load at ss and the lowest VIN (design review N3) set the least width. If the droop row, with a 10% margin, is not met there, `scipy.optimize.minimize_scalar` (bounded, at most 12 steps) searches up to three times that width for the least worst droop, and `scipy.optimize.brentq` then finds the fewest fingers that meet the row with its margin, or without it, where the least droop allows. |
| C_C units | the fewest 25 um MIM units that fill a whole array and hold the coupling row at every point and at the step's low load and the full load, with the MIM at its corner and 0.002 above the limit |
| large branch | the full load current |
| small branches, detector, clamp | as the study chose |
| fine packet | the largest that keeps the ripple row with 10% margin at the ripple loads and the least load, at most the 0.1 pC with which the coarse-law study ran the loop |
| bleeder | the fewest 0.5 um (L 0.5 um) that sink 1.1 times M1's leakage beyond the least load with B at 1.2 V, at every point |
| comparator biases | from the measured tables of delay and current against bias. The VrefH pair takes its least bias that decides both edges at every point, since only recovery and the opposite-bound margin see its delay. The VrefL pair takes the bias of its fastest falling decision at 20 mV/ns over the points whose current fits the quiescent row with the VrefH pair. Where no bias fits, both take their least and the row is left unmet. |

The objective is the area of M1 and C_C, both of which grow with the width, plus the quiescent current. The biases are chosen first, from the measured tables alone, and the widths then follow with the delays of those biases, so the weight on the quiescent current does not enter the search over widths. The search has fixed bounds and step counts and draws nothing at random, and two runs give the same sizes.

The wiring allowance comes from the first-cut power stage's extraction. G to other nets, which lowers the coupling, is scaled per finger. G to VOUT, which raises it, is held at the first cut's 971 fF, because it grows more slowly than the finger count (1,224 fF at 118 fingers).

## Rows

Each row is judged at all 12 corner and VIN points of the specification. Droop, the opposite-bound margin and recovery come from the loop model on the full load step and on partial steps of a tenth to a fifth, half to all, and the step's low load to a tenth of the full load, each up and back with 1 us windows. The edges are run and judged by the same function as in the coarse-law study, with one window, and `tests/test_solver.py` checks that both give the same figures for the same sizes at one point.

| Row | Limit | Figure |
|---|---|---|
| `droop` | the specification's droop | worst droop of the full step |
| `opposite_margin` | above 0 | least distance to the far bound on every edge |
| `recovery` | the specification's recovery | longest recovery on every edge |
| `coupling` | the specification's coupling efficiency | least C_C/(C_C + C_G) from the tables and the wiring allowance |
| `ripple` | the specification's ripple | twice the VOUT step of one fine packet, at the ripple loads and the least load |
| `gate_voltage` | 0.3 V | G at the full load at ss and the lowest VIN |
| `quiescent` | the specification's quiescent current | both comparator pairs averaged over an interleave period at ff_hot, VIN 1.8 V, plus 18 uA, the budget of the parts not drawn yet (Architecture of dldo10m, section "Budgets") |
| `leakage_onto_g` | 30% of the packet charge times f_CLK | not evaluated, since the coarse pump's off devices are not drawn yet |

A row that is not met and not named with `--accept-unmet` makes the command exit with status 1, print each row with its best figure and its point, and write no files. The refusal names `--accept-unmet` with the rows that it would take. Named rows are written into `sizes.json` as unmet. A row that cannot be evaluated counts as unmet. `leakage_onto_g` can never be evaluated until the coarse pump is drawn, so a command that does not name it is refused at once, before the loop-model runs.

## Specifications of other ranges

The solver sizes from the specification's own corner points, each process corner and temperature at `supply.vin_min_v` and `supply.vin_max_v`. Before it runs the loop model it checks that the device tables hold every process corner and temperature and reach the highest VIN (1.8 V), and that `tables/ct_comparator.yaml` holds a measured delay at every corner point. A point that is missing is refused with the key of the specification that asks for it. Comparator points at a new VIN or temperature are measured on request by

```
.venv/bin/python -m kealdosizer characterise --spec tests/cases/dldo10m_vin_1v4.yaml
```

which runs the delay bench at each missing point at every bias of both bounds and adds the points to the table, after which the same specification sizes. `tests/cases/dldo10m_vin_1v4.yaml` is the locked specification with VIN from 1.4 V to 1.8 V.

## Files

`sizes.json` holds the power stage as the layout reads it (`m1_length_um`, `m1_width_um`, `cc_farad` at the nominal corner), the finger and unit counts, the control of the chosen law with the sized packet and bleeder, and every row with its value, limit, point, margin and whether it is met.

| Column of `prediction.csv` | Meaning |
|---|---|
| `point` | corner and VIN |
| `droop_mv` | droop of the full step |
| `recovery_ns` | the longer recovery of the full step's two edges |
| `rise_after_fall_mv` | rise of VOUT after the full load falls |
| `least_opposite_margin_mv` | least opposite-bound margin over every step and edge |
| `longest_recovery_ns` | longest recovery over every step and edge |
| `low_delay_ns`, `high_delay_ns` | each bound's measured delay at 20 mV/ns at its chosen bias, the worse of the two edges |
| `low_current_ua`, `high_current_ua` | each pair's resting current at the point plus what an interleave period adds at ff_hot, VIN 1.8 V |
| `quiescent_ua` | both pairs plus 18 uA, the quiescent budget of the parts not drawn yet |
| `unmet_rows` | the rows of the loop model (`droop`, `opposite_margin`, `recovery`) that miss at this point; the verdict over every point and every row is in `sizes.json` |

## dldo10m

The figures below come from one run of `kealdosizer size dldo10m --accept-unmet droop opposite_margin recovery quiescent leakage_onto_g --jobs 5` with the tables of the second CT comparator (80 s, two loop-model evaluations).

| Size | Value |
|---|---|
| M1 | 118 fingers of 10 um, 1,180 um at L 0.35 um |
| C_C | 20 units, 25.30 pF nominal, a 4 by 5 array |
| large branch | 10 mA |
| fine packet | 0.1 pC |
| bleeder | 6 um at L 0.5 um |
| VrefL bias | 250 nA, worst falling decision 1.496 ns at ss_cold, VIN 1.2 V, 8.79 uA over a period |
| VrefH bias | 56.25 nA, 2.20 uA over a period |

| Row | Value | Point | Met |
|---|---|---|---|
| droop | 154.7 mV | ss_hot, VIN 1.2 V | yes |
| opposite_margin | -34.67 mV | ff_hot, VIN 1.8 V, rise from half to all of the load | no |
| recovery | 410.2 ns | ss_hot, VIN 1.2 V, fall of the full step | yes |
| coupling | 0.9025 | ff_cold, VIN 1.2 V, 10 mA | yes |
| ripple | 1.92 mV | ss_cold, VIN 1.2 V, 10 uA | yes |
| gate_voltage | 0.3008 V | ss_cold, VIN 1.2 V, 10 mA | yes |
| quiescent | 29.0 uA | ff_hot, VIN 1.8 V, over an interleave period | yes |
| leakage_onto_g | not evaluated | | no |

The droop row is met with its 10% margin at the fewest fingers for the gate voltage, so M1 stays at the N3 width. The opposite-bound margin is missed at six of the 12 points, and the rise after the full load falls reaches 191 mV to 350 mV above the level before it, since the VrefH pair at its least bias decides a rising VOUT in 7.5 ns to 14.8 ns (`build/dldo10m/prediction.csv`). After extraction signoff's coupling bench read 0.9032 at ff_cold, VIN 1.2 V, 10 mA on this power stage, and the coupling assertion on the same extraction 0.9035 (`make coupling`).

The two unmet rows are named in the Makefile (`ACCEPT_UNMET`) and are rows of `signoff/pending` with these figures.

## A 2 mA variant

`tests/cases/dldo2m.yaml` is the specification with a 2 mA full load, step and ripple load. The same code sizes it with M1 of 24 fingers and C_C of 4 units, with a droop of 124.0 mV at ss_hot, VIN 1.2 V, which meets the row. Its recovery (939 ns at ss_hot, VIN 1.8 V, on the fall of the full step) and opposite-bound margin (-12.68 mV) do not. The figures come from one run of `kealdosizer size dldo2m` on that file with every row accepted. `tests/test_solver.py` checks that its M1 and C_C come out smaller than those of dldo10m.

## Run time

The solver for dldo10m took a median of 518.6 s of wall time on one core (496 s and 541 s in two runs of `kealdosizer size dldo10m --accept-unmet droop opposite_margin leakage_onto_g --jobs 1` pinned to one processor), against the goal of 60 s. One ngspice start that loads the combined models and quits, timed in turn with it on the same processor, took a median of 12.7 s, so the solver took 41.1 such starts (38.5 to 43.7 pair by pair). Both are whole-process times. Most of the time goes into the loop-model runs, 12 points for each width that the search tries and four steps up and back at each point for the final rows. With 7 workers the same solve took 142 s in the run above. The missed goal is a row of `signoff/pending`.
