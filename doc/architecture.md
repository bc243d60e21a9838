# Architecture of dldo10m

`dldo10m` is an event-driven charge-pump digital LDO with an AC-coupled high-Z (ACHZ) loop, built on SKY130 after sections II and III of the charge-pump DLDO paper. It holds VOUT at 1.0 V from an input of 1.2 V to 1.8 V while the load draws 10 uA to 10 mA, and it needs no output capacitor other than the 100 pF that the load itself brings. kealdosizer sizes it from the specification in `specs/dldo10m.yaml`, and signoff judges it against the verification table in `signoff/dldo10m.limits.toml`. Both files are locked copies and are never edited in the project.

## The block

One power PMOS, M1 (`sky130_fd_pr__pfet_01v8_lvt` at L 0.35 um or longer), connects VIN to VOUT. Its gate G has no static driver. The coupling capacitor C_C, an array of `sky130_fd_pr__cap_mim_m3_1` units, ties G to VOUT, so a fast fall of VOUT pulls G down with it and M1 delivers more current while the load edge is still rising. Two charge pumps then move G. The coarse pump works on events, which the continuous-time (CT) comparators at the two deadzone bounds, VrefL and VrefH, start, and it pulls G up or down through a large and a small branch. The fine pump moves one small packet of charge per clock cycle, in the direction that a clocked comparator against Vref decides. Between events nothing but C_C, the rest of the gate capacitance C_G and the fine pump holds G.

As G floats, whatever charge an event leaves on it fixes the level at which VOUT comes to rest. A charge error Q shifts VOUT by Q/C_C, about 50 mV per picocoulomb at 20 pF, and the coarse law is designed around this (section "Coarse law").

In the coupling assertion and in the loop model, C_C is all capacitance from G to VOUT, that is the MIM array, M1's gate-drain capacitance and the wiring between the two nodes. C_G is the rest of G's capacitance. The coupling efficiency C_C/(C_C + C_G) is then the same ratio that signoff's coupling bench reads as gate swing over VOUT swing, and the MIM-only ratio is reported beside it. The coupling bench holds any active path onto G off through a labelled enable and counts its devices in C_G.

### Ports

| Port | Direction | Function |
|---|---|---|
| VIN | supply | input, 1.2 V to 1.8 V |
| VSS | ground | substrate and return |
| VOUT | output | regulated 1.0 V |
| VREF | input | reference for the ladder, an ideal source in the benches of this release, at most the minimum VIN |
| CLK | input | clock of the fine loop and the interleave sequence, in the VIN domain |
| EN | input | enable in the VIN domain. Low holds G at VIN, parks B and keeps the comparators in reset. |

The top-level layout carries labels on G, B, VrefH, Vref, VrefL and `armed`, and benches probe these nets in the extracted netlist, for example as `v(xdut.g)`. The next release replaces the ideal VREF with a `pnp_05v5` reference.

### Specification

| Figure | Limit |
|---|---|
| input voltage | 1.2 V to 1.8 V |
| output voltage | 1.0 V, deadzone 0.975 V to 1.025 V |
| load current | 10 uA to 10 mA |
| load capacitance | 100 pF |
| droop | at most 180 mV on a 0.1 to 10 mA step with 10 ns edges |
| recovery | at most 500 ns from the start of either edge until VOUT stays inside the deadzone |
| quiescent current | at most 30 uA at 1 mA load |
| ripple | at most 20 mV peak to peak at 50 uA and 10 mA |
| limit cycles | no deadzone crossing after a disturbance, from 10 uA to 10 mA |
| mismatch yield | 38 of 40 samples at ss and VIN 1.2 V meet droop, ripple and a DC error of at most 25 mV, at -40 C and at 125 C |
| coupling efficiency | at least 0.9 after extraction |
| prediction agreement | droop, recovery and quiescent current within 30% of the simulated figures |
| corners | tt, ss and ff at -40 C and 125 C, each at VIN 1.2 V and 1.8 V, 12 points in all |
| area, stretch row | at most 80,000 um2 |
| current efficiency, stretch row | at least 90% from 100 uA |

## Cells

| Cell | Function | Status |
|---|---|---|
| power stage | M1 in 10 um fingers, and C_C as a common MIM array with dummy units inside a VSS tap ring | Drawn at the sizes of `make`, M1 of 118 fingers (1,180 um at L 0.35 um) and C_C of 20 units of 25 um (25.30 pF nominal), as Sizing results of dldo10m (section "Sizes") and Power stage of dldo10m give them. Its layout is generated through laygo2 and passed by signoff's DRC, LVS and coupling bench. |
| CT comparators | one per bound, `ct_comparator_low` and `ct_comparator_high`, each a pair of auto-zeroed comparators (A and B) that take turns, with a push-pull first stage on two sampling capacitors, stacked reset switches of plain devices, a power gate and a bias reference matched to the stage. The VrefL pair is sized for delay and the VrefH pair for current. | Netlists, sizing and cell benches built for both bounds, no layout. The solver chooses each bound's bias from the measured tables (CT comparator, section "Sizing"). |
| coarse pump | large and small branches onto G in both directions, with stacked or long-L off devices and never lvt | Sized for law (g), not drawn. Law (g) is withdrawn, and the branches follow the law that the new coarse-law study chooses (section "Coarse law"). |
| slope detector | judges from the VOUT slope, less the running branch's own share, whether M1 carries the load, and switches the large branch | Not built. It is built only if the law that the new coarse-law study chooses senses the slope. |
| fine pump | up and down packets onto G, and onto the bleeder gate B while `rail` is set | Sized, not drawn. |
| bleeder | NMOS from VOUT to VSS whose gate B sits on a hold capacitor, with a clamp branch for overshoot | Sized, not drawn. |
| clocked comparator | StrongARM latch with a common-centroid NMOS input pair, comparing VOUT with Vref at each clock | Not built. |
| sub-threshold detector | senses the load current as the M1 replica less the bleeder replica, latches `subvt` at the start of each event, and sets `rail` with G near VIN or the M1 replica below 10 uA | Not built. |
| reference ladder | `sky130_fd_pr__res_xhigh_po` ladder from VREF giving VrefH, Vref and VrefL | Not built. |
| bias | V_GS/R or constant-gm current held within about 1.3 to 1 over the corners | Not built. |
| control | `sky130_fd_sc_hd` cells at transistor level, written as a structural netlist, for the interleave phases, event sequencing, fine packets, bleeder steering, enable and start-up | Not built. |
| dldo10m | the top cell, with VIN and VOUT on wide upper metal | Not built. |

The sizes of every sized cell are those of `make`, which runs `kealdosizer size dldo10m --accept-unmet opposite_margin recovery event_count leakage_onto_g`, and Sizing results of dldo10m (section "Sizes") gives them. Every cell that is not built is a row of `signoff/pending`.

## Operation

### Steady state

While VOUT lies between VrefL (0.975 V) and VrefH (1.025 V), neither CT comparator fires and the coarse pump rests. On every CLK edge the clocked comparator decides whether VOUT is above or below Vref (1.0 V), and the fine pump puts one packet of charge q onto G or takes one off. A packet shifts VOUT by roughly q/C_C through the coupling, which makes the ripple roughly 2q/C_C, so the ripple row sets the packet size. The fine loop also has to cancel the leakage of the coarse pump's off devices onto G, and that leakage is kept under 30% of the largest packet charge times f_CLK. The clock of the first cut runs at 10 MHz.

A CT comparator keeps its threshold as charge on its sampling capacitors, which leakage slowly corrupts, so each one is auto-zeroed again at a fixed period. The control splits CLK into phases. In each, one half of a pair watches VOUT while the other half is powered down and then auto-zeroed, and at every hand-over both halves watch for at least one comparator delay. A PMOS reset switch would leak enough at ff_hot to shift the stored threshold within the refresh period, so the reset switches are NMOS or stacked (design review R12).

### Load steps

On a rising load edge VOUT falls, and the coupling drags G down by eta times that fall, so M1 already carries more current before the edge ends. As VOUT passes VrefL, the VrefL comparator fires, `subvt` is latched, and the coarse down pump starts to discharge G under the coarse law. The small branch always runs, and the large one runs only with `subvt` clear. After the large branch has stopped, the small branch completes the event. The charge that it moves during its own turn-off delay must stay under C_C times 10 mV.

A falling load edge is handled the same way by the VrefH comparator and the up pump. Once VOUT has peaked M1 is almost off, and VOUT can only come down as fast as the load drains the 100 pF, about 1 mV/ns at 0.1 mA. The clamp branch of the bleeder therefore pulls current out of VOUT until it re-enters the deadzone. Both up branches are stopped by `rail`, because without that stop the small up branch keeps raising G toward VIN while VOUT is still too high (design review C2). Recovery is timed from the start of either edge to the moment that VOUT stays inside the deadzone.

### Light load and leakage

At light load M1 has little transconductance, and the ACHZ loop cannot take up the excess charge of a large branch. Below I_subvt the sub-threshold detector keeps the large branch off. The detector latches `subvt` when each event begins, since a flag that followed M1 would clear as soon as the small branch raised M1's current (design review R6). It decides from the load current, the M1 replica less the bleeder replica, so that M1's leakage at 125 C is not taken for load (design review N2).

The worst leakage of M1, with G at VIN, is at ff_hot and VIN 1.8 V. For the 10 um fingers at L 0.35 um that M1 is drawn in, the device tables give 296 uA per mm at that point (Device tables, section "Accuracy", from the direct runs of `tests/test_devices.py`). The first-cut M1 of 640 um therefore leaks about 190 uA and the solver's M1 of 1,180 um about 350 uA. The earlier estimate of about 306, 46 and 5.8 uA per mm at L 0.35, 0.5 and 1.0 um is that of 5 um fingers (Device table findings, `off_current_by_width.sp`). This leakage is more than the 10 uA minimum load, and at ff_hot more than the 0.1 mA low level of the load step, and the bleeder sinks it.

When `rail` is set, the fine packets charge B rather than G, and the bleeder serves the fine loop as a second actuator. Nothing couples B to VOUT, so its packet and its hold capacitor C_B are sized on their own, such that q_B g_mB T_CLK/(C_B C_L) stays under about 7 mV at every point where `rail` can be set. A coarse down event does not discharge B to VSS but parks it a little below conduction, at a level taken from a replica, so that the bleeder can resume within a few clocks. A VrefH event with `rail` set raises B through the clamp branch.

### Start-up and enable

With EN low, G sits at VIN, B is parked and the four CT comparators are held in reset. M1's leakage at the hot corners may then lift VOUT toward VIN, so start-up has to work from above as well as from below. Once EN is high, the control runs the small branches and the bleeder from the clocked comparator's decisions, in packets small enough that each moves VOUT by much less than the 50 mV deadzone, well under 1 pC at C_C 20 pF. The clocked comparator alternates between VrefL and VrefH during start-up, and the CT comparators are armed only after VOUT has been seen between the two bounds (design review S2). The control then raises `armed`, and no bench applies a disturbance or a load edge before that.

## Coarse law

Three facts bound every coarse law.

1. G has a long way to go. From the 0.1 mA point to the 10 mA point it travels 0.6 V to 0.8 V at 125 C (design review R2). The longest travel is at ss_hot and VIN 1.2 V, where the first-cut M1 of 640 um is in triode at 10 mA with G near 0.18 V (Feasibility of dldo10m, section "M1 width and the gate voltage at 10 mA"). The coupling moves G by no more than eta times the droop, where eta is the coupling efficiency, and the pump has to cover the remainder while the edge lasts.
2. Moving G costs VOUT. Part of any charge pulled off G comes through C_C from VOUT, and before M1 can respond VOUT drops by about C_C/(C_L + C_C) of the step on G, one sixth with C_C at 20 pF. A branch of current I takes eta I from VOUT for as long as it runs.
3. What the branch moves after M1 has reached the load current comes back as overshoot once the branch stops. By the time VOUT bottoms out, a running branch has pushed M1 to eta I above the load. A 3 mA branch stopped exactly at the valley of a 1 to 2 mA step at tt_hot and VIN 1.8 V therefore still takes VOUT up to 1.090 V (design review S1, from `turn_off_tt_hot.sp` of the Large-branch turn-off study).

The laws are lettered as the loop model names them.

| Law | Large branch |
|---|---|
| (a) | fixed current until VOUT re-enters the deadzone, the law of the charge-pump paper |
| (b) | fixed current stopped at the VOUT turning point by a slope detector |
| (c) | fixed current stopped once the VOUT slope rises above -eta I_L / C_L |
| (d) | alpha times the M1 replica current until re-entry |
| (e) | none, with always-on slope branches, a sense capacitor from VOUT into mirrors of gain N onto G |
| (f) | alpha times the M1 replica current, at most the large current, stopped at the turning point |
| (g) | fixed current, switched off while the VOUT slope less the branch's own share eta I_L / C_L says that M1 carries the load, and on again while it does not |

The architecture first listed laws (a) to (e) and left the choice to a coarse-law study on the loop model. The study ran every law on full and partial steps at all 12 points, added laws (f) and (g), and chose law (g) (Feasibility of dldo10m). Laws (a), (c) and (d) fail on most edges, law (b) crosses the far bound after partial steps (case S1), and law (e) starts too late from a realistic idle current (design review N1). With the second CT comparator at the solver's biases, law (g) with a 10 mA branch gives the least worst droop of the laws on the first-cut power stage, but it crosses the far bound on 12 of its 96 edges (Feasibility of dldo10m, section "Chosen law", and pending row `plan:case:coarse_law_falls`).

The fourth design review withdrew law (g) (design review F2). The law needs a slope detector with a lag of about 0.1 ns and a band of about 0.5 mV/ns, the product of lag and band is bounded by the detector's offset, and a trial sensor reached neither. A new study chooses the coarse law on the loop model with actuators that cells have shown (pending row `plan:case:coarse_law_choice`). Every edge of the new law is held to one excursion budget, in which the re-entry excess, the late charge of a stopped branch, the far comparator's trip error and its drift together stay below the 50 mV to the far bound with margin (design review U3, pending row `plan:size:excursion_budget`). Until the new study chooses, the solver and the coarse-law study still apply law (g) with the parameters below, which are those of Feasibility of dldo10m, section "Chosen law".

| Parameter of law (g) | Value |
|---|---|
| large branch, down and up | 10 mA, the full load current |
| slope-detector band | 0.5 mV/ns on each side of the branch's share |
| slope-detector lag | 0.1 ns |
| small branches | 50 uA, or 5 uA while `subvt` is latched, aiming at a return to Vref with a 100 ns time constant |
| `subvt` | set below 30 uA and cleared above 50 uA of load current, latched at the start of each event |
| `rail` | G within 30 mV of VIN, or the M1 replica below 10 uA |
| clamp | 20 uA into the 2 pF hold capacitor, steering VOUT back to Vref with a 100 ns time constant |

Law (g) asks three things of the cells.

1. The VrefL comparator must be fast, since its delay sets the droop (section "Comparator delay").
2. The slope detector needs a short lag. Whenever the branch starts, the lag times the branch current lands on G, 1 pC for 10 mA and 0.1 ns, and law (g) fails many more edges at a lag of 0.25 ns or 0.5 ns than at 0.1 ns (Feasibility of dldo10m, section "Detector lag, band and up current"). The branch does not start until the detector output is valid, so the detector's power-up time adds to the VrefL decision time.
3. The detector's reference has to track the branch within the band. The branch's share eta I_L / C_L, which the detector takes out of the slope, moves with the branch current, eta and C_L from corner to corner.

Law (g) leaves no active path on G between events, so the coupling bench stays a passive measurement (design review N5).

## Sizing

kealdosizer sizes the block from the specification, the device tables, the CT comparator's measured table and the loop model (Sizing). The solver chooses both comparator biases from the measured tables first, then the M1 fingers, the C_C units, the fine packet and the bleeder, with law (g) at the parameters of section "Coarse law". It judges droop, the opposite-bound margin and recovery on the loop model at all 12 points, on the full load step and on three partial steps, each up and back.

The comparator delays of the extracted block will differ from those of the cell benches, and a model figure near a bound can jump when a small change of delay adds or removes a coarse event (design review U5). The solver therefore runs every edge with each bound's delays at 0.8, 0.9, 1.1 and 1.25 times the measured ones, one bound at a time, beside the measured delays. The droop, opposite-bound margin and recovery rows take the worst figure of that sweep. The `event_count` row counts the edges whose number of coarse events changes within the sweep, and it is met only where no edge changes (Sizing, section "Delay sweep").

The loop model integrates in a kernel compiled by numba, which runs in one thread and calls no BLAS routine. When the integrator stops on one event test, every other test that reaches zero within 1 ps of that instant acts with it, whatever the sign of its residual, so that no figure depends on the sign of a residual (Loop model, section "Integration", and design review F1).

`make` sizes dldo10m with the opposite-bound margin, recovery, the event count and `leakage_onto_g` accepted as unmet, and each of them is a row of `signoff/pending` with its figure. Sizing results of dldo10m gives the sizes, every row with its value, limit, point and verdict, and the prediction sheet (sections "Sizes", "Rows" and "Points").

## Budgets

### Quiescent current

The specification allows 30 uA at 1 mA load, and the budget below splits that figure at the worst corner. Every line is an average over the longest cycle of the block's own sequence rather than a resting current, because a comparator pair draws extra while both halves run at a hand-over and while a half is auto-zeroed.

| Part | Budget |
|---|---|
| two CT comparator pairs with their bias references, over an interleave period with hand-overs and auto-zero | 12 uA, of which up to 9 uA for the VrefL pair and the rest for the VrefH pair |
| clocked comparator at f_CLK | 1 uA |
| control logic at f_CLK and VIN 1.8 V | 6 uA |
| fine pump | 1 uA |
| ladder and bias | 3 uA |
| sub-threshold detector | 2 uA |
| leakage of everything but M1 at ff, 125 C | 3 uA |
| bleeder parked below conduction at ff, 125 C | 1 uA |
| margin | 1 uA |
| total | 30 uA |

The first form of the CT comparator was characterised against a comparator share of 8 uA, at which it rested at 4 uA a cell at ff_hot and VIN 1.8 V. Its delay proved too long, so the share went up to 12 uA and the logic, ladder and detector lines came down to make room. The solver's quiescent row holds both pairs, averaged over an interleave period at ff_hot and VIN 1.8 V, with the 18 uA of the other lines (Sizing, section "Rows"), and the sizes of `make` meet it (Sizing results of dldo10m, section "Rows"). Any sensing that the coarse law adds and the clamp branch may draw current only during events, or they take a line of the table. A longer interleave period cuts the cost of hand-overs, and the clock frequency sets most of the logic line as well as the ripple.

Over the corners from ss_cold to ff_hot the bias current may vary by no more than about 1.3 to 1. Taken as VREF over an xhigh_po resistor it would vary by 2 to 1 (design review R11), and the design would have to give up either the comparator delay at ss_cold or the quiescent row at ff_hot.

### Comparator delay

The droop row depends on the VrefL comparator alone. The VrefH comparator acts on the rise after a falling load edge, and that rise is limited only indirectly, by recovery and the opposite-bound margin. The two bounds are therefore sized separately, VrefL for speed and VrefH for current, and the solver sets each bias from the measured tables of delay against current.

In the coarse-law study law (g) on the first-cut power stage meets 180 mV at every point with one fixed comparator delay up to about 1.8 ns, and 162 mV, the solver's 10% margin, up to about 1.2 ns (Feasibility of dldo10m, section "Comparator delay"). The target for the VrefL comparator is therefore at most about 1.5 ns at 20 mV/ns at every point, with the power-up of any sensing that the coarse law needs counted in it. With OUT unloaded, the second form of the CT comparator decides a falling VOUT at 20 mV/ns within 1.37 ns at every point with its VrefL pair at 250 nA, and each bound trips within 3 mV of its reference, since both stages are auto-zeroed (CT comparator, section "Results"). With the input of one standard-cell inverter on OUT, the ss_cold, VIN 1.2 V point decides later than 1.5 ns. At the unloaded delays the solver's stage meets the droop row over the whole delay sweep (Sizing results of dldo10m, section "Rows"). The VrefH pair at the solver's 56.25 nA decides a rising VOUT in 6.4 ns to 12.7 ns at 20 mV/ns, which erodes the opposite-bound margin (design review F4).

The architecture assumed a 2 ns comparator before the study. The first form of the CT comparator, two class A common-source stages, decided in 3.18 ns to 4.04 ns at 20 mV/ns, and the push-pull first stage of the second form replaced it (CT comparator, section "How the form was found").

### Area

| Part | Area | Source |
|---|---|---|
| power stage, M1 of 1,180 um and C_C of 20 units | 22,496 um2, its bounding box | Power stage of dldo10m, section "Results", `signoff run signoff/dldo10m.toml` |
| comparators, pumps and their sensing, detector, bleeder | 7,000 um2 | estimate |
| ladder, about 1 MOhm of xhigh_po | 3,000 um2 | estimate |
| control rows | 4,000 um2 | estimate |
| routing and power straps | 10,000 um2 | estimate |
| total | about 46,500 um2 | against the 80,000 um2 stretch row |

The drawn power stage replaces the first estimate of 4,000 um2 for M1 of 640 um and 13,000 um2 for 20 pF of C_C. The comparators' line includes the VBP capacitor and the four 200 fF MIM units of each CT comparator (CT comparator, section "Sizing").

## Known risks

| Risk | Response |
|---|---|
| The droop exceeds 180 mV at 125 C at either VIN end. | A VrefL comparator of about 1.5 ns or less at every point, with the power-up of any sensing that the coarse law needs included. The second form of the CT comparator reaches it with OUT unloaded, but not at ss_cold, VIN 1.2 V with one standard-cell inverter input on OUT. With law (g) and the unloaded delays the solver's stage meets the droop row over the delay sweep in the model (Sizing results of dldo10m, section "Rows"). The solver's levers are the least C_C that passes the coupling row and the width of M1. A row that is still unmet after three recorded attempts stays printed with its best figure. |
| The slope detector cannot reach the lag and band that law (g) assumes. | A trial sensor did not reach them, and law (g) is withdrawn (design review F2). The coarse law is chosen again on the loop model with actuators that cells have shown (`plan:case:coarse_law_choice`), and a slope detector is built only if the chosen law senses the slope (`plan:cell:slope_detector`). |
| A fast VrefL comparator does not fit the quiescent budget. | The solver weighs the VrefL bias against the measured currents of the other parts, and the VrefH pair is left slow. |
| The droop corrupts the threshold stored on the sampling capacitors. | With VOUT 0.3 V under the reference for 300 ns at ff_hot, and 25 mV under it for an interleave period, the threshold may shift by 3 mV at most, and no lvt device touches the sampling nodes. The second form stays far within it (CT comparator, section "Threshold hold"), and the loop model carries no shift. |
| A coarse event leaves a charge error on the floating gate. | Law (g), judged on the partial steps of 1 to 2, 5 to 10 and 0.1 to 1 mA and back as well as the full step, a finishing branch limited by C_C times 10 mV, and the opposite-bound margin as a solver row. In the study law (g) on the first-cut stage crosses the far bound on 12 of the 96 edges, ten falls and two rises (`plan:case:coarse_law_falls`), and the solver's stage misses the row over the delay sweep (`plan:size:opposite_margin`). |
| With G at 0.15 V to 0.18 V at ss and VIN 1.2 V, as with the first-cut M1 of 640 um, the pull-down paths run out of headroom. | A solver row holds G at 10 mA about 0.3 V or more above VSS, and the sizes of `make` meet it with M1 of 1,180 um (Sizing results of dldo10m, section "Rows"). |
| A path on G masks the planted C_C and detector faults. | The coarse-law study judges it. The quarter C_C lowers the droop, so its droop entry stays a listed miss (`plan:fault:cc_quarter_droop`, Feasibility of dldo10m, section "Planted faults"), and the design is not weakened to catch it. |
| The model's figures near a bound jump when extraction changes a comparator delay. | The solver's delay sweep and `event_count` row (section "Sizing"). The row is missed (`plan:size:event_count`). |
| M1 leaks more than the light loads at ff, 125 C and VIN 1.8 V. | The bleeder as second actuator, with B parked below conduction and the clamp branch. |
| Leakage at 125 C reaches G and the comparators' sampling capacitors. | Off devices stacked or of long L, NMOS reset switches, and leakage budgets set against the fine packet and the refresh period. |
| CI takes too long on a 2-core machine. | Rows split by condition, short windows after a defined disturbance, and a timed signoff run at the first top-level landing (`plan:run:timed_signoff`). |
