# CT comparator

`ct_comparator_low` and `ct_comparator_high` are the continuous-time comparators of the two deadzone bounds, VrefL and VrefH. Each holds two auto-zeroed comparators, A and B, that take turns, so that one of them always watches VOUT while the other is powered down and then auto-zeroed for its next turn, as in the charge-pump DLDO paper (section III). A half samples VOUT on two capacitors, one onto the gate of an NMOS and one onto the gate of a PMOS of a push-pull first stage, which drives through a third capacitor an inverter starved on its PMOS side. Both stages are auto-zeroed, so that each trips where it stood at auto-zero. Both bounds are the same circuit with their own sizes. The VrefL comparator is sized for delay, since its delay sets the droop, and the VrefH comparator for current (Architecture of dldo10m, section "Comparator delay"). `kealdosizer.netlist.ct_comparator` writes each bound from the sizes that `kealdosizer.sizing.comparator.size(tables, bound)` works out from the device tables. The cells have no layout yet.

## Ports

Both cells have the same ports.

| Port | Direction | Function |
|---|---|---|
| VIN, VSS | supply | supply and ground |
| VOUT | input | the regulated output |
| REF | input | the bound, VrefL or VrefH |
| IBIAS | input | bias current sunk from a diode-connected lvt PMOS of the bias reference, which scales it up by four |
| ONA, ONB | input | powers the half up |
| AZA, AZB | input | auto-zero: the input plate on REF, N1 shorted from gate to drain, P1's gate on VBP and N2's gate on Z |
| ARMA, ARMB | input | puts VOUT on the input plate |
| ENA, ENB | input | lets the half's decision through |
| OUT | output | high while VOUT lies below REF, as the enabled halves decide |
| OUTB | output | the inverse of OUT, high while VOUT lies above REF |

The VrefL comparator's event is OUT rising and the VrefH comparator's is OUTB rising. All control inputs are in the VIN domain, and the benches drive them from ideal sources until the control cell exists.

## Circuit

### A half

The input plate P sits on REF through a transmission gate until ARM moves it to VOUT through another. Two sampling capacitors hang from P, C1 onto XN, the gate of the NMOS N1, and C2 onto XP, the gate of the PMOS P1. N1 and P1 share their drain, Y. During auto-zero XN is shorted to Y, so N1 carries what P1 gives, and XP takes VBP from the bias reference, so P1 gives the reference's current. Once armed, a fall of VOUT lowers both gates at once. N1's current falls while P1's rises, and Y rises on their difference, which grows from both sides. A rise of VOUT pulls Y down the same way.

The second stage is auto-zeroed in the same way. C3 carries Y's movement onto WN, the gate of the NMOS N2, whose drain Z is pulled up by P2, one unit of P1 with its gate on VBP. During auto-zero WN is shorted to Z, so that N2 carries P2's current with Z at its own gate voltage, and C3 keeps the difference between Y and WN when auto-zero ends. N2 then outdraws P2 again where Y crosses its auto-zero level, at every corner and VIN. What remains is the OUT gate's own threshold, some 0.3 V above Z's auto-zero level at VIN 1.8 V, which reaches VOUT through the gain of both stages, and the charge that the switches leave on WN and XN when auto-zero ends (section "Trip"). Z is therefore high while VOUT lies above the stored REF level, and it falls fast when VOUT falls through it. While VOUT lies above REF, Y rests low and N2 is off, so that the VrefL comparator's second stage draws nothing at rest. The VrefH comparator rests with Y high, and its P2 then carries one unit's current. The power gate of each half is an NMOS footer under N1 and N2. With it open, P1 and P2 pull Y and Z up and the half draws only leakage.

XN's reset switch is a T-switch of two transmission gates of plain devices in series, from XN to a middle node M and from M to Y. While it is open a third gate holds M on R, the reference's copy of Y's auto-zero level, so the device next to XN has about XN's own stored level on its far side and a gate driven beyond the rails. XP's switch is two transmission gates in series to VBP, which is the level XP stores. WN's switch is a T-switch of the same kind to Z, with its middle held on R while open. WN follows Y by hundreds of millivolts, so the gate next to WN is drawn at L 0.5 um, where its leakage over an interleave period moves the threshold by a small fraction of a millivolt. No lvt device has a terminal on XN, XP or WN. After a droop that held VOUT 0.3 V below REF for 300 ns at ff_hot, the threshold moves by a fraction of a millivolt (section "Threshold hold").

### Bias reference

The reference sets VBP so that a replica of a half's first stage at auto-zero carries the target current. The replica is one unit of P1 with its gate on VBP, whose drain R is held by a diode of long NMOS devices sized to sit at N1's gate voltage at the stage current. The replica's PMOS thus sees the same gate and drain voltages as P1 at the end of auto-zero, and the short-channel P1's dependence on its drain voltage no longer sets the stage current.

IBIAS is sunk from a diode of two lvt PMOS in series, and a copy four times as wide puts four times IBIAS into a second long NMOS diode, whose voltage RT is the target. A pseudo-differential pair of long NMOS stacks compares R with RT, and an lvt PMOS mirror turns the difference into VBP, which falls while the replica carries less than the target. The long devices follow their drain voltages little. At IBIAS 250 nA the VrefL stage carried 3.64 uA at ss_cold, VIN 1.2 V and 4.38 uA at ff_hot, VIN 1.8 V at the end of auto-zero, against a target of 4 uA (`probe_low_ss_cold_vin1.2.sp` and `probe_low_ff_hot_vin1.8.sp` in `studies/ct_comparator_second/`). VBP carries an lvt MOS capacitor of 10 um by 10 um. Only the starved P2s and the auto-zeroing half draw on VBP, and an armed half keeps its own copy of VBP on C2, so a disturbance of VBP does not move an armed half's threshold.

With IBIAS at zero the reference has no defined operating point, VBP may fall and P1 then carries tens of microamperes. The bias cell must not be left off while the comparators are powered.

### Decision

The two halves' decisions are combined in one gate, OUT = NOT((ZA OR NOT ENA) AND (ZB OR NOT ENB)), so that a half counts only while it is enabled, and an inverter makes OUTB. In each branch of the gate the Z input is next to OUT. A falling Z lifts OUT through two PMOS in series, drawn three times as wide as the gate's NMOS of 0.42 um. They load Z less than the 0.84 um and 1.68 um that the gate had before the second stage was auto-zeroed.

## Control sequence

A half is powered and auto-zeroed for 150 ns, armed, enabled, and then watches alone until the other half has taken over. The other half follows half a period later. The table gives one interleave period T from the moment A is powered. The cycle bench and `make characterise` run it with T of 4 us, since the threshold moves by less than 0.1 mV over a 4 us period at ff_hot (section "Threshold hold") and the longer period halves the share of the hand-overs.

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

`comparator.size(tables, bound)` reads the widths from the tables at tt, 27 C, from each bound's stage current and gm/ID targets. N1 and P1 are at L 0.15 um. P1 is drawn in units of at least 0.42 um, the reference's replica is one unit and P2 one or more. The replica's diode is an NMOS at L 1 um whose width is set from the table to carry the unit current at N1's gate voltage, drawn as a stack of minimum-width devices where it would be narrower than 0.42 um. C3 is sized from the tables to carry 97% of Y's movement onto WN, against N2's gate and the overlaps of its switch.

| Device | VrefL (`low`) | VrefH (`high`) |
|---|---|---|
| sized bias, IBIAS | 250 nA | 112.5 nA |
| stage current at the sized bias | 4 uA | 0.9 uA |
| N1, `nfet_01v8` | gm/ID 14, W 0.56 um, L 0.15 um | gm/ID 18, W 0.48 um, L 0.15 um |
| P1, `pfet_01v8` | gm/ID 12, 4 units of W 0.46 um, L 0.15 um | gm/ID 14, 2 units of W 0.48 um, L 0.15 um |
| N2, `nfet_01v8` | W 0.42 um, L 0.15 um | W 0.42 um, L 0.15 um |
| P2, `pfet_01v8` | one unit of P1 | one unit of P1 |
| replica and target diodes, `nfet_01v8` | 2 in series, W 0.47 um, L 1 um | 2 in series, W 0.57 um, L 1 um |
| IBIAS mirror, `pfet_01v8_lvt` | 2 in series, W 0.84 um, L 1 um, copy four wide | the same |
| comparing pair, `nfet_01v8` | 4 in series, W 0.42 um, L 1 um | the same |
| its mirror, `pfet_01v8_lvt` | 2 in series, W 0.84 um, L 1 um | the same |
| C1, C2 | 200 fF each, one `cap_mim_m3_1` of 9.85 um | the same |
| C3 | 20 fF, one `cap_mim_m3_1` of 3.04 um | 19 fF, 2.96 um |
| reset and plate switches | W 0.42 um, L 0.15 um, the plate's PMOS lvt at L 0.35 um, the gate next to WN at L 0.5 um | the same |
| OUT gate | NMOS W 0.42 um, PMOS W 1.26 um, L 0.15 um | the same |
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
| `trip.sp` | A auto-zeroed and armed with VOUT 25 mV inside the bound, VOUT then ramping out through REF at 10 mV/us to 25 mV outside | `trip_v`, VOUT less REF where OUT crosses VIN/2 |
| `shift.sp`, as `step` and `hold` | the trip ramp twice, at once and after an excursion of design review T2: 300 ns at 0.3 V below REF (`step`), or one interleave period at 25 mV below REF (`hold`), each followed by VOUT back 25 mV inside | `trip_v`, `threshold_shift_v`, the second trip less the first |

The delay runs from VOUT crossing REF to OUT crossing VIN/2. OUT and OUTB drive no load in any bench, and the netlist draws no drain areas, so OUT carries only the cell's own OUTB inverter. The VrefH delays are taken at OUT as well, one inverter ahead of OUTB, the VrefH event output. The resting current is taken with VOUT 25 mV inside the bound. The trip ramp takes about 2.5 us to reach REF, so its figure includes the drift of a half over most of its watch, and the decision's delay at 10 mV/us adds at most about 0.1 mV. `make characterise` runs the delay, trip and hand-over benches at every point and every bias of both bounds, the cycle bench at ff_hot, VIN 1.8 V, the hold excursion at ff_hot and the step excursion at ff_hot and ss_cold, both VIN ends, at every bias. It then runs the trip bench and the VrefL delay bench at 20 mV/ns under the kit's mismatch, 40 seeds each at ss_cold and ss_hot, VIN 1.2 V, at the biases that the solver has chosen, VrefL's sized bias and VrefH's least (section "Mismatch"). A mismatch deck loads the process's `_mm` section of the model library and sets its seed with `setseed` followed by `reset`, since ngspice draws the mismatch again with the seed only then. The figures are in `tables/ct_comparator.yaml` and `build/dldo10m/ct_comparator.json`, and section "Results" gives them.

Each run leaves its folder under `build/characterise/ct_comparator/`, named after the run, such as `delay_low_tt_hot_1.8_250n`. The folder holds the rendered deck `bench.sp`, its `.spiceinit` and the ngspice output `bench.out`. The deck names the PDK's model library and the built comparator netlist by absolute path and carries the bias and supply values, and the `.spiceinit` selects ngspice's HSPICE compatibility mode, which a deck cannot set for itself. A deck therefore runs as it stands, against the netlist that is built at the time.

```
cd build/characterise/ct_comparator/delay_low_tt_hot_1.8_250n && ngspice -b bench.sp
```

`kealdosizer characterise --spec PATH` runs the delay and trip benches only at the corner points of a specification that the table lacks, at every bias of both bounds, and writes `build/NAME/ct_comparator.yaml`, the committed table with them added and marked `added_for_spec`. `make characterise` writes the table afresh without them. The table is not interpolated between VIN ends. At tt_hot every delay of both cells at VIN 1.4 V, at every bias and slope, lies between those at the VIN ends (`tests/test_characterise.py`). The cell before its second stage was auto-zeroed decided faster at VIN 1.4 V than at either end on one of them.

## Results

The figures in this section come from one run of `kealdosizer characterise --jobs 8`, the command that `make characterise` runs after the build, 680 runs in 47 min on 8 cores with an interleave period of 4 us. The tables are generated from `tables/ct_comparator.yaml` of that run by `kealdosizer.characterise.result_tables`, `shift_table` and `mismatch_table`, and `tests/test_documents.py` holds this page to them. Delays are at 20 mV/ns unless named otherwise, and the resting current is taken with VOUT 25 mV inside the bound. Every bench runs at every bias of each bound.

### VrefL

At 250 nA, the sized bias and the bias that the solver chooses, a stage current of 4 uA:

| Corner | VIN | Falling, 5 mV/ns | Falling, 20 mV/ns | Falling, 50 mV/ns | Rising, 20 mV/ns | Resting current | Trip |
|---|---|---|---|---|---|---|---|
| tt_cold | 1.2 V | 1.92 ns | 1.16 ns | 0.88 ns | 2.00 ns | 6.70 uA | -1.11 mV |
| tt_cold | 1.8 V | 1.55 ns | 1.03 ns | 0.79 ns | 2.38 ns | 7.16 uA | -0.02 mV |
| tt_hot | 1.2 V | 1.66 ns | 1.15 ns | 0.89 ns | 2.25 ns | 7.19 uA | +0.26 mV |
| tt_hot | 1.8 V | 1.69 ns | 1.09 ns | 0.82 ns | 2.84 ns | 7.50 uA | -0.04 mV |
| ss_cold | 1.2 V | 2.15 ns | 1.37 ns | 1.09 ns | 2.37 ns | 6.43 uA | -1.46 mV |
| ss_cold | 1.8 V | 1.81 ns | 1.26 ns | 0.98 ns | 2.84 ns | 6.92 uA | -0.09 mV |
| ss_hot | 1.2 V | 1.92 ns | 1.33 ns | 1.04 ns | 2.53 ns | 6.96 uA | +0.03 mV |
| ss_hot | 1.8 V | 1.86 ns | 1.26 ns | 0.97 ns | 3.16 ns | 7.26 uA | +0.06 mV |
| ff_cold | 1.2 V | 1.74 ns | 1.02 ns | 0.75 ns | 1.62 ns | 6.94 uA | -1.01 mV |
| ff_cold | 1.8 V | 1.41 ns | 0.90 ns | 0.67 ns | 1.95 ns | 7.36 uA | -0.13 mV |
| ff_hot | 1.2 V | 1.39 ns | 1.00 ns | 0.77 ns | 1.93 ns | 7.50 uA | +0.67 mV |
| ff_hot | 1.8 V | 1.51 ns | 0.97 ns | 0.71 ns | 2.49 ns | 8.02 uA | +0.32 mV |

With OUT unloaded, the falling decision, the VrefL event, takes 0.90 ns to 1.37 ns, within 1.5 ns at every point and within 1.2 ns at eight of the 12. ss_cold at VIN 1.2 V binds, at 1.372 ns, and no ss point reaches 1.2 ns. With the input of one standard-cell inverter on OUT, the ss_cold, VIN 1.2 V point decides later than 1.5 ns (a run of the delay deck with that load, not kept in the project). Coming back, with P2 one unit against N2, Z rises in 1.62 ns to 3.16 ns.

| IBIAS | Worst falling | Its point | Worst rising | Its point | Trip | Current over a period, ff_hot, VIN 1.8 V |
|---|---|---|---|---|---|---|
| 125 nA | 1.669 ns | ss_hot, VIN 1.2 V | 5.838 ns | ss_hot, VIN 1.8 V | -1.35 mV to +0.98 mV | 4.59 uA |
| 187.5 nA | 1.471 ns | ss_cold, VIN 1.2 V | 4.057 ns | ss_hot, VIN 1.8 V | -1.40 mV to +0.82 mV | 6.60 uA |
| 250 nA | 1.372 ns | ss_cold, VIN 1.2 V | 3.157 ns | ss_hot, VIN 1.8 V | -1.46 mV to +0.67 mV | 8.62 uA |
| 375 nA | 1.281 ns | ss_cold, VIN 1.2 V | 2.246 ns | ss_hot, VIN 1.8 V | -1.62 mV to +0.40 mV | 12.66 uA |

The delay falls slowly with current, since the devices' capacitance grows with their current at fixed gm/ID (section "How the form was found"). At 250 nA the VrefL pair fits its 9 uA share of the budget, and at 375 nA it does not.

### VrefH

The VrefH event is the rising decision. At 56.25 nA, the bias that the solver chooses and half the sized bias, a stage current of 0.45 uA:

| Corner | VIN | Rising, 5 mV/ns | Rising, 20 mV/ns | Rising, 50 mV/ns | Falling, 20 mV/ns | Resting current | Trip |
|---|---|---|---|---|---|---|---|
| tt_cold | 1.2 V | 7.67 ns | 7.63 ns | 7.37 ns | 2.27 ns | 1.46 uA | -0.01 mV |
| tt_cold | 1.8 V | 9.55 ns | 9.56 ns | 9.31 ns | 2.06 ns | 1.62 uA | +0.57 mV |
| tt_hot | 1.2 V | 9.11 ns | 8.81 ns | 8.50 ns | 2.49 ns | 1.54 uA | +0.81 mV |
| tt_hot | 1.8 V | 12.37 ns | 12.19 ns | 11.92 ns | 2.46 ns | 1.67 uA | +1.09 mV |
| ss_cold | 1.2 V | 9.06 ns | 8.77 ns | 8.45 ns | 2.56 ns | 1.34 uA | +0.16 mV |
| ss_cold | 1.8 V | 10.63 ns | 10.43 ns | 10.09 ns | 2.32 ns | 1.53 uA | +0.32 mV |
| ss_hot | 1.2 V | 10.03 ns | 9.52 ns | 9.12 ns | 2.75 ns | 1.44 uA | +0.60 mV |
| ss_hot | 1.8 V | 13.04 ns | 12.69 ns | 12.32 ns | 2.67 ns | 1.57 uA | +0.54 mV |
| ff_cold | 1.2 V | 6.19 ns | 6.44 ns | 6.27 ns | 2.02 ns | 1.61 uA | -0.21 mV |
| ff_cold | 1.8 V | 8.43 ns | 8.76 ns | 8.63 ns | 1.86 ns | 1.75 uA | +0.58 mV |
| ff_hot | 1.2 V | 8.12 ns | 8.09 ns | 7.91 ns | 2.20 ns | 1.74 uA | +1.28 mV |
| ff_hot | 1.8 V | 11.55 ns | 11.65 ns | 11.52 ns | 2.24 ns | 2.03 uA | +2.04 mV |

| IBIAS | Worst rising | Its point | Worst falling | Its point | Trip | Current over a period, ff_hot, VIN 1.8 V |
|---|---|---|---|---|---|---|
| 56.25 nA | 12.690 ns | ss_hot, VIN 1.8 V | 2.748 ns | ss_hot, VIN 1.2 V | -0.21 mV to +2.04 mV | 2.16 uA |
| 84.38 nA | 8.718 ns | ss_hot, VIN 1.8 V | 2.270 ns | ss_hot, VIN 1.2 V | -0.37 mV to +1.72 mV | 3.00 uA |
| 112.5 nA | 6.698 ns | ss_hot, VIN 1.8 V | 1.993 ns | ss_hot, VIN 1.2 V | -0.48 mV to +1.50 mV | 3.84 uA |
| 168.8 nA | 4.646 ns | ss_hot, VIN 1.8 V | 1.675 ns | ss_hot, VIN 1.2 V | -0.64 mV to +1.20 mV | 5.49 uA |

Z rises on P2 alone, one unit at the starved bias, so the VrefH cell decides its own event three to five times more slowly than a falling VOUT. The solver takes the least VrefH bias that decides at every point, since only recovery and the opposite-bound margin see the VrefH delay. Both pairs at the solver's biases draw 8.62 uA and 2.16 uA over a period at ff_hot, VIN 1.8 V, 10.78 uA together against the 12 uA of the budget (Sizing results of dldo10m, section "Sizes").

### Trip

Each bound trips within 3 mV of its reference at every point and bias, VrefL between -1.62 mV and +0.98 mV and VrefH between -0.64 mV and +2.04 mV. The first form's second stage, which was not auto-zeroed, put the VrefH trip 8.0 mV above its reference at ff_hot, VIN 1.8 V in the same trip bench at 56.25 nA, and the VrefL trip 4.3 mV below at ss_cold, VIN 1.2 V at 250 nA (study `studies/ct_comparator_trip`, section "Results"). The largest error left is VrefH's at ff_hot, VIN 1.8 V. There the OUT gate switches with Z some 0.34 V above Z's auto-zero level, which the gain of both stages refers to VOUT, less the charge that the switch next to WN leaves there when auto-zero ends. At VIN 1.2 V the OUT gate's threshold lies below Z's auto-zero level, and the trips lie below REF.

The loop model takes each point's trip at the bias it runs, moved outward by the bound's largest shift of section "Threshold hold" (Loop model, section "What the model leaves out").

### Threshold hold

Design review T2 allows the threshold to move by at most 3 mV. The shift bench measures the trip at once and again after the excursion, at every bias. At the biases that the solver runs:

| Bench | Point | VrefL, 250 nA | VrefH, 56.25 nA |
|---|---|---|---|
| step, 300 ns at 0.3 V below REF | ss_cold, VIN 1.2 V | -0.002 mV | -0.002 mV |
| step, 300 ns at 0.3 V below REF | ss_cold, VIN 1.8 V | -0.002 mV | -0.003 mV |
| hold, 4 us at 25 mV below REF | ff_hot, VIN 1.2 V | -0.075 mV | -0.019 mV |
| hold, 4 us at 25 mV below REF | ff_hot, VIN 1.8 V | -0.017 mV | -0.005 mV |
| step, 300 ns at 0.3 V below REF | ff_hot, VIN 1.2 V | -0.004 mV | -0.012 mV |
| step, 300 ns at 0.3 V below REF | ff_hot, VIN 1.8 V | -0.013 mV | -0.009 mV |

The largest shift at any bias is -0.082 mV, VrefL at 125 nA after the hold at ff_hot, VIN 1.2 V. WN swings with Y by hundreds of millivolts, and with short devices next to it the push-pull trial below moved the threshold by -3.7 mV over the hold and -19 mV after the step at ff_hot, VIN 1.8 V.

### Mismatch

The trip and the VrefL falling delay under the kit's mismatch, 40 seeds each at ss with VIN 1.2 V:

| Bound | Figure | Point | Samples | Mean | Sigma | Worst sample |
|---|---|---|---|---|---|---|
| VrefL, 250 nA | trip | ss_cold, VIN 1.2 V | 40 | -1.547 mV | 0.326 mV | -2.251 mV (seed 4) |
| VrefH, 56.25 nA | trip | ss_cold, VIN 1.2 V | 40 | +0.165 mV | 0.425 mV | +1.156 mV (seed 36) |
| VrefL, 250 nA | falling delay, 20 mV/ns | ss_cold, VIN 1.2 V | 40 | +1.424 ns | 0.170 ns | +1.925 ns (seed 24) |
| VrefL, 250 nA | trip | ss_hot, VIN 1.2 V | 40 | -0.014 mV | 0.306 mV | +0.723 mV (seed 19) |
| VrefH, 56.25 nA | trip | ss_hot, VIN 1.2 V | 40 | +0.593 mV | 0.280 mV | +1.241 mV (seed 36) |
| VrefL, 250 nA | falling delay, 20 mV/ns | ss_hot, VIN 1.2 V | 40 | +1.350 ns | 0.129 ns | +1.694 ns (seed 24) |

Both bounds keep their trips within 3 mV in every sample. Auto-zero removes the offset of both stages, and what remains is the spread of the charge that the switches leave behind and of the OUT gate's threshold over the stages' gain. The falling delay spreads more, and with OUT unloaded 14 of the 80 samples decide later than 1.5 ns (`build/dldo10m/ct_comparator.json`), the slowest in 1.925 ns at ss_cold. With the input of one standard-cell inverter on OUT, every sample at ss_cold, VIN 1.2 V decided later than 1.5 ns in a mismatch run of that loaded deck, not kept in the project. The clocked comparator's offset is not simulated.

### Hand-over

The hand-over bench runs A, then B, then A again, with VOUT held 5 mV outside or inside the bound, and OUT must keep the one decision through both hand-overs. Both cells decided rightly at all 24 runs of each bias, 192 runs in all.

The hand-over and cycle benches start from the operating point with both halves auto-zeroed, as after a start-up long enough to settle them, and no bench follows a start-up from power-up. In an earlier bench that started B without a first auto-zero, B's first auto-zero moved VBP by about 50 mV at ss_cold, VIN 1.2 V and at ff_hot, VIN 1.8 V, B then stored XP 75 mV to 120 mV off and decided falsely with VOUT 5 mV inside the bound. The control must therefore auto-zero both halves at start-up until XP has settled on VBP, which takes longer than one auto-zero. In runs not kept in the project, a start-up auto-zero of 300 ns after a VIN ramp failed at VIN 1.2 V and -40 C, where the VrefH cell's VBP sits so low that XP's reset switch to it barely conducts and XP is still far from VBP when auto-zero ends. The length that suffices at every point is not measured.

## How the form was found

| Form | Falling decision at 20 mV/ns | Current at ff_hot, VIN 1.8 V | Source |
|---|---|---|---|
| first form, class A stages | 3.18 ns to 4.04 ns over the 12 points | 4 uA resting, one half armed | one run of `make characterise` on that form |
| push-pull trials recorded with the third revision of the architecture | about 2.1 ns to 2.2 ns at ss_hot, and 2.9 ns at ff_cold, VIN 1.2 V | 3.4 uA resting | transistor-level trials whose decks are not in the project |
| the same trials at a higher bias | 1.3 ns to 1.5 ns at ss_hot | 8.9 uA resting | the same |
| this form before its second stage was auto-zeroed, VrefL at 250 nA | 0.72 ns to 1.50 ns over the 12 points | 7.98 uA resting, 8.79 uA over a 4 us period | one run of `make characterise` on that cell |
| this form, VrefL at 250 nA | 0.90 ns to 1.37 ns over the 12 points | 8.02 uA resting, 8.62 uA over a 4 us period | one run of the characterisation on this form (section "Results") |

The first form, a pair of halves each with C1 onto a class-A NMOS common-source stage with an lvt PMOS current-source load, a second class-A stage and an inverter, decided a falling VOUT at 20 mV/ns in 3.18 ns to 4.04 ns over the 12 points at a bias that held its resting current to 4 uA at ff_hot, VIN 1.8 V, and four times that bias only reached 2.94 ns to 3.17 ns, since each stage slews on its fixed current. Its stored threshold moved by 0.35 V to 0.45 V after a -0.6 V step at ff_hot through an lvt PMOS beside the NMOS reset switch (one run of `make characterise` on that form). It was replaced because neither figure could be brought to its limit.

The push-pull stage takes its speed from both devices at once, and its current rises with the input instead of staying fixed. Its delay is set by the capacitance on Y over the stage's transconductance, and both grow with the devices' width at fixed gm/ID, so a larger current buys little and denser devices buy more. In trial runs of the trace deck at ss_hot, VIN 1.2 V, gm/ID of 18 for N1 and 13 for P1 at 6 uA decided in 1.59 ns, 16 and 13 at 4 uA in 1.28 ns and at 4.5 uA in 1.33 ns, and 15 and 12 at 4 uA in 1.14 ns. These ran with an earlier second stage, one unit of P2 against an N2 of 0.84 um, and their netlists were not kept. That second stage put the trip of Z well below Y's auto-zero level (section "A half"), and the chosen one costs about 0.3 ns at ss_hot, most of it in Z's fall on an N2 of 0.42 um. An N2 of 0.84 um against six units of P2 keeps the trip and pulls Z down harder. In trial runs it decided in 1.35 ns at ss_hot and 1.40 ns at ss_cold, both at VIN 1.2 V, but drew 8.99 uA over a 4 us period at ff_hot, VIN 1.8 V, at the edge of the 9 uA, so it was not taken.

The second stage took four forms (study `studies/ct_comparator_trip`). Before it was auto-zeroed, N2 sat on Y and had to outdraw P2 at a level that its own sizes set, and that level moved with corner and VIN against Y's auto-zero level, so that the VrefH trip lay 8.0 mV above its reference at ff_hot, VIN 1.8 V and the VrefL trip 4.3 mV below at ss_cold, VIN 1.2 V, and VrefH decided wrongly in the hand-over bench 5 mV above its reference at ff_hot. An N2 scaled from N1 against units of P1, so that it balances where N1 did, still left the OUT gate's threshold over the gain of both stages, 3.5 mV for VrefL and 4.4 mV for VrefH at ff_hot, VIN 1.8 V. A push-pull second stage, with C3 onto N2 and C4 onto P2 and both auto-zeroed, tripped within 2 mV at all 24 points at the solver's biases in trial runs, but P2's gate stored near VIN rose above VIN with Y, whose swing at rest is some 0.3 V, and the forward-biased junction moved the VrefH threshold by -3.7 mV over the hold and -19 mV after the step at ff_hot, VIN 1.8 V. The chosen stage auto-zeroes N2 alone, whose gate stays inside the rails, and takes P2 from VBP. Its VrefL falling decision at ss_cold, VIN 1.2 V came down from 1.50 ns to 1.37 ns, since P2 is one unit instead of three and N1 was sized at gm/ID 14 instead of 15, and its VrefL return on a rising VOUT slowed from 1.68 ns to 3.16 ns at worst.

The VrefH pair stays slow on its own event, 6.44 ns to 12.69 ns at 56.25 nA, since Z rises on one starved unit of P2. A boost that raises P2's current during an event must raise N2's with it, or it moves the stage's balance (design review U4). The boosted trial draws N2 and P2 eight times wider and stands in for such a boost switched fully on. It decided a rising VOUT in 5.83 ns at ss_hot, VIN 1.8 V against 12.69 ns, tripped 4.2 mV above VrefH at ff_hot, VIN 1.8 V, since the wider N2 loads C3 and lowers the second stage's gain, and would draw P2's eight units at rest while the boost is held. In the loop model with law (g) on the sized stage and every VrefH rising delay fixed, the least opposite-bound margin over the delay sweep was -73.5 mV at 15 ns, -67.7 mV at 5 ns and -40.5 mV at 1 ns, against -73.3 mV with the measured delays. These were single runs of `solver.judge` from Python on the committed table with the VrefH rising delays replaced, not kept as a script. A boost to about 5 ns buys some 6 mV there, and even a 1 ns pair leaves the row unmet, so the boost is left to the coarse law that the new study chooses (pending row `plan:cell:ct_comparator:high_boost`).

The reference took three forms. A replica whose current a short NMOS mirrored into an lvt mirror set the stage current by the mirror's drain voltage, which lay between 0.29 V and 1.30 V where the replica's lay at 0.55 V to 0.84 V (`probe_mirror_*.sp`). At IBIAS 1 uA the first stage then carried between about 4 uA and 12 uA at auto-zero over the corners, and the mirror, not the stage, set both the current at ff_hot and the speed elsewhere. N1 at L 0.5 um shrank the NMOS mirror's error but decided in 3.10 ns at ss_hot, VIN 1.2 V, against 1.98 ns at L 0.15 um (`delay_long_input_ss_hot_vin1.2.sp`). A replica at N1's own density, compared with a target diode through long devices, matched the stage, but at gm/ID 16 a replica unit carried 2 uA, and the cell rested at 10.3 uA at ff_hot while deciding in 1.15 ns at ss_hot. The replica's diode is therefore a long NMOS at N1's gate voltage, which lets P1 be drawn in four units and a unit carry 1 uA. With the long devices the stage current per IBIAS came within 10% of its target at the two points probed (section "Bias reference").

The reset switches are plain devices in T-switches and stacks. The first form's lvt PMOS beside the reset switch leaked into X with VOUT far below the bound, and an NMOS alone does not close at ss and VIN 1.2 V. Transmission gates of plain devices close there slowly, which 150 ns of auto-zero allows, and their middle node held at the stored level keeps the open switch's leakage far below what T2 allows.

## Hand calculations

`kealdosizer.sizing.comparator` gives `hand_delay_s` for the falling decision, `hand_resting_current_a` and `hand_trip_v`, from the device tables and the kit's junction models, at a corner, VIN and bias. `tests/test_ct_comparator.py` compares them with the delay bench at ss_hot, VIN 1.2 V, the current bench at ff_hot, VIN 1.8 V and the trip bench at ss_cold, VIN 1.2 V through `kealdosizer.hand`, which accepts a measured figure strictly between 0.7 and 1.4 times the hand figure.

| Figure | Hand | Simulated | Simulated over hand |
|---|---|---|---|
| Delay, ss_hot, VIN 1.2 V, 20 mV/ns, falling VOUT | 1.10 ns | 1.33 ns | 1.21 |
| Resting current, ff_hot, VIN 1.8 V | 8.05 uA | 8.02 uA | 1.00 |
| Trip, ss_cold, VIN 1.2 V | -2.55 mV | -1.46 mV | 0.57, a listed miss |

The stage current is the IBIAS current times four times the units of P1, as the matched reference sets it. N1's gate voltage at that current is Y's auto-zero level, and P1's gate voltage follows from its current with VIN less that level across it. The second stage at auto-zero carries P2's current with N2's gate at Z, and C3's share onto WN is C3 over C3 and N2's gate with the overlaps of its switch. The delay follows Y through a linear first stage. The ramp drives Y through the transconductances of N1 and P1, each scaled by its sampling capacitor's share of the node, and the stages' output conductance pulls Y back to its auto-zero level from where VOUT held it, 25 mV inside the bound. Y's capacitance is N2's gate through C3, the gate-drain overlaps, the T-switch and the drains' gate-edge junctions, as the netlist draws no diffusion areas. Z then falls on N2's current, which grows exponentially with C3's share of Y from P2's current at Y's auto-zero level, less P2's current, and the OUT gate adds its step delay on its two PMOS in series, with half Z's fall time in quadrature. The resting current is the reference, the first stage carried by its device on the far side of the input, the starved P2 where Z rests low, and the off current of the devices that have VIN across them. The trip is where N2's gate carries P2's current with Z at the OUT gate's threshold, read from the devices' own curves, less the whole channel charge that the switch next to WN leaves there, over C3's share and the first stage's gain.

Over the 12 points at the sized bias and 20 mV/ns the simulated delay lies between 0.70 (ff_hot, VIN 1.8 V) and 1.51 (ss_cold, VIN 1.2 V) times the hand figure, and over every bias and slope of the measured table between 0.46 and 1.86, so 40 of the table's 192 figures of the VrefL cell fall outside the band. The test that holds the whole table to the band is a listed miss. The resting current lies between 0.77 and 1.02 times its hand figure.

The trip is the small difference of larger terms, and the hand figure agrees within the band at 3 of the 24 points at the solver's biases only. At ss_cold, VIN 1.2 V, where the switches inject little, the OUT gate switched with Z at 0.475 V while Z fell on the ramp, against 0.585 V by hand, and the first stage's gain was about 20 against 13. At ff_hot, VIN 1.8 V the switch next to WN left -40 mV there against -16 mV by hand. The comparison is the pending row `plan:case:ct_comparator_trip_by_hand`. These probes were single runs of the trip deck with extra measures, not kept as decks.

The simulated figures at the three test points come from the benches that `tests/test_ct_comparator.py` runs, and the ratios over the 12 points from the table of the characterisation run (section "Results").

## Not covered

The cells have no layout, so nothing here is extracted. Mismatch was run at two ss points at VIN 1.2 V and at one bias of each bound. The benches use an ideal bias current, ideal control signals and a VOUT source of zero impedance, REF is a source where the ladder will be a high-impedance tap that the plate's transmission gates load while switching, and OUT and OUTB drive no load (section "Characterisation"). VIN is held constant in every bench. P1's gate is held on C2 against the input plate, not against VIN, so a change of VIN after auto-zero acts on the first stage like an input and moves the trip by a large share of the change. In runs not kept in the project, a VIN step of 100 mV in 10 ns with VOUT resting inside the bound fired a false event, and with IBIAS switched on while the halves are powered both cells decided wrongly in their first watch. The hand calculations of the delay cover the VrefL cell only. Start-up with the CT comparators held in reset is the control's (case S2).
