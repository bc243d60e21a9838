# CT comparator

`ct_comparator_low` and `ct_comparator_high` are the continuous-time comparators of the two deadzone bounds, VrefL and VrefH. Each holds two auto-zeroed comparators, A and B, that take turns, so that one of them always watches VOUT while the other is powered down and then auto-zeroed for its next turn, as in the charge-pump DLDO paper (section III). A half samples VOUT on two capacitors, one onto the gate of an NMOS and one onto the gate of a PMOS of a push-pull first stage, which drives an inverter starved on its PMOS side. Both bounds are the same circuit with their own sizes. The VrefL comparator is sized for delay, since its delay sets the droop, and the VrefH comparator for current (Architecture of dldo10m, section "Comparator delay"). `kealdosizer.netlist.ct_comparator` writes each bound from the sizes that `kealdosizer.sizing.comparator.size(tables, bound)` works out from the device tables. The cells have no layout yet.

## Ports

Both cells have the same ports.

| Port | Direction | Function |
|---|---|---|
| VIN, VSS | supply | supply and ground |
| VOUT | input | the regulated output |
| REF | input | the bound, VrefL or VrefH |
| IBIAS | input | bias current sunk from a diode-connected lvt PMOS of the bias reference, which scales it up by four |
| ONA, ONB | input | powers the half up |
| AZA, AZB | input | auto-zero: the input plate on REF, N1 shorted from gate to drain and P1's gate on VBP |
| ARMA, ARMB | input | puts VOUT on the input plate |
| ENA, ENB | input | lets the half's decision through |
| OUT | output | high while VOUT lies below REF, as the enabled halves decide |
| OUTB | output | the inverse of OUT, high while VOUT lies above REF |

The VrefL comparator's event is OUT rising and the VrefH comparator's is OUTB rising. All control inputs are in the VIN domain, and the benches drive them from ideal sources until the control cell exists.

## Circuit

### A half

The input plate P sits on REF through a transmission gate until ARM moves it to VOUT through another. Two sampling capacitors hang from P, C1 onto XN, the gate of the NMOS N1, and C2 onto XP, the gate of the PMOS P1. N1 and P1 share their drain, Y. During auto-zero XN is shorted to Y, so N1 carries what P1 gives, and XP takes VBP from the bias reference, so P1 gives the reference's current. Once armed, a fall of VOUT lowers both gates at once. N1's current falls while P1's rises, and Y rises on their difference, which grows from both sides. A rise of VOUT pulls Y down the same way.

Y drives an inverter of N2 and the PMOS P2, units of P1 whose gate is VBP. N2 pulls Z down with all its drive when Y rises, while P2 pulls Z up with the current of its units. N2 is sized against P2 so that, by the hand calculation, it outdraws P2 43 mV to 52 mV of Y above Y's auto-zero level at VIN 1.2 V and 16 mV below it at ff_hot, VIN 1.8 V. Through the first stage's gain of 9 to 14, that puts the VrefL threshold 3 mV to 5 mV below the stored REF level at VIN 1.2 V and 2 mV above it at ff_hot, VIN 1.8 V. The delay benches measure from the crossing of REF, so their figures include it. A wider N2 against one unit of P2 decided about 0.3 ns sooner, but the same calculation put its trip some 90 mV of Y below the auto-zero level, which would move the VrefL threshold about 6 mV up, into the deadzone. Z is therefore high while VOUT lies above the stored REF level, and it falls fast when VOUT falls through it. While VOUT lies above REF, Y rests low and N2 is off, so the VrefL comparator's second stage draws nothing at rest. The power gate of each half is an NMOS footer under N1 and N2. With it open, P1 and P2 pull Y and Z up and the half draws only leakage.

XN's reset switch is a T-switch of two transmission gates of plain devices in series, from XN to a middle node M and from M to Y. While it is open a third gate holds M on R, the reference's copy of Y's auto-zero level, so the device next to XN has about XN's own stored level on its far side and a gate driven beyond the rails. XP's switch is two transmission gates in series to VBP, which is the level XP stores. No lvt device has a terminal on XN or XP. After a droop that held VOUT 0.3 V below REF for 300 ns at ff_hot, the stored threshold moves by a fraction of a millivolt (section "Threshold hold").

### Bias reference

The reference sets VBP so that a replica of a half's first stage at auto-zero carries the target current. The replica is one unit of P1 with its gate on VBP, whose drain R is held by a diode of long NMOS devices sized to sit at N1's gate voltage at the stage current. The replica's PMOS thus sees the same gate and drain voltages as P1 at the end of auto-zero, and the short-channel P1's dependence on its drain voltage no longer sets the stage current.

IBIAS is sunk from a diode of two lvt PMOS in series, and a copy four times as wide puts four times IBIAS into a second long NMOS diode, whose voltage RT is the target. A pseudo-differential pair of long NMOS stacks compares R with RT, and an lvt PMOS mirror turns the difference into VBP, which falls while the replica carries less than the target. The long devices follow their drain voltages little. At IBIAS 250 nA the VrefL stage carried 3.64 uA at ss_cold, VIN 1.2 V and 4.38 uA at ff_hot, VIN 1.8 V at the end of auto-zero, against a target of 4 uA (`probe_low_ss_cold_vin1.2.sp` and `probe_low_ff_hot_vin1.8.sp` in `studies/ct_comparator_second/`). VBP carries an lvt MOS capacitor of 10 um by 10 um. Only the starved P2s and the auto-zeroing half draw on VBP, and an armed half keeps its own copy of VBP on C2, so a disturbance of VBP does not move an armed half's threshold.

With IBIAS at zero the reference has no defined operating point, VBP may fall and P1 then carries tens of microamperes. The bias cell must not be left off while the comparators are powered.

### Decision

The two halves' decisions are combined in one gate, OUT = NOT((ZA OR NOT ENA) AND (ZB OR NOT ENB)), so that a half counts only while it is enabled, and an inverter makes OUTB. In each branch of the gate the Z input is next to OUT. A falling Z lifts OUT through two PMOS in series, drawn twice as wide as the gate's NMOS.

## Control sequence

A half is powered and auto-zeroed for 150 ns, armed, enabled, and then watches alone until the other half has taken over. The other half follows half a period later. The table gives one interleave period T from the moment A is powered. The cycle bench and `make characterise` run it with T of 4 us, since the VrefL threshold drifts by only 0.246 mV in 4 us at ff_hot, VIN 1.8 V (section "Threshold hold") and the longer period halves the share of the hand-overs.

| Time | A | B |
|---|---|---|
| before 0 | powered down, ONA, AZA, ARMA and ENA low | watching, ONB, ARMB and ENB high |
| 0 | ONA and AZA rise: powered and auto-zeroed | watching |
| 150 ns | AZA falls | watching |
| 160 ns | ARMA rises | watching |
| 170 ns | ENA rises, both halves watch | watching |
| 200 ns | watching | ENB falls |
| 205 ns | watching | ARMB falls |
| 210 ns | watching | ONB falls |
| T/2 | watching | ONB and AZB rise, and B follows the same steps |
| T/2 + 200 ns to T/2 + 210 ns | ENA, ARMA and ONA fall in turn | watching |

ON and AZ rise together. AZ ends 10 ns before ARM, so that the plate is still on REF when the switches open. Both halves watch for 30 ns at each hand-over, many comparator delays. Each half is powered for T/2 + 210 ns of each period.

## Sizing

`comparator.size(tables, bound)` reads the widths from the tables at tt, 27 C, from each bound's stage current and gm/ID targets. N1 and P1 are at L 0.15 um. P1 is drawn in units of at least 0.42 um, the reference's replica is one unit and P2 one or more. The replica's diode is an NMOS at L 1 um whose width is set from the table to carry the unit current at N1's gate voltage, drawn as a stack of minimum-width devices where it would be narrower than 0.42 um.

| Device | VrefL (`low`) | VrefH (`high`) |
|---|---|---|
| sized bias, IBIAS | 250 nA | 112.5 nA |
| stage current at the sized bias | 4 uA | 0.9 uA |
| N1, `nfet_01v8` | gm/ID 15, W 0.76 um, L 0.15 um | gm/ID 18, W 0.48 um, L 0.15 um |
| P1, `pfet_01v8` | gm/ID 12, 4 units of W 0.46 um, L 0.15 um | gm/ID 14, 2 units of W 0.48 um, L 0.15 um |
| N2, `nfet_01v8` | W 0.42 um, L 0.15 um | W 0.42 um, L 0.15 um |
| P2, `pfet_01v8` | three units of P1 | one unit of P1 |
| replica and target diodes, `nfet_01v8` | 2 in series, W 0.59 um, L 1 um | 2 in series, W 0.57 um, L 1 um |
| IBIAS mirror, `pfet_01v8_lvt` | 2 in series, W 0.84 um, L 1 um, copy four wide | the same |
| comparing pair, `nfet_01v8` | 4 in series, W 0.42 um, L 1 um | the same |
| its mirror, `pfet_01v8_lvt` | 2 in series, W 0.84 um, L 1 um | the same |
| C1, C2 | 200 fF each, one `cap_mim_m3_1` of 9.85 um | the same |
| reset and plate switches | W 0.42 um, L 0.15 um, the plate's PMOS lvt at L 0.35 um | the same |
| VBP capacitor | one lvt MOS capacitor, W 10 um, L 10 um | the same |

The sized bias is the bias at which `comparator.size` sets the widths, and the stage current is four times IBIAS per unit of P1. IBIAS is an input of the cell and of the benches. `make characterise` measures each bound at 0.5, 0.75, 1.0 and 1.5 times its sized bias, and the solver chooses the bias that each bound runs at from those measurements (Sizing, section "What it sizes"). It chooses 250 nA for VrefL, the sized bias, and 56.25 nA for VrefH, half the sized bias of 112.5 nA, where the VrefH stage carries 0.45 uA (Sizing results of dldo10m, section "Sizes"). The loop model, the coarse-law study and the solver's rows all take the VrefH delays at 56.25 nA.

## Characterisation

`make characterise` runs the benches in `benches/dldo10m/ct_comparator/` on both bounds, each a plain ngspice deck with one thread and one run folder under `build/characterise/ct_comparator/`. `common.spice` instantiates the cell named by `{cell}`, `ct_comparator_low` or `ct_comparator_high`, with REF at the bound.

| Bench | What it runs | Figures |
|---|---|---|
| `delay.sp` | A auto-zeroed and armed, VOUT ramping through REF from 25 mV on the far side at each slope, falling and rising | `resting_a`, `off_a`, `delay_falling_<slope>`, `delay_rising_<slope>` or `missed_...` |
| `current.sp` | A armed with VOUT at 1.0 V, inside either bound, then both halves off | `resting_a`, `off_a` |
| `cycle.sp` | one interleave period of `{period}` at the control sequence above, with VOUT at 1.0 V | `average_a`, the supply current averaged over the period with the reference, and the extremes of OUT |
| `handover.sp` | A, then B, then A again, with VOUT held 5 mV outside or inside the bound | `lowest_v`, `highest_v` of OUT |
| `hold.sp` | A armed with VOUT held at `{inside}` for one interleave period, T2 taking it 25 mV below REF | `drift_v`, the larger of the two sampling nodes' drifts referred to VOUT, and each node's attenuation, injection and drift |
| `step.sp` | A armed, VOUT stepped to `{top}` for 300 ns and back, T2 taking it 0.3 V below REF | `threshold_shift_v`, the larger of the two nodes' shifts referred to VOUT, and each node's attenuation and shift |

Since the threshold depends on both sampling nodes, weighted by the transconductances of N1 and P1, the larger of the two nodes' shifts bounds its shift. The delay runs from VOUT crossing REF to OUT crossing VIN/2. The resting current is taken with VOUT 25 mV inside the bound. The figures at every corner, VIN end and bias are in `tables/ct_comparator.yaml` and `build/dldo10m/ct_comparator.json`, and section "Results" gives them.

Each run leaves its folder under `build/characterise/ct_comparator/`, named after the run, such as `delay_low_tt_hot_1.8_250n`. The folder holds the rendered deck `bench.sp`, its `.spiceinit` and the ngspice output `bench.out`. The deck names the PDK's model library and the built comparator netlist by absolute path and carries the bias and supply values, and the `.spiceinit` selects ngspice's HSPICE compatibility mode, which a deck cannot set for itself. A deck therefore runs as it stands, against the netlist that is built at the time.

```
cd build/characterise/ct_comparator/delay_low_tt_hot_1.8_250n && ngspice -b bench.sp
```

`kealdosizer characterise --spec PATH` runs the delay bench only at the corner points of a specification that the table lacks, at every bias of both bounds, and adds them to `tables/ct_comparator.yaml` marked `added_for_spec`. `make characterise` writes the table afresh without them. The table is not interpolated between VIN ends. At tt_hot the VrefL cell's worse-edge delay at 250 nA and 5 mV/ns is 1.56 ns at VIN 1.4 V, below both VIN ends (`tests/test_characterise.py`).

## Results

The figures in this section come from one run of `make characterise` on this form, 164 runs in 45 min on 8 cores, with an interleave period of 4 us, and the delays and currents are those of `tables/ct_comparator.yaml` from that run. Delays are at 20 mV/ns unless named otherwise, and the resting current is taken with VOUT 25 mV inside the bound. The delay and cycle benches run at every bias of each bound. The hand-over, hold and step benches run at each bound's sized bias, 250 nA for VrefL and 112.5 nA for VrefH, and so not at the 56.25 nA at which the solver runs the VrefH pair.

### VrefL

At 250 nA, the sized bias and the bias that the solver chooses, a stage current of 4 uA:

| Corner | VIN | Falling, 5 mV/ns | Falling, 20 mV/ns | Falling, 50 mV/ns | Rising, 20 mV/ns | Resting current |
|---|---|---|---|---|---|---|
| tt_cold | 1.2 V | 2.08 ns | 1.18 ns | 0.90 ns | 1.11 ns | 6.61 uA |
| tt_cold | 1.8 V | 1.45 ns | 0.99 ns | 0.78 ns | 1.31 ns | 7.04 uA |
| tt_hot | 1.2 V | 1.68 ns | 1.12 ns | 0.88 ns | 1.32 ns | 7.06 uA |
| tt_hot | 1.8 V | 1.37 ns | 0.98 ns | 0.76 ns | 1.54 ns | 7.37 uA |
| ss_cold | 1.2 V | 2.58 ns | 1.50 ns | 1.16 ns | 1.24 ns | 6.34 uA |
| ss_cold | 1.8 V | 2.09 ns | 1.34 ns | 1.03 ns | 1.57 ns | 6.80 uA |
| ss_hot | 1.2 V | 2.29 ns | 1.41 ns | 1.07 ns | 1.37 ns | 6.85 uA |
| ss_hot | 1.8 V | 1.98 ns | 1.28 ns | 0.98 ns | 1.68 ns | 7.13 uA |
| ff_cold | 1.2 V | 1.74 ns | 0.99 ns | 0.74 ns | 0.95 ns | 6.91 uA |
| ff_cold | 1.8 V | 0.97 ns | 0.77 ns | 0.61 ns | 1.11 ns | 7.32 uA |
| ff_hot | 1.2 V | 1.05 ns | 0.87 ns | 0.72 ns | 1.24 ns | 7.40 uA |
| ff_hot | 1.8 V | 0.66 ns | 0.72 ns | 0.60 ns | 1.46 ns | 7.98 uA |

The falling decision, the VrefL event, takes 0.72 ns to 1.50 ns, within 1.5 ns at every point and within 1.2 ns at eight of the 12. ss_cold at VIN 1.2 V binds, at 1.496 ns, and no ss point reaches 1.2 ns.

| IBIAS | Worst falling | Its point | Worst rising | Its point | Current over a period, ff_hot, VIN 1.8 V |
|---|---|---|---|---|---|
| 125 nA | 1.736 ns | ss_cold, VIN 1.2 V | 2.908 ns | ss_hot, VIN 1.8 V | 4.73 uA |
| 187.5 nA | 1.577 ns | ss_cold, VIN 1.2 V | 2.090 ns | ss_hot, VIN 1.8 V | 6.76 uA |
| 250 nA | 1.496 ns | ss_cold, VIN 1.2 V | 1.678 ns | ss_hot, VIN 1.8 V | 8.79 uA |
| 375 nA | 1.435 ns | ss_cold, VIN 1.2 V | 1.265 ns | ss_hot, VIN 1.8 V | 12.89 uA |

The delay falls slowly with current, since the devices' capacitance grows with their current at fixed gm/ID (section "How the form was found"). At 250 nA the VrefL pair fits its 9 uA share of the budget, and at 375 nA it does not.

### VrefH

The VrefH event is the rising decision. At 56.25 nA, the bias that the solver chooses and half the sized bias, a stage current of 0.45 uA:

| Corner | VIN | Rising, 5 mV/ns | Rising, 20 mV/ns | Rising, 50 mV/ns | Falling, 20 mV/ns | Resting current |
|---|---|---|---|---|---|---|
| tt_cold | 1.2 V | 8.67 ns | 8.54 ns | 8.30 ns | 2.08 ns | 1.46 uA |
| tt_cold | 1.8 V | 11.69 ns | 11.47 ns | 11.22 ns | 1.84 ns | 1.62 uA |
| tt_hot | 1.2 V | 10.78 ns | 10.30 ns | 9.99 ns | 2.21 ns | 1.54 uA |
| tt_hot | 1.8 V | 15.17 ns | 14.65 ns | 14.35 ns | 2.13 ns | 1.68 uA |
| ss_cold | 1.2 V | 9.59 ns | 9.35 ns | 9.08 ns | 2.39 ns | 1.34 uA |
| ss_cold | 1.8 V | 12.28 ns | 12.05 ns | 11.74 ns | 2.14 ns | 1.53 uA |
| ss_hot | 1.2 V | 11.04 ns | 10.55 ns | 10.20 ns | 2.51 ns | 1.44 uA |
| ss_hot | 1.8 V | 15.25 ns | 14.79 ns | 14.43 ns | 2.41 ns | 1.57 uA |
| ff_cold | 1.2 V | 7.49 ns | 7.52 ns | 7.35 ns | 1.81 ns | 1.61 uA |
| ff_cold | 1.8 V | 10.97 ns | 10.85 ns | 10.69 ns | 1.60 ns | 1.76 uA |
| ff_hot | 1.2 V | 10.39 ns | 9.89 ns | 9.67 ns | 1.86 ns | 1.75 uA |
| ff_hot | 1.8 V | 14.88 ns | 14.27 ns | 14.05 ns | 1.82 ns | 2.06 uA |

| IBIAS | Worst rising | Its point | Worst falling | Its point | Current over a period, ff_hot, VIN 1.8 V |
|---|---|---|---|---|---|
| 56.25 nA | 14.79 ns | ss_hot, VIN 1.8 V | 2.509 ns | ss_hot, VIN 1.2 V | 2.20 uA |
| 84.375 nA | 10.11 ns | ss_hot, VIN 1.8 V | 2.076 ns | ss_hot, VIN 1.2 V | 3.05 uA |
| 112.5 nA, the sized bias | 7.737 ns | ss_hot, VIN 1.8 V | 1.825 ns | ss_hot, VIN 1.2 V | 3.89 uA |
| 168.75 nA | 5.343 ns | ss_hot, VIN 1.8 V | 1.543 ns | ss_cold, VIN 1.2 V | 5.56 uA |

The push-pull stage is fast on a falling input and slow on a rising one, so the VrefH cell, the same circuit as the VrefL one, decides its own event at 56.25 nA four to eight times more slowly than a falling VOUT. The solver takes the least VrefH bias that decides at every point, since only recovery and the opposite-bound margin see the VrefH delay. Both pairs at the solver's biases draw 8.79 uA and 2.20 uA over a period at ff_hot, VIN 1.8 V (Sizing results of dldo10m, section "Sizes").

### Threshold hold

Design review T2 allows the stored threshold to move by at most 3 mV. Both cells stay far within it. The step bench holds VOUT 0.3 V below REF for 300 ns and the hold bench 25 mV below REF for one period of 4 us, each at ff_hot. XP's drift is the larger in each.

| Bench | Point | VrefL, 250 nA | VrefH, 112.5 nA |
|---|---|---|---|
| step, 300 ns at 0.3 V below REF | ff_hot, VIN 1.8 V | 0.113 mV | 0.107 mV |
| step | ff_hot, VIN 1.2 V | 0.010 mV | 0.092 mV |
| step | ss_cold, VIN 1.2 V | 0.005 mV | -0.004 mV |
| step | ss_cold, VIN 1.8 V | 0.003 mV | -0.002 mV |
| hold, 4 us at 25 mV below REF | ff_hot, VIN 1.8 V | 0.246 mV | 0.220 mV |
| hold | ff_hot, VIN 1.2 V | 0.035 mV | 0.199 mV |

The table keeps these shifts under `threshold`, and the loop model puts each comparator's threshold outside its bound by the largest shift of its bound, so that VrefL decides a falling VOUT 0.246 mV below VrefL and VrefH a rising one 0.220 mV above VrefH (Loop model, section "What the model leaves out").

### Hand-over

The hand-over bench runs A, then B, then A again, with VOUT held 5 mV outside or inside the bound, and OUT must keep the one decision through both hand-overs. The VrefL cell decided rightly at all 24 runs. At ff_hot, VIN 1.8 V, 5 mV inside the bound, OUT stayed between 0.07 V and 0.30 V, low but off the rail. The hand calculation gives the stage a gain of about 9 there, which would leave Y close to the trip. The VrefH cell, at its sized bias of 112.5 nA, decided rightly with VOUT inside the bound at all 12 points, and with VOUT 5 mV above VrefH at nine. At ff_hot it held OUT high, the wrong decision, at both VIN ends (0.73 V to 1.20 V at VIN 1.2 V and 1.69 V to 1.81 V at VIN 1.8 V), and at ff_cold and tt_hot at VIN 1.8 V OUT reached 0.57 V and 0.65 V at its highest, below VIN/2. The bench reports only the extremes of OUT, not when they fell. By the hand calculation of the second stage's trip (section "A half") the likely cause is the built-in offset, which would put the VrefH threshold more than 5 mV above REF at ff_hot. The benches of `make characterise` do not measure the threshold. Staircase runs of the fourth design review put the VrefH trip 7.7 mV above its reference at ff_hot, VIN 1.8 V (design review F3). The miss and the trip rule are the pending rows `plan:cell:ct_comparator:high_threshold` and `plan:cell:ct_comparator:trip`.

Both halves are auto-zeroed at the start of each bench, as after start-up. In an earlier bench that started B without a first auto-zero, B's first auto-zero moved VBP by about 50 mV at ss_cold, VIN 1.2 V and at ff_hot, VIN 1.8 V, B then stored XP 75 mV to 120 mV off and decided falsely with VOUT 5 mV inside the bound. The control must therefore auto-zero both halves at start-up, for longer than one auto-zero.

## How the form was found

| Form | Falling decision at 20 mV/ns | Current at ff_hot, VIN 1.8 V | Source |
|---|---|---|---|
| first form, class A stages | 3.18 ns to 4.04 ns over the 12 points | 4 uA resting, one half armed | one run of `make characterise` on that form |
| push-pull trials recorded with the third revision of the architecture | about 2.1 ns to 2.2 ns at ss_hot, and 2.9 ns at ff_cold, VIN 1.2 V | 3.4 uA resting | transistor-level trials whose decks are not in the project |
| the same trials at a higher bias | 1.3 ns to 1.5 ns at ss_hot | 8.9 uA resting | the same |
| this form, VrefL at 250 nA | 0.72 ns to 1.50 ns over the 12 points | 7.98 uA resting, 8.79 uA over a 4 us period | one run of `make characterise` on this form (section "Results") |

The first form, a pair of halves each with C1 onto a class-A NMOS common-source stage with an lvt PMOS current-source load, a second class-A stage and an inverter, decided a falling VOUT at 20 mV/ns in 3.18 ns to 4.04 ns over the 12 points at a bias that held its resting current to 4 uA at ff_hot, VIN 1.8 V, and four times that bias only reached 2.94 ns to 3.17 ns, since each stage slews on its fixed current. Its stored threshold moved by 0.35 V to 0.45 V after a -0.6 V step at ff_hot through an lvt PMOS beside the NMOS reset switch (one run of `make characterise` on that form). It was replaced because neither figure could be brought to its limit.

The push-pull stage takes its speed from both devices at once, and its current rises with the input instead of staying fixed. Its delay is set by the capacitance on Y over the stage's transconductance, and both grow with the devices' width at fixed gm/ID, so a larger current buys little and denser devices buy more. In trial runs of the trace deck at ss_hot, VIN 1.2 V, gm/ID of 18 for N1 and 13 for P1 at 6 uA decided in 1.59 ns, 16 and 13 at 4 uA in 1.28 ns and at 4.5 uA in 1.33 ns, and 15 and 12 at 4 uA in 1.14 ns. These ran with an earlier second stage, one unit of P2 against an N2 of 0.84 um, and their netlists were not kept. That second stage put the trip of Z well below Y's auto-zero level (section "A half"), and the chosen one costs about 0.3 ns at ss_hot, most of it in Z's fall on an N2 of 0.42 um. An N2 of 0.84 um against six units of P2 keeps the trip and pulls Z down harder. In trial runs it decided in 1.35 ns at ss_hot and 1.40 ns at ss_cold, both at VIN 1.2 V, but drew 8.99 uA over a 4 us period at ff_hot, VIN 1.8 V, at the edge of the 9 uA, so it was not taken.

The reference took three forms. A replica whose current a short NMOS mirrored into an lvt mirror set the stage current by the mirror's drain voltage, which lay between 0.29 V and 1.30 V where the replica's lay at 0.55 V to 0.84 V (`probe_mirror_*.sp`). At IBIAS 1 uA the first stage then carried between about 4 uA and 12 uA at auto-zero over the corners, and the mirror, not the stage, set both the current at ff_hot and the speed elsewhere. N1 at L 0.5 um shrank the NMOS mirror's error but decided in 3.10 ns at ss_hot, VIN 1.2 V, against 1.98 ns at L 0.15 um (`delay_long_input_ss_hot_vin1.2.sp`). A replica at N1's own density, compared with a target diode through long devices, matched the stage, but at gm/ID 16 a replica unit carried 2 uA, and the cell rested at 10.3 uA at ff_hot while deciding in 1.15 ns at ss_hot. The replica's diode is therefore a long NMOS at N1's gate voltage, which lets P1 be drawn in four units and a unit carry 1 uA. With the long devices the stage current per IBIAS came within 10% of its target at the two points probed (section "Bias reference").

The reset switches are plain devices in T-switches and stacks. The first form's lvt PMOS beside the reset switch leaked into X with VOUT far below the bound, and an NMOS alone does not close at ss and VIN 1.2 V. Transmission gates of plain devices close there slowly, which 150 ns of auto-zero allows, and their middle node held at the stored level keeps the open switch's leakage far below what T2 allows.

## Hand calculations

`kealdosizer.sizing.comparator` gives `hand_delay_s` for the falling decision and `hand_resting_current_a`, from the device tables and the kit's junction models, at a corner, VIN and bias. `tests/test_ct_comparator.py` compares them with the delay bench at ss_hot, VIN 1.2 V and the current bench at ff_hot, VIN 1.8 V through `kealdosizer.hand`, which accepts a measured figure strictly between 0.7 and 1.4 times the hand figure.

| Figure | Hand | Simulated | Simulated over hand |
|---|---|---|---|
| Delay, ss_hot, VIN 1.2 V, 20 mV/ns, falling VOUT | 1.12 ns | 1.41 ns | 1.26 |
| Resting current, ff_hot, VIN 1.8 V | 8.01 uA | 7.98 uA | 1.00 |

The stage current is the IBIAS current times four times the units of P1, as the matched reference sets it. N1's gate voltage at that current is Y's auto-zero level, and P1's gate voltage follows from its current with VIN less that level across it. The delay follows Y through a linear first stage. The ramp drives Y through the transconductances of N1 and P1, each scaled by its sampling capacitor's share of the node, and the stages' output conductance pulls Y back to its auto-zero level from where VOUT held it, 25 mV inside the bound. Y's capacitance is N2's gate, the gate-drain overlaps, the T-switch and the drains' gate-edge junctions, as the netlist draws no diffusion areas. Z then falls on N2's current, which grows exponentially with Y from where N2 outdraws P2, less P2's current, and the OUT gate adds its step delay on its two PMOS in series, with half Z's fall time in quadrature. The resting current is the reference, the first stage carried by its device on the far side of the input, the starved P2 where Z rests low, and the off current of the devices that have VIN across them.

Over the 12 points at the sized bias and 20 mV/ns the simulated delay lies between 0.60 (ff_hot, VIN 1.8 V) and 1.55 (ss_cold, VIN 1.2 V) times the hand figure, and over every bias and slope of the measured table between 0.23 and 1.90, so 51 of the table's 192 figures of the VrefL cell fall outside the band. The test that holds the whole table to the band is a listed miss. The hand figure is short at the cold points and long at the hot ones at VIN 1.8 V, most likely because the tables' gate-drain capacitance of `pfet_01v8` at 0.15 um is a fifth of the NMOS's and Y's capacitance is counted short. The resting current lies between 0.82 and 1.00 times its hand figure. The simulated figures at the two test points come from the benches that `tests/test_ct_comparator.py` runs, and the ratios over the 12 points from the table of the `make characterise` run (section "Results").

## Not covered

The cells have no layout, so nothing here is extracted. Offset from mismatch was not simulated, nor was the charge that the reset switches inject referred to a spread of devices. The benches use an ideal bias current, ideal control signals and a VOUT source of zero impedance, and REF is a source where the ladder will be a high-impedance tap that the plate's transmission gates load while switching. The bias reference was not run with IBIAS switched on while the halves are powered. Both cells were run at all 12 points, and the hand calculations cover the VrefL cell only. The hand-over, hold and step benches did not run the VrefH cell at the 56.25 nA that the solver chooses. Start-up with the CT comparators held in reset is the control's (case S2).
