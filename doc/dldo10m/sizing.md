# Sizing

`kealdosizer size` turns the specification, the device tables, the CT comparator's measured table and the loop model into the sizes of the block. It writes `build/NAME/sizes.json`, from which `make` builds the netlists and layouts, the prediction sheet `build/NAME/prediction.csv`, which the agreement rows of the later benches read, and a page of its sizes, rows and prediction sheet, `build/NAME/sizing_results.md`. A specification that the model cannot meet is refused, unless each unmet row is named on the command line.

```
kealdosizer size dldo10m --accept-unmet opposite_margin recovery event_count leakage_onto_g
```

`make` sizes dldo10m in the same way, with the rows that the Makefile names in `ACCEPT_UNMET`, and `make ACCEPT_UNMET="ROW ..."` names others. `make JOBS=N` sets the count of model runs at once, which changes the time and not the figures.

## What it sizes

The coarse law is law (g) with the parameters that the coarse-law study chose (Feasibility of dldo10m, section "Chosen law"). The solver sizes the rest.

| Size | How it is chosen |
|---|---|
| M1 fingers | 10 um fingers at the specification's least length. The fewest fingers that hold G at least 0.3 V above VSS at the full load at ss and the lowest VIN (design review N3) set the least width. If the droop row, with a 10% margin, is not met there, `scipy.optimize.minimize_scalar` (bounded, at most 12 steps) searches up to three times that width for the least worst droop, and `scipy.optimize.brentq` then finds the fewest fingers that meet the row with its margin, or without it, where the least droop allows. The search judges the droop with the VrefL delays at 1.25 times the measured ones, the slowest of the delay sweep. |
| C_C units | the fewest 25 um MIM units that fill a whole array and hold the coupling row at every point and at the step's low load and the full load, with the MIM at its corner and 0.002 above the limit |
| large branch | the full load current |
| small branches, detector, clamp | as the study chose |
| fine packet | the largest that keeps the ripple row with 10% margin at the ripple loads and the least load, at most the 0.1 pC with which the coarse-law study ran the loop |
| bleeder | the fewest 0.5 um (L 0.5 um) that sink 1.1 times M1's leakage beyond the least load with B at 1.2 V, at every point |
| comparator biases | from the measured tables of delay and current against bias. The VrefH pair takes its least bias that decides both edges at every point, since only recovery and the opposite-bound margin see its delay. The VrefL pair takes the bias of its fastest falling decision at 20 mV/ns over the points whose current fits the quiescent row with the VrefH pair. Where no bias fits, both take their least and the row is left unmet. |

The objective is the area of M1 and C_C, both of which grow with the width, plus the quiescent current. The biases are chosen first, from the measured tables alone, and the widths then follow with the delays of those biases, so the weight on the quiescent current does not enter the search over widths. The search has fixed bounds and step counts and draws nothing at random, and two runs give the same sizes.

The wiring allowance comes from the first-cut power stage's extraction. G to other nets, which lowers the coupling, is scaled per finger. G to VOUT, which raises it, is held at the first cut's 971 fF, because it grows more slowly than the finger count (1,224 fF at 118 fingers).

## Rows

Each row is judged at all 12 corner and VIN points of the specification. Droop, the opposite-bound margin, recovery and the event count come from the loop model on the full load step and on partial steps of a tenth to a fifth, half to all, and the step's low load to a tenth of the full load, each up and back with 1 us windows, over the delay sweep below. The edges are run and judged by the same function as in the coarse-law study, with one window, and `tests/test_solver.py` checks that both give the same figures for the same sizes at one point.

| Row | Limit | Figure |
|---|---|---|
| `droop` | the specification's droop | worst droop of the full step over the sweep |
| `opposite_margin` | above 0 | least distance to the far bound on every edge over the sweep |
| `recovery` | the specification's recovery | longest recovery on every edge over the sweep |
| `event_count` | none | edges whose count of coarse events changes within the sweep |
| `coupling` | the specification's coupling efficiency | least C_C/(C_C + C_G) from the tables and the wiring allowance |
| `ripple` | the specification's ripple | twice the VOUT step of one fine packet, at the ripple loads and the least load |
| `gate_voltage` | 0.3 V | G at the full load at ss and the lowest VIN |
| `quiescent` | the specification's quiescent current | both comparator pairs at the worst of the specification's points, plus 18 uA, the budget of the parts not drawn yet (Architecture of dldo10m, section "Budgets"). A pair's current at a point is its resting current there plus what an interleave period adds at ff_hot, VIN 1.8 V, where the hand-overs and auto-zero are measured. |
| `leakage_onto_g` | 30% of the packet charge times f_CLK | not evaluated, since the coarse pump's off devices are not drawn yet |

## Delay sweep

The comparator delays of the tables are those of the cell benches, and the extracted block's will differ. A model figure near a bound can jump when a small change of delay adds or removes a coarse event, so the solver runs every edge with each bound's delays, both for VOUT leaving the deadzone and for VOUT coming back, scaled by 0.8, 0.9, 1.1 and 1.25, one bound at a time with the other at its measured delays, beside the measured delays themselves. That is nine runs of each step at each point. The droop, opposite-bound margin and recovery rows take the worst figure of the sweep, and the row's point names the scale that gave it. The sizes are accepted only where every edge keeps one count of coarse events over the sweep, and `event_count` counts the edges where it changes, naming the first with its least and greatest count. The sweep samples the range at five scales, so a change of count between two of them is not seen.

## Refusals

A row that is not met and not named with `--accept-unmet` makes the command exit with status 1, print each row with its best figure and its point, print the best sizes found, and write no files. The refusal names `--accept-unmet` with the rows that it would take. Named rows are written into `sizes.json` as unmet. A row that cannot be evaluated counts as unmet. `leakage_onto_g` can never be evaluated until the coarse pump is drawn, so a command that does not name it is refused at once, before the loop-model runs.

## Specifications of other ranges

The solver sizes from the specification's own corner points, each process corner and temperature at `supply.vin_min_v` and `supply.vin_max_v`. Before it runs the loop model it checks that the device tables hold every process corner and temperature and reach the highest VIN (1.8 V), and that the CT comparator table holds a measured delay at every corner point. A point that is missing is refused with the key of the specification that asks for it. Comparator points at a new VIN or temperature are measured on request by

```
kealdosizer characterise --spec tests/cases/dldo10m_vin_1v4.yaml
```

which runs the delay bench at each missing point at every bias of both bounds and writes `build/NAME/ct_comparator.yaml` for the specification's block NAME, the committed table with the new points added. `kealdosizer size NAME` then reads that table while the committed one is unchanged, and the specification sizes. The committed `tables/ct_comparator.yaml` changes only through `make characterise`. `tests/cases/dldo10m_vin_1v4.yaml` is the locked specification with VIN from 1.4 V to 1.8 V.

The quiescent row is judged at the specification's own worst point, so a specification without ff_hot at VIN 1.8 V is not judged there. A point at a temperature other than -40 C or 125 C is named by its temperature, as in `tt_27C VIN 1.8 V`.

## Files

`sizes.json` holds the power stage as the layout reads it (`m1_length_um`, `m1_width_um`, `cc_farad` at the nominal corner), the finger and unit counts, the control of the chosen law with the sized packet and bleeder, and every row with its value, limit, point, margin and whether it is met.

| Column of `prediction.csv` | Meaning |
|---|---|
| `point` | corner and VIN |
| `droop_mv` | droop of the full step at the measured delays |
| `recovery_ns` | the longer recovery of the full step's two edges at the measured delays |
| `rise_after_fall_mv` | rise of VOUT after the full load falls, at the measured delays |
| `least_opposite_margin_mv` | least opposite-bound margin over every step and edge at the measured delays |
| `longest_recovery_ns` | longest recovery over every step and edge at the measured delays |
| `sweep_droop_mv`, `sweep_least_opposite_margin_mv`, `sweep_longest_recovery_ns` | the same three figures, worst over the delay sweep |
| `edges_changing_event_count` | edges at this point whose count of coarse events changes within the sweep |
| `low_delay_ns`, `high_delay_ns` | each bound's measured delay at 20 mV/ns at its chosen bias, the worse of the two edges |
| `low_current_ua`, `high_current_ua` | each pair's resting current at the point plus what an interleave period adds at ff_hot, VIN 1.8 V |
| `quiescent_ua` | both pairs plus 18 uA, the quiescent budget of the parts not drawn yet |
| `unmet_rows` | the rows of the loop model (`droop`, `opposite_margin`, `recovery`, `event_count`) that miss at this point; the verdict over every point and every row is in `sizes.json` |

`sizing_results.md` gives the sizes, the rows and the prediction sheet as tables. It holds nothing that depends on the machine or the count of jobs, and `make results` copies that of dldo10m to Sizing results of dldo10m (`doc/dldo10m/sizing_results.md`), which a test holds equal to what `make` writes.

## dldo10m

The sizes, rows and prediction sheet of `make` are in Sizing results of dldo10m (`doc/dldo10m/sizing_results.md`). The droop row is met with its margin at the fewest fingers for the gate voltage, so M1 stays at the N3 width, and C_C is the fewest units that hold the coupling row. The opposite-bound margin, recovery and the event count are missed, since law (g), which the solver still applies, crosses the far bound and adds coarse events on falls and partial steps once the delays move within the sweep. These rows and `leakage_onto_g` are named in the Makefile's `ACCEPT_UNMET`, and each is a row of `signoff/pending` with its figure. After extraction signoff's coupling bench read 0.9032 at ff_cold, VIN 1.2 V, 10 mA on this power stage, and the coupling assertion on the same extraction 0.9035 (`make coupling`).

## A 2 mA variant

`tests/cases/dldo2m.yaml` is the specification with a 2 mA full load, step and ripple load. `kealdosizer size dldo2m --spec tests/cases/dldo2m.yaml` with every row accepted sizes it with M1 of 24 fingers and C_C of 4 units and writes its figures to `build/dldo2m/sizing_results.md`. Its droop row is met, and its opposite-bound margin, recovery and event count are not. `tests/test_solver.py` checks that its M1 and C_C come out smaller than those of dldo10m.

## Run time

`kealdosizer size dldo10m` with the Makefile's `ACCEPT_UNMET` and `--jobs 1` took a median of 46.3 s of CPU as a whole process on one processor of the 8-core development machine (45.7 s to 47.0 s over five runs), against the 60 s goal, and one ngspice start with the combined models and one operating point (`studies/loop_model/start_tt.sp`) took 4.15 s, a ratio of 11.31 (10.62 to 11.72, the runs paired in turn). `make` runs it with `--jobs 8` in about 15 s of wall time. The solve makes 15 loop-model evaluations, and the last of them, the 432 model runs of the delay sweep at the chosen sizes, takes about 43 s of the 46 s.

Four changes keep it there without changing what it computes. The width search runs at the point where the least width droops most, ss_hot at VIN 1.2 V for dldo10m, and then judges the fingers it chose, and one fewer, at every point; where that point does not bind there, or the choice does not hold, the search runs again at every point (`tests/test_solver.py`). The device tables keep each operating point that they interpolate, since the C_C search asks for the same ones at every count of units, The loop model keeps each device model it builds, which every run at a point shares, and its compiled kernel fills in a trace's M1 current and load. Before the compiled kernel of the loop model (Loop model, section "Integration") and the delay sweep, the same solve took a median of 518.6 s on one core, and with the kernel but before these changes 92 s.
