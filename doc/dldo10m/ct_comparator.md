# CT comparator

`ct_comparator` is the continuous-time comparator of one deadzone bound. It holds two auto-zeroed comparators, A and B, that take turns, so that one of them always watches VOUT while the other is powered down and then auto-zeroed for its next turn, as in the charge-pump DLDO paper (section III). The same cell serves VrefL and VrefH. `kealdosizer.netlist.ct_comparator` writes it into `build/dldo10m/netlist/ct_comparator.spice` from the sizes that `kealdosizer.sizing.comparator` works out from the device tables. It has no layout yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| VIN, VSS | supply | supply and ground |
| VOUT | input | the regulated output |
| REF | input | the bound, VrefL or VrefH |
| IBIAS | input | bias current sunk from a diode-connected lvt PMOS, one load unit wide |
| ONA, ONB | input | powers the half up |
| AZA, AZB | input | auto-zero: C1's input plate on REF and the first stage shorted from input to output |
| ARMA, ARMB | input | puts VOUT on C1's input plate |
| ENA, ENB | input | lets the half's decision through |
| OUT | output | high while VOUT lies below REF, as the enabled half decides |
| OUTB | output | the inverse of OUT, high while VOUT lies above REF |

The VrefL comparator's event is OUT and the VrefH comparator's is OUTB. All control inputs are in the VIN domain. The benches drive them from ideal sources until the control cell exists.

## Circuit

Each half has a sampling capacitor C1 of 200 fF (one MIM unit) from a plate P to the input X of a common-source NMOS stage with an lvt PMOS current-source load. Its output Y drives a second common-source stage whose load carries twice the first's current, so that Z rests high and the inverter that follows draws no current between events. During auto-zero P sits on REF through a transmission gate and X is shorted to Y, so X settles where the first stage carries its load current. Arming moves P from REF to VOUT, so X then follows VOUT less REF, scaled by C1 over all the capacitance at X (0.946 to 0.948 measured). The reset switch on X is an NMOS with a half-width dummy, with an lvt PMOS beside it. At VIN 1.2 V and ss an NMOS alone does not close with X near 0.8 V, and a plain PMOS does not either.

The power gate of each half is an NMOS footer under both stages. The loads stay biased while a half is off and pull Y and Z up, so powering a half up or down leaves the shared bias node where it is, except for what the loads' gate-drain capacitance couples into it. Two earlier forms failed here. An lvt header leaked microamperes at ff_hot, and switching the loads' gates moved the bias node by 165 mV when the other half powered up, which shifted the running half's threshold and gave false decisions. With the footer and 0.8 pF on the bias node, trial runs of the hand-over bench showed a half powering down lifting the bias node by 4 mV through its loads. The 0.32 uA of the reference took a few hundred nanoseconds to bring it back, and the running half's threshold moved by about 4 mV meanwhile, enough to lose its decision with VOUT 5 mV outside the bound at 4 of the 12 points. The bias node therefore carries about 4 pF, five lvt MOS capacitors of 10 um by 10 um, some 500 um2. The two decisions are combined as (ENA and DA) or (ENB and DB) in NAND gates, so a half's decision counts only once it has been enabled a few nanoseconds after arming.

## Sizing

`comparator.size` takes the stage current and gm/ID targets and reads the widths from the tables at tt, 27 C.

| Device | Target | Size |
|---|---|---|
| input NMOS of each stage (`nfet_01v8`) | gm/ID 15 at 2.4 uA, VDS 0.4 V | W 0.98 um, L 0.5 um |
| load unit (`pfet_01v8_lvt`) | gm/ID 10 at 2.4 uA over eight units, VDS 0.3 V | W 0.46 um, L 1 um, 8 units in the first stage and 16 in the second |
| bias reference | one load unit | W 0.46 um, L 1 um |
| C1 | 200 fF at the kit's nominal capacitance | one `cap_mim_m3_1` of 9.85 um |

The bias current is the stage current over the eight units. The characterisation then sets the bias from the quiescent budget, as below, so the stage current in use is eight times that bias.

## Characterisation

`make characterise` runs the benches in `benches/dldo10m/ct_comparator/`, each a plain ngspice deck, one thread and one run folder a run under `build/characterise/ct_comparator/`. It writes `build/dldo10m/ct_comparator.json` and the measured table `tables/ct_comparator.yaml`, which the loop model reads. All figures below come from one run of `make characterise` on the 8-core development machine, which took 5 min 12 s.

Each run leaves its folder under `build/characterise/ct_comparator/`, named after the run, such as `delay_tt_hot_1.8`. The folder holds the rendered deck `bench.sp`, its `.spiceinit` and the ngspice output `bench.out`. The deck names the PDK's model library and the built comparator netlist by absolute path and carries the bias and supply values, and the `.spiceinit` selects ngspice's HSPICE compatibility mode, which a deck cannot set for itself. A deck therefore runs as it stands, against the netlist that is built at the time.

```
cd build/characterise/ct_comparator/delay_tt_hot_1.8 && ngspice -b bench.sp
```

`kealdosizer characterise --spec PATH` runs the delay bench only at the corner points of a specification that the table lacks, at the table's own bias, and adds them to `tables/ct_comparator.yaml` marked `added_for_spec`. `make characterise` writes the table afresh without them. At tt_hot the worse-edge delay at VIN 1.4 V (5.81, 3.58 and 2.77 ns at 5, 20 and 50 mV/ns, from `tests/test_characterise.py`) lies below the figures at both 1.2 V and 1.8 V, because the worse edge changes from falling to rising between 1.4 V and 1.8 V, so the table is not interpolated between VIN ends.

The bias current is an ideal source in the benches. It is set once from the budget of 8 uA for two active comparators: at ff, 125 C and VIN 1.8 V, the resting current of a cell with one half armed is 4 uA at a bias of 319.5 nA, interpolated between runs at 0.1 to 0.6 uA. That bias is then used at every corner, as a bias cell held within 1.3 to 1 over the corners (Architecture of dldo10m, section "Budgets") would give at most. The bias cell itself is not built.

### Delay

The delay runs from the moment VOUT crosses REF to OUT crossing VIN/2, with VOUT ramping through REF at 5, 20 and 50 mV/ns, falling and rising. The table gives the worse of the two edges.

| Corner | VIN | 5 mV/ns | 20 mV/ns | 50 mV/ns |
|---|---|---|---|---|
| tt_cold | 1.2 V | 5.27 ns | 3.42 ns | 2.72 ns |
| tt_cold | 1.8 V | 5.28 ns | 3.43 ns | 2.55 ns |
| tt_hot | 1.2 V | 5.98 ns | 3.69 ns | 2.88 ns |
| tt_hot | 1.8 V | 5.83 ns | 3.78 ns | 2.84 ns |
| ss_cold | 1.2 V | 5.69 ns | 3.77 ns | 3.06 ns |
| ss_cold | 1.8 V | 5.74 ns | 3.71 ns | 2.79 ns |
| ss_hot | 1.2 V | 6.28 ns | 3.93 ns | 3.11 ns |
| ss_hot | 1.8 V | 6.30 ns | 4.04 ns | 3.08 ns |
| ff_cold | 1.2 V | 4.99 ns | 3.18 ns | 2.48 ns |
| ff_cold | 1.8 V | 4.92 ns | 3.22 ns | 2.38 ns |
| ff_hot | 1.2 V | 5.72 ns | 3.48 ns | 2.67 ns |
| ff_hot | 1.8 V | 5.24 ns | 3.48 ns | 2.61 ns |

The worst delay is 6.30 ns at ss_hot, VIN 1.8 V, 5 mV/ns on a rising VOUT, and 4.04 ns at the same point at 20 mV/ns, about the slope with which VOUT reaches VrefL on the 0.1 to 10 mA edge. Both miss the 1 ns target and the 2 ns that the architecture assumed before the coarse-law study (Architecture of dldo10m, section "Comparator delay"). At these currents Y rises from near VSS to the second stage's threshold only as fast as the ramp on X takes the first stage's current away, and the second stage pulls Z down against twice that current, so the delay is set by the input slope and by current over node capacitance rather than by gain (section "Hand calculations").

Delay against bias current at VIN 1.2 V, 20 mV/ns, worse edge:

| Bias | Resting current, ss_cold | Delay, ss_cold | Resting current, ss_hot | Delay, ss_hot |
|---|---|---|---|---|
| 160 nA | 1.56 uA | 5.01 ns | 1.60 uA | 5.17 ns |
| 319 nA | 3.02 uA | 3.77 ns | 3.09 uA | 3.93 ns |
| 639 nA | 5.91 uA | 3.11 ns | 6.00 uA | 3.24 ns |
| 1278 nA | 11.6 uA | 2.94 ns | 11.7 uA | 3.17 ns |

Beyond twice the budget the delay hardly falls, and at four times it the rising edge at ss_hot decides before the crossing (-2.8 ns at 5 mV/ns), so the auto-zeroed threshold has moved by some 14 mV there. The sweep is for the solver's trade-off and is not a design point.

### Supply current

| Corner | VIN | One half armed | Both halves off |
|---|---|---|---|
| tt_cold | 1.2 V, 1.8 V | 3.08 uA, 3.37 uA | 0.32 uA, 0.32 uA |
| tt_hot | 1.2 V, 1.8 V | 3.19 uA, 3.47 uA | 0.37 uA, 0.43 uA |
| ss_cold | 1.2 V, 1.8 V | 3.02 uA, 3.30 uA | 0.32 uA, 0.32 uA |
| ss_hot | 1.2 V, 1.8 V | 3.09 uA, 3.31 uA | 0.33 uA, 0.35 uA |
| ff_cold | 1.2 V, 1.8 V | 3.14 uA, 3.42 uA | 0.32 uA, 0.32 uA |
| ff_hot | 1.2 V, 1.8 V | 3.44 uA, 4.00 uA | 0.52 uA, 0.86 uA |

The resting current is measured with VOUT 25 mV inside the bound. With both halves off the cell still draws the bias reference, 319.5 nA, and leakage. During a decision the second stage draws its load current as well, and during a hand-over both halves run for about 200 ns.

### Auto-zero and hold

At ff, 125 C with VOUT held 5 mV inside the bound, the threshold after auto-zero lies 2.32 mV (VIN 1.2 V) and 1.42 mV (VIN 1.8 V) off REF, from the reset switch's charge, and it drifts by 0.02 mV or less over a 2 us interleave period. Both are referred to VOUT through the measured ratio from VOUT to X of 0.946 to 0.948.

### Hand-over

A runs, B is powered and auto-zeroed and takes over, then A is powered and auto-zeroed and takes over again, with VOUT held 5 mV inside or 5 mV outside the bound at every corner and both VIN ends. OUT stayed low throughout with VOUT inside and high throughout with VOUT outside at all 12 points, so no decision was missed and none was false. The check starts once A's first decision has been made, since 5 mV from the bound takes a half tens of nanoseconds to decide after it is armed.

### Input steps while armed

With A armed and VOUT stepped by -0.6 V for 200 ns and back, the threshold at ss, -40 C is unchanged. At ff, 125 C, X rises by 0.35 V (VIN 1.2 V) and 0.45 V (VIN 1.8 V) during the step and stays there, still 0.26 V and 0.45 V off 2 us later, so the threshold stays corrupted until the half is next auto-zeroed. While VOUT is far below REF, Y sits at VIN and the lvt PMOS of the reset gate, with its gate at VIN and about 1 V to 1.7 V across it, leaks into X. A step up to VIN leaves the threshold within 1 mV at both corners. The droop of a load step takes VOUT well below VrefL for tens of nanoseconds, so this leakage also acts in normal operation at ff_hot. It is a listed miss. In a trial run of the step bench with the lvt PMOS split into two in series, the shift at ff, 125 C fell to 0.14 V (VIN 1.2 V) and 0.15 V (VIN 1.8 V), which is not enough, and that form was not adopted.

## Hand calculations

`tests/test_ct_comparator.py` reruns the ss_cold delay at 20 mV/ns and the ff_hot current at VIN 1.8 V and compares them with the hand figures of `kealdosizer.sizing.comparator`. These take the device figures from the tables and the junction capacitance from the kit's models. The comparison in `kealdosizer.hand` accepts a measured figure that lies strictly between 0.7 and 1.4 times the hand figure, so a halved or doubled figure fails.

| Figure | Hand | Simulated | Simulated over hand |
|---|---|---|---|
| Resting current, ff_hot, VIN 1.8 V | 4.09 uA | 4.00 uA | 0.98 |
| Delay, ss_cold, VIN 1.2 V, 20 mV/ns, falling VOUT | 3.92 ns | 3.77 ns | 0.96 |

The resting current is the reference's 0.32 uA, the first stage's 3.14 uA and 0.64 uA of leakage. The first stage's load units mirror the reference with VIN across them, since M1 holds Y near VSS, and so carry 23% more than the eight units' share of the bias. The leakage is the off current of the devices that then have VIN across them, mostly the five logic PMOS in the ARM and decision inverters of A, the decision inverter of B and the NAND gate that drives OUT.

The delay is 2.93 ns for Y to rise from M1's saturation edge to the second stage's threshold, 0.40 ns for Z to fall to VIN/2 on twice the stage current and 0.59 ns for the decision inverter and the two NAND gates. Y is slow because the ramp on X takes the first stage's current away gradually, at a rate set by the slope, the coupling through C1 and M1's gm/ID. The node capacitances are the gates and overlaps from the tables and the junctions of the drains. Since the netlist draws no diffusion area or perimeter, only the gate-edge sidewall of each junction counts, as it does in the simulation. Each logic gate's delay is its step delay added in quadrature to half its input's transition time. Wiring is not counted, as the cell has no layout. The same test file holds every point and slope of the measured table to the same band.

The simulated figures come from the benches that `.venv/bin/python -m pytest -q tests/test_ct_comparator.py` ran in `build/characterise/tests`.

## Not covered

The cell has no layout, so nothing here is extracted. Offset from mismatch was not simulated. The benches use an ideal bias current, ideal control signals and a VOUT source of zero impedance, and REF is a source where the ladder will be a high-impedance tap that the transmission gates load while switching. Start-up with the CT comparators held in reset is the control's (case S2).
