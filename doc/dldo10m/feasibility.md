# Feasibility of dldo10m

This page records the coarse-law study of `dldo10m` on the loop model and what it says about the binding rows of the specification. The study compares the coarse laws on full and partial load steps at every corner and VIN. This page gives the levers of the droop row and the parameters of the law that the study chose, law (g). The fourth design review withdrew law (g) (design review F2), and a new study chooses the law again (pending row `plan:case:coarse_law_choice`). Until it does, the solver and this study still apply law (g) with the parameters of section "Chosen law".

`make study` runs `kealdosizer study dldo10m --jobs N`. It writes the tables to the coarse-law study's results page, `studies/coarse_law/results.md`, and the figures of every case, point, step and edge, with the disturbed starts, to `build/dldo10m/coarse_law_study.json`. The figures on this page come from the run of `kealdosizer study dldo10m --jobs 6` that the results page records, 2,040 model runs. Counts of edges that the results page does not show are counted from that run's `coarse_law_study.json`. Figures of the solver come from Sizing results of dldo10m, which `make` writes.

## Summary

| Question | Answer |
|---|---|
| Coarse law | law (g), a fixed large branch of 10 mA in each direction, switched off while the load-compensated VOUT slope says that M1 carries the load and on again while it does not. Chosen by the study and withdrawn by design review F2. |
| Droop, 0.1 to 10 mA | met in the model with the second CT comparator, on the first-cut power stage (results page, section "Cases") and on the solver's stage over its delay sweep (Sizing results of dldo10m, section "Rows") |
| Comparator delay that the droop row needs | about 1.8 ns at every point for 180 mV on the first-cut stage, and about 1.2 ns for the solver's 10% margin |
| Opposite-bound margin | missed. Law (g) on the first-cut stage crosses the far bound on 9 of the 96 edges, and the solver's stage misses the row at 9 of the 12 points over the delay sweep (Sizing results of dldo10m, section "Points"). |
| Recovery | missed. On the first-cut stage 1 of the 96 edges recovers later than 500 ns. |
| Limit cycle at 10 uA | no deadzone exit at any of the 12 points after a disturbed start |

## Method

The study runs the loop model, which Loop model describes, at the 12 corner and VIN points of the specification, tt, ss and ff at -40 C and 125 C, each at VIN 1.2 V and 1.8 V. At each point every case runs four load steps, each up at 20 ns and back 1 us later with 10 ns edges. They are 0.1 to 10 mA, the droop row's step, and the partial steps 1 to 2, 5 to 10 and 0.1 to 1 mA of design review S1. Each edge is judged over the 1 us that follows it, by the same function that the solver uses.

| Figure | Meaning |
|---|---|
| droop | largest fall of VOUT below its level at the start of a rising load edge, or largest rise after a falling one |
| opposite-bound margin | distance from the far bound to the highest VOUT after the valley (or the lowest after the peak), negative where VOUT crosses it |
| recovery | time from the start of the edge until VOUT stays inside the deadzone, never where it ends the window outside |
| reversals | changes of direction of VOUT of more than 2 mV in the window |
| failing edge | an edge that crosses the far bound or recovers later than 500 ns |

The CT comparator delays are those that `make characterise` measured on the second form of the comparator, at the biases that the solver chooses from the same table, 250 nA for VrefL and 56.25 nA for VrefH (CT comparator, section "Results"). Each bound has its own delays, one for VOUT leaving the deadzone through it and one for VOUT coming back, and the model takes each at the VOUT slope of the crossing, between the delays at 5, 20 and 50 mV/ns. Cases named with a delay use that one fixed delay at both bounds and do not depend on the comparator's table.

Every case shares a fine loop of 0.1 pC packets at 10 MHz, small branches of 50 uA (5 uA while `subvt` is latched), a bleeder of 4 um by 0.5 um on a 2 pF hold capacitor with a 20 uA clamp, and the `rail` flag set with G within 30 mV of VIN or with the M1 replica below 10 uA. The power stage is the first cut, M1 of 640 um at L 0.35 um in 10 um fingers and C_C of 16 MIM units of 25 um, with the MIM at its high corner at ss and its low corner at ff. Sizing these parts is the solver's work, and the study holds them fixed except in the lever cases.

The model leaves out comparator offset and noise, switch charge injection, mismatch, start-up and the interleave hand-over (Loop model, section "What the model leaves out"). Its agreement with ngspice is shown for laws (b) and (d) only.

## Laws compared

Each law ran at the measured comparator delays. The results page gives each case's worst droop, least opposite-bound margin and longest recovery (section "Cases") and its droop at every point (section "Droop at every point"). The table counts the failing edges of each case out of 96. Runs that chatter past the model's limit of 5,000 integration pieces are stopped, and their edges are not counted.

| Case | Law and setting | Failing edges |
|---|---|---|
| a_3m | (a), 3 mA until re-entry | 80 of the 82 judged, 7 runs stopped |
| a_10m | (a), 10 mA | 18 of the 20 judged, 38 runs stopped |
| b_3m | (b), 3 mA stopped at the valley | 45 |
| b_10m | (b), 10 mA | 70 |
| c_3m | (c), 3 mA slope-compensated stop | 66 |
| c_10m | (c), 10 mA | 53 of the 90 judged, 3 runs stopped |
| d_0.1 | (d), 0.1 of M1's current until re-entry | 90 |
| d_0.3 | (d), 0.3 | 92 |
| e_60p_30n | (e), slope branches of K 60 pF from a 30 nA idle | 20 |
| e_60p_1u | (e), K 60 pF from a 1 uA idle | 36 |
| f_0.3 | (f), 0.3 of M1's current stopped at the valley | 20 |
| f_1 | (f), 1 | 59 |
| g_3m | (g), 3 mA | 8 |
| g_10m | (g), 10 mA, chosen | 12 |

Laws (a), (c) and (d) fail most edges, as the reviews found. Law (b) gives the least droop of the laws that the architecture listed before the study (Architecture of dldo10m, section "Coarse law"), but it crosses the far bound on many edges, among them the rise from 0.1 to 1 mA at 11 of the 12 points with a 3 mA branch (case S1). Law (e) from a realistic idle is slow to start (design review N1), and at a 1 uA idle its mirrors would draw about 100 uA, more than three times the whole quiescent budget. The replica laws trade droop against overshoot through alpha and reach neither.

The study added laws (f) and (g). Law (g) follows from fact 3 of Architecture of dldo10m, section "Coarse law". The overshoot after a stop comes from the branch current that M1 still carries above the load when the branch stops, so law (g) stops the branch when M1 carries the load, not at the valley, and starts it again while the load edge is still rising. Of the laws compared, law (g) with a 10 mA branch gives the least worst droop, and law (g) at 3 mA and 10 mA fails the fewest edges.

## Levers

### Comparator delay

The delay cases `b_3m_delay_*` and `g_10m_delay_*` of the results page run laws (b) and (g) with one fixed delay from 0.5 ns to 3 ns, and their worst droop is at ss_hot, VIN 1.2 V in every case. Interpolated between these cases, law (g) meets 180 mV up to about 1.8 ns, and 162 mV, the limit less the solver's 10% margin, up to about 1.2 ns. Law (b) at 3 mA needs about 0.75 ns. The second form's VrefL pair decides a falling VOUT at 20 mV/ns in 0.90 ns to 1.37 ns over the 12 points at 250 nA with OUT unloaded (CT comparator, section "Results"), and law (g) with the measured delays droops 164.7 mV at worst, at ss_hot, VIN 1.2 V.

### C_C

The coupling row needs at least 11 MIM units at 10 mA and VIN 1.8 V with the MIM at its corner (results page, section "Coupling and gate voltage"). These are the model's figures from the tables and the first cut's extracted wiring, without the solver's wiring allowance. The case `g_10m_cc_least` runs law (g) with 11 units and `g_10m_cc_24p` with 19. With 11 units the worst droop falls from 164.7 mV to 131.0 mV, and the case fails 10 edges against 9 with 16. A smaller C_C lowers the tax that moving G takes from VOUT (fact 2 of Architecture of dldo10m, section "Coarse law") and is the strongest lever after the comparator delay.

### M1 width and the gate voltage at 10 mA

The results page gives G at 10 mA with VOUT at 1.0 V at ss and VIN 1.2 V for M1 of 640 um, 800 um and 1,000 um (section "Coupling and gate voltage"). Design review N3 asks for at least about 0.3 V there, which 1,000 um gives at 125 C but not at -40 C. The solver's M1 of 1,180 um gives it at both (Sizing results of dldo10m, section "Rows"). A wider M1 also shortens the gate travel and lowers the droop. With M1 at 1,000 um (`g_10m_m1_1000`) the worst droop is 140.7 mV, 8 edges fail against 9, and none recovers later than 500 ns. The coupling row then needs 16 units, so the two levers pull against each other.

### Detector lag, band and up current

Each start of a law (g) branch moves at least its current times the detector lag onto G, 1 pC at 10 mA and 0.1 ns. With a lag of 0.25 ns the 10 mA case fails 39 edges and with 0.5 ns 53, against 9 at 0.1 ns, most of them on the steps from 1 to 2 mA and from 0.1 to 1 mA. A 2 mV/ns band fails 8 edges against 9 at 0.5 mV/ns, but 6 edges recover later than 500 ns and 1 never, against 1 at 0.5 mV/ns. A 1 mA up branch fails 8 edges with the same worst droop. The 3 mA branch fails 6 edges, all falls from 1 to 0.1 mA, but droops 204.3 mV.

## Chosen law

| Parameter | Value |
|---|---|
| law | (g), slope-regulated fixed branch |
| large branch, down and up | 10 mA |
| band of the slope detector | 0.5 mV/ns on each side of the branch's share |
| slope-detector lag | 0.1 ns, at most about 1 pC per start at 10 mA |
| small branches | 50 uA, 5 uA while `subvt` is latched, aiming at a return to Vref with a 100 ns time constant |
| `subvt` | set below 30 uA and cleared above 50 uA of load current, latched at the start of each event |
| `rail` | G within 30 mV of VIN, or the M1 replica below 10 uA |
| clamp | 20 uA into the 2 pF hold capacitor, steering VOUT back to Vref with a 100 ns time constant |

Design review F2 withdrew this law, since a slope detector with a lag near 0.1 ns and a band of 0.5 mV/ns was not reached. The solver and the study apply it until the study of `plan:case:coarse_law_choice` chooses another.

With the measured comparator delays, law (g) on the first-cut stage droops 164.7 mV at worst, at ss_hot, VIN 1.2 V. At each corner and VIN the droop is larger at 125 C than at -40 C (results page, section "Droop at every point"), as Architecture of dldo10m expects (section "Known risks") and as design review R2 found. Law (g) crosses the far bound on 9 of the 96 edges. Seven of them are falls from 1 to 0.1 mA, and they cross VrefL. The rises from 5 to 10 mA at ff_cold cross VrefH, by -81.3 mV at VIN 1.8 V, the least margin of the case, and by -25.1 mV at VIN 1.2 V. One fall from 1 to 0.1 mA, at tt_cold, VIN 1.8 V, recovers later than 500 ns, in 595 ns. The pending row `plan:case:coarse_law_falls` lists the edges.

## Planted faults

| Fault | Row | Cases of the results page | Caught in the model |
|---|---|---|---|
| M1 at half width | droop | `g_10m_fault_m1_half_width` and `g_10m_delay_1n_fault_m1_half_width` against their clean cases | yes. The clean design meets 180 mV with the measured delays and with 1 ns, and the fault exceeds it with both. |
| C_C at a quarter | droop | `g_10m_fault_cc_quarter` and `g_10m_delay_1n_fault_cc_quarter` | no. The fault lowers the droop, as design review R8 found. |
| `subvt` tied off | no_limit_cycle_min_load | `g_10m_steady_fault_subvt_tied_off` against `g_10m_steady_clean` (section "Disturbed start at 10 uA") | yes. The fault leaves the deadzone at 10 uA at three points, tt_cold, VIN 1.2 V and ss_hot at both VIN, and the clean design at none. |

The quarter C_C also crosses the far bound on 45 edges and is caught by the coupling_efficiency entry that signoff already runs. Its droop entry stays a listed miss (`plan:fault:cc_quarter_droop`), and the design is not weakened to catch it.

## Binding rows

| Row | Reachable with this architecture | Figures |
|---|---|---|
| droop | Yes, in the model at the delays of the second CT comparator with OUT unloaded, where its VrefL pair decides within 1.37 ns at every point. With one standard-cell inverter input on OUT it decides later than 1.5 ns at ss_cold, VIN 1.2 V. | results page, section "Cases", for the first-cut stage. Sizing results of dldo10m, section "Rows", for the solver's stage over the delay sweep. |
| no_deadzone_crossing and the partial-step rows | Not yet. Law (g) keeps the margin on 87 of the 96 edges on the first-cut stage and on 88 with M1 of 1,000 um. | Sizing results of dldo10m, sections "Rows" and "Points", for the solver's stage |
| recovery | Not yet. On the first-cut stage 1 edge recovers later than 500 ns, and with M1 of 1,000 um none. | results page, section "Cases". Sizing results of dldo10m, section "Rows". |
| no_limit_cycle_min_load | Yes, in the model, with the latched `subvt` and a 5 uA small branch at light load. | results page, section "Disturbed start at 10 uA" |
| coupling_efficiency | Yes, from 11 MIM units with M1 at 640 um and from 16 with M1 at 1,000 um. | results page, section "Coupling and gate voltage". Sizing results of dldo10m, section "Rows". |
| gate voltage at 10 mA (N3) | Yes, with the solver's M1 of 1,180 um, which it weighs against C_G and the coupling row. | Sizing results of dldo10m, section "Rows" |

The study runs every edge at the measured delays only. The solver also runs each edge over a sweep of the comparator delays and counts the edges whose number of coarse events changes within it (Sizing, section "Delay sweep"). Its `event_count` row is missed, so some of the model's figures near a bound jump with a change of delay that extraction will bring (design review U5).

The study changed facts of the architecture. Before it, the architecture left the coarse law open between laws (a) to (e), and the study chose law (g), which was not among them. Law (g) needs a slope detector with a lag near 0.1 ns and a threshold that takes out the branch's own share of the slope, and the `rail` flag takes the M1 replica as well as G. The fourth design review withdrew law (g) for want of such a detector. Architecture of dldo10m (section "Coarse law") and the pending rows record the present state.

## Run time

The run that the results page records took 294 s of CPU for its 2,040 model runs and 51 s of wall time on 6 workers. Each model run uses one process and one thread, and the loop model integrates in a compiled kernel (Loop model, section "Integration").
