# Loop model

`kealdosizer.sizing.loop` is the reduced-order model of the dldo10m loop that the coarse-law study and the sizing solver use. It integrates VOUT, the gate G of M1 and the bleeder gate B in time, with M1 and the bleeder taken from the device tables, and runs the comparators, the coarse and fine pumps and the flags as discrete logic between integration pieces. The right-hand side, the table lookups, the event tests and the integrator are compiled (`kealdosizer.sizing.kernel`), and one load step up and back with 1 us windows takes about 0.1 s of CPU (section "Timing").

## State and equations

| State | Node | Held by |
|---|---|---|
| VOUT | output | C_L (100 pF) to ground, C_C to G |
| G | gate of M1 | C_C to VOUT, C_G to VIN |
| B | gate of the bleeder | the hold capacitor |
| two mirror inputs | slope branches only | the sense capacitors and the mirror gates |

C_C is all capacitance from G to VOUT, that is the MIM array, the wiring from G to VOUT and M1's gate-drain capacitance. C_G is the rest of G's capacitance, M1's gate capacitance less its gate-drain part and the wiring from G to other nets, as in the coupling assertion (Architecture of dldo10m, section "The block"). M1's capacitances are taken at the present bias, so the coupling efficiency C_C/(C_C + C_G) changes along the response. Kirchhoff's law at G and VOUT gives two equations in the two slopes, which the model solves at each step. The slope branches add their two mirror inputs to that system.

M1 is the `pfet_01v8_lvt` table at the stage's corner, finger width and length, scaled to the stage's width. The model fills in VDS between the table's six points with PCHIP and then interpolates log current and the capacitances bilinearly on a 10 mV grid. Linear interpolation between the table's VDS points would read 7% low in triode at VDS 0.3 V, where PCHIP reads within 1% of ngspice. Below VGS 0 the current falls exponentially with the slope at VGS 0, and below VDS 0.05 V it falls linearly to zero and reverses. The bleeder is `nfet_01v8` in the same way.

## Settings

`Stage` holds the power stage and the output at one corner and VIN. Its defaults are the first-cut power stage of the hand estimate, M1 of 640 um in 10 um fingers at L 0.35 um, a MIM array of 20.24 pF, 0.971 pF of wiring from G to VOUT and 41 fF from G to other nets, as extracted from that cell, and 100 pF of load.

`Control` holds the loop.

| Setting | Default | Meaning |
|---|---|---|
| `law` | `valley` | coarse law of the large branch, below |
| `comparator_delay_s` | 2 ns | delay of each CT comparator, on both edges |
| `comparator_delays` | none | (slope, delay) pairs; when given, each decision is delayed by the delay at the VOUT slope of its crossing, interpolated in log slope and held at the ends of the table |
| `low_trip_v`, `high_trip_v` | 0 | where each CT comparator decides, less its bound; the rows are still judged at the bounds |
| `turn_off_delay_s` | 0 | delay from a stop decision to the branch turning off; for the slope-regulated law also the lag of its slope detector in both directions, and it must be above zero there |
| `large_current_a`, `large_up_current_a`, `alpha` | 3 mA, as the large current, 1 | large branch current, the up branch's if different, or its ratio to M1's current for the replica laws |
| `small_current_a`, `small_subvt_current_a` | 50 uA, as the small current | small branch current, on while the bound's decision is asserted, and its value while `subvt` is latched |
| `blanking_s` | 2 ns | time before the slope-compensated stop is armed |
| `regulation_band_v_per_s` | 2 mV/ns | hysteresis of the slope-regulated branch |
| `small_time_s` | 100 ns | time constant of the return to Vref that the slope-regulated law's small branch aims at |
| `slope_capacitance_f`, `slope_gain`, `slope_idle_a` | 1.2 pF, 50, 30 nA | sense capacitor, mirror gain N and idle current of the slope branches |
| `rail_margin_v`, `rail_hysteresis_v`, `rail_current_a`, `rail_stop` | 30 mV, 10 mV, 0, on | `rail` is set with G within the margin of VIN, cleared 10 mV lower, or with the M1 replica below `rail_current_a` (cleared at twice it), and it holds both up branches off |
| `subvt_on_a`, `subvt_off_a` | 30 uA, 50 uA | `subvt` is latched at the start of each event from the load current, set below the first and cleared above the second |
| `clock_hz`, `fine_packet_c` | 10 MHz, 0 | fine loop, off with no packet charge |
| `bleeder_width_um`, `park_v`, `clamp_current_a`, `hold_capacitance_f`, `clamp_time_s` | 0, 0.3 V, 20 uA, 1 pF, 100 ns | bleeder, off with no width, and the clamp that steers B |
| `headroom_v` | 50 mV | every branch fades as tanh of its distance to the rail it drives towards |

These defaults are the model's own. The solver writes the values that it sizes, with the chosen law's settings, into `build/dldo10m/sizes.json` (`doc/dldo10m/sizing.md`).

## Coarse laws

The laws are lettered as in Architecture of dldo10m, section "Coarse law".

| Name | Law | Large branch |
|---|---|---|
| `reentry` | (a), the charge-pump paper's | fixed current from the comparator decision until the decision falls after VOUT re-enters the deadzone |
| `valley` | (b) | fixed current until the VOUT turning point, found exactly by an event on dVOUT/dt |
| `slope_stop` | (c) | fixed current, stopped when dVOUT/dt rises above -eta I_L / C_L once the blanking time has passed |
| `replica` | (d) | alpha times M1's current, until the decision falls |
| `slope_branches` | (e) | none; always-on mirrors of gain N driven through C_s from VOUT, each conducting only after its input has swung n U_T ln(I/I_idle) from the idle current (design review N1) |
| `replica_valley` | (f), added by the coarse-law study | alpha times M1's current, at most the large current, stopped at the VOUT turning point |
| `slope_regulated` | (g), added by the coarse-law study | fixed current, switched off while the slope says that M1 carries the load and on again while it does not |

Each direction has the same law. The small branches, the `rail` stop of the up branches and the `subvt` latch act alike under every law. At the start of a down event B is parked, and during an up event with `rail` set the clamp steers B. Fine packets move G, or B while `rail` is set or B is above its park level, once per clock while no coarse branch runs.

Law (g) judges M1 against the load from the VOUT slope. While the branch runs, C_C draws about eta I_L from VOUT, so the slope detector compares dVOUT/dt with the branch's own share eta I_L / C_L. A down branch stops when the slope rises above -eta I_L / C_L plus the band, that is once M1 carries the load, and starts again when the slope falls below minus the band. An up branch is the mirror image. Its share is taken with M1 off, because C_G falls as M1 turns off, and a share taken too low lets the branch run past the point. At the start of an event the branch starts only if the slope, taken after B is parked, says that M1 falls short. Each switching waits for the detector lag (`turn_off_delay_s`), so every start moves at least I_L times the lag onto G. Under law (g) the small branch aims at a return to Vref with the time constant `small_time_s`. It runs while VOUT returns more slowly than its distance to Vref over that time, with both branches' shares taken out, and rests once VOUT returns twice as fast.

The clamp is armed by an up event with `rail` set. It charges B at `clamp_current_a` into the hold capacitor while VOUT falls more slowly than (VOUT - Vref) / `clamp_time_s`, holds B once VOUT falls at twice that speed and discharges B while VOUT falls at four times it, until the up event ends.

## Figures

`step_figures` measures one load edge from its start to the end of a window. The droop is the largest fall of VOUT below its level at the start of the edge, the valley is where that fall is deepest, and the highest VOUT after the valley and its margin to VrefH follow from it. Recovery is the time from the start of the edge until VOUT is inside the deadzone for good, and it is infinite where VOUT ends the window outside. Reversals count changes of direction of VOUT of more than 2 mV. For a falling load the figures are mirrored.

`Loop.simulate` starts from the operating point of the first load, or from a given G and B, with VOUT at Vref or at a given level. A start outside the deadzone is decided one comparator delay in, as a comparator that is armed with VOUT outside would. The starting VOUT must lie above 0 V and below VIN, and both ends are refused. G and B start biased, so a start far from Vref stands for a disturbance of a running block. Start-up from an unpowered output is not modelled.

`kealdosizer loop` runs one load step from the command line, for example `kealdosizer loop --process ss --temperature -40 --vin 1.2 --low 1m --high 2m`. It takes the power stage and the control of the sized design from `build/dldo10m/sizes.json` where that file exists (`--sizes` names another, whose recorded specification it reads), and the first-cut stage with law (b) otherwise or with `--first-cut`. Flags such as `--law`, `--large`, `--small` and `--turn-off` override single settings, and its messages name these flags. By default it takes the comparator delays that `make characterise` measured at that corner and VIN at 5, 20 and 50 mV/ns, and a value such as `--delay 2n` replaces them with one fixed delay. The default point is tt, 125 C, VIN 1.8 V, and a point that the tables do not hold is refused. It prints the point, the design and the figures of the edge that it ran: droop and valley time for a rise in load, the rise of VOUT and its peak time for a fall, and for both the opposite-bound margin, recovery and reversals. `--csv PATH` writes the waveform and `--plot PATH` a picture of VOUT and G with the coarse events marked. `--help` gives every default and unit.

## Integration

The model integrates with the Dormand-Prince 5(4) method of SciPy's `solve_ivp` (RK45) at a relative tolerance of 1e-6 and an absolute tolerance of 1e-9, with steps of at most 0.2 ns. The method runs in `kealdosizer.sizing.kernel`, compiled by numba, as SciPy writes it: the same tableau, initial step, step control, interpolant between steps and location of event roots by Brent's method to four machine epsilons. `tests/test_loop_model.py` integrates one piece with the kernel and with `solve_ivp` on the same right-hand side and tests and finds the same steps, and runs a whole load step up and back both ways and finds the same figures. Against the earlier model, which called `solve_ivp` from Python, the figures of the 72 load steps compared (the solver's four steps at all 12 points on the sized design, and six laws at two points on two steps, of which law (a) on the 1 to 2 mA step chatters past 5,000 pieces in both) agree within 2e-12 V and 2e-18 s. The kernel runs in one thread and calls no BLAS routine.

Each integration piece ends at an event (a bound crossing, the rail threshold or a turning point that a running branch waits for), at a load breakpoint, at a clock edge or at a delayed decision, and the discrete state changes there. A run that needs more than 5,000 pieces is stopped with an error, which catches a loop that chatters. The slope-regulated law with a detector lag of zero would switch without end at one instant where the branch fades near a rail, so the model refuses a lag of zero for it. Two runs of the same setting give the same figures.

Every event test that reaches zero within 1 ps of the one that ended a piece acts at that instant with it, in the order of the tests, whether its own residual came out just short of zero or just past it. Brent's method places a root only to about 1e-15 s, so two tests that are one function of the state stop the integrator in either order and leave the other a residual of either sign. Law (g)'s small branch and the clamp are such a pair when `small_time_s` equals `clamp_time_s`, and on the fall of the full step at tt_hot, VIN 1.8 V the residual once decided whether the small branch restarted, so that recovery read 293 ns on one CPU and 500.8 ns on another at the same sizes. `tests/test_loop_model.py` holds that case at 291.4 ns, and the same with the integrator's tolerances ten times tighter and with no tolerance on watched slopes.

A watched slope (a branch stop or start, the small branch of law (g) or the clamp) that is already past its threshold at the start of a piece was crossed at the boundary of the last one, where the integrator cannot see a change of sign, so the model acts on it at once.

## Agreement with ngspice

`studies/loop_model` holds the same idealised loop in ngspice, with the kit's M1 and MIM, thresholds with 2 ns delays for the comparators, B-sources for the branches and XSPICE flops for the stops. Its README gives the decks. `tests/test_loop_model.py` runs them at tt, 125 C, VIN 1.8 V and at ss, -40 C, VIN 1.2 V on the 0.1 to 10 mA and 1 to 2 mA steps for laws (b) and (d), with 3 mA large and 50 uA small branches, alpha 1 and no fine loop or bleeder, and compares the droop, the rise of the highest VOUT after the valley above Vref and the recovery, each within 10%.

| Corner | Law | Step | Droop, model and ngspice | Highest after the valley | Recovery |
|---|---|---|---|---|---|
| tt_hot | (b) | 0.1 to 10 mA | 207.6 and 209.1 mV | 0.98593 and 0.98614 V | 97.2 and 95.2 ns |
| tt_hot | (b) | 1 to 2 mA | 114.2 and 115.4 mV | 1.06276 and 1.06485 V | 977 ns and never |
| tt_hot | (d) | 0.1 to 10 mA | 313.6 and 317.6 mV | 1.73102 and 1.73197 V | never in both |
| tt_hot | (d) | 1 to 2 mA | 128.4 and 129.8 mV | 1.78918 and 1.78958 V | never in both |
| ss_cold | (b) | 0.1 to 10 mA | 163.8 and 160.4 mV | 0.98056 and 0.98036 V | 102.2 and 99.7 ns |
| ss_cold | (b) | 1 to 2 mA | 212.1 and 212.6 mV | 0.98957 and 0.98971 V | 83.8 and 81.5 ns |
| ss_cold | (d) | 0.1 to 10 mA | 233.7 and 236.9 mV | 1.08311 and 1.08367 V | never in both |
| ss_cold | (d) | 1 to 2 mA | 96.1 and 97.8 mV | 1.17751 and 1.17853 V | never in both |

The figures come from one run of both decks and the eight model runs, printed from the functions of the test. Where both recover, the largest difference is 2.8% (recovery, ss_cold, law (b), 1 to 2 mA). The droops lie within 2.1% everywhere. The law (b) response to the 1 to 2 mA step at tt_hot is the limit cycle of case S1 in both simulations, and at the end of the window VOUT happens to lie inside the deadzone in the model and outside in ngspice, so the recovery does not agree. That case stays a listed miss. With alpha 1, law (d) runs away on every step here, since its current grows with M1's, and at tt_hot VOUT ends near VIN. The coarse-law study chooses alpha.

The ngspice decks step at 10 ps. At 50 ps the turning point was found about 0.17 ns late, which removed 0.5 pC more from G and moved the recovery of the ss_cold 1 to 2 mA case by 8%.

The fine-packet step is checked against charge conservation at G and VOUT, and the model's coupling efficiency at ff, 125 C, VIN 1.8 V and 10 mA against the coupling assertion of `kealdosizer.coupling`, which reads the same tables by another path.

## Cases of the design reviews

| Case | Model run | Result |
|---|---|---|
| S1 | law (b), tt_hot, VIN 1.8 V, 1 to 2 mA | valley 0.940 V, then VOUT crosses VrefH at 36.2 ns and reaches 1.083 V, as the review found |
| C2, without the `rail` stop | slope branches of K 20 pF, 200 uA small branches, ss_cold, VIN 1.2 V, 10 to 0.1 mA, bleeder of 5 um with its clamp, 0.1 pC fine packets | G winds up to 1.1956 V and VOUT then cycles down to 0.851 V, below VrefL |
| C2, with the `rail` stop | the same | G stops at 1.170 V, but VOUT still falls to 0.860 V, below VrefL, about 1 us after the edge. A listed miss. |

In the C2 run with the rail stop the clamp steers B, charging it while VOUT falls slowly and discharging it while VOUT falls fast, and B peaks at 1.19 V. VOUT still reaches VrefL in a later cycle, and its lowest point comes about 1 us after the edge. With the `rail` flag also set by the M1 replica below 10 uA, as in the coarse-law study, G stays at 0.758 V and VOUT falls to 0.959 V, still below VrefL. The runs are those of `tests/test_loop_model.py` and one run with `rail_current_a` of 10 uA added.

On the 0.1 to 10 mA step at tt_hot and VIN 1.8 V, with a 2 ns comparator delay and the default settings, the other laws give a droop of 415 mV for law (a), which crosses VrefH and cycles, 285 mV for law (c), whose stop fires as soon as its blanking ends because VOUT already falls more slowly than eta I_L / C_L (design review C1), and 396 mV for the slope branches at K 60 pF from a 30 nA idle (design review N1). These are single runs of the present model, made with `Loop.simulate` from Python and not by a test or a make target. An earlier version of the model gave 406 mV for law (c), and the difference was not traced. The coarse-law study (`doc/dldo10m/feasibility.md`) runs every law at every point.

## Timing

The figures of this section were measured on the 8-core development machine (AMD EPYC). CPU times within a process come from Python's process clock after a first run that loads the compiled kernel, and whole-process figures are the medians of five runs, each paired in turn with the ngspice run it is compared with, on one processor.

| Figure | Model | ngspice | Model over ngspice |
|---|---|---|---|
| One load step, first-cut stage, law (b), 0.1 to 10 mA, 2 ns comparator delay, tt_hot, VIN 1.8 V, within a process | 0.0264 s of CPU, median of 21 runs (0.0258 s to 0.0307 s) | 6.465 s of CPU for `single_tt_hot.sp` as a whole process | 0.0041 |
| The same step as whole processes, `kealdosizer loop --first-cut --delay 2n` against `single_tt_hot.sp` | 1.858 s of CPU (1.788 s to 1.894 s) | 6.465 s (6.322 s to 6.577 s) | 0.2845 (0.2792 to 0.2995) |

Within a process one load step costs about a 245th of the ngspice run, inside the goal of a hundredth and short of the thousandth that the project aims at. As a whole process the model's step costs 0.28 of ngspice's, since the Python start, the imports and loading the kernel from numba's cache take most of its 1.86 s. The first run after a change of `kernel.py` compiles the kernel, which takes about 15 s.

A profile of one step up and back of the sized design at tt_hot, VIN 1.8 V, 0.1 to 10 mA with 1 us windows and the measured comparator delays, at 0.099 s of CPU a run (median of ten), puts 69% of the time in the compiled integrator over 360 integration pieces, about 25% in the Python event handling between pieces (building the tests of each piece, checking which tests reached zero, the comparator and branch actions), and 3% in counting VOUT's reversals. The table interpolation runs inside the kernel and no longer shows. Each piece ends at an event or a scheduled action, most of them the small branch's starts and stops around the load-compensated slope and the fine clock, so the restarts are set by the law, not by the integrator.

Before the kernel, the model called `solve_ivp` and the table lookups from Python, and one load step as a whole process took a median of 4.16 s of CPU against 11.64 s for the ngspice run of the same step, a ratio of 0.354. The same ngspice deck took 6.465 s in the runs above, and the cause of the difference was not traced.

## What the model leaves out

The model has no comparator noise or kickback. Each bound's comparator has the delays measured at its bias for VOUT leaving the deadzone and for VOUT coming back, at three slopes, and no other dependence on the waveform. With the measured delays (`loop.measured_control`) each comparator decides at the trip that the trip bench measured at that point and bias, moved outward by the largest shift that the hold and step excursions gave its bound, and the threshold has no other offset. The branches are ideal current sources that fade near the rails, with no switch charge injection, and the slope mirrors have one pole. The bleeder's gate coupling to VOUT, junction capacitance on VOUT and G, the input supply's impedance and mismatch are not modelled. The interleave hand-over, the auto-zero phases and start-up are not modelled, and the `subvt` latch reads the load current directly, as an ideal replica would. The ngspice deck shares these simplifications, so the agreement shows that the model integrates the same loop as ngspice with the kit's devices, not that the loop is the transistor-level one.
