# Large-branch turn-off study

This study takes case 1 of the second review of the dldo10m architecture (the large branch's turn-off charge on small load steps) as far as it can go before the coarse pump, slope detector, CT comparators and control exist. It drives the real power stage schematic with a behavioural stand-in for the coarse down path under law (b) of Architecture of dldo10m (section "Coarse law"), the large branch stopped by a slope detector at the VOUT turning point, and shows where VOUT goes after the large branch stops. Case 2 (start-up detection) needs the control and the comparators, and no deck here serves it.

## Decks

| File | Contents |
|---|---|
| `coarse_down.spice` | the stand-in and its measurement, included by both decks |
| `turn_off_tt_hot.sp` | tt, 125 C, VIN 1.8 V |
| `turn_off_ss_cold.sp` | ss, -40 C, VIN 1.2 V |

Each deck runs six transients in one ngspice process with one thread, about 10 s in all. The power stage netlist must be built first.

```
make build
OMP_NUM_THREADS=1 ngspice -b studies/second_review/turn_off_tt_hot.sp
OMP_NUM_THREADS=1 ngspice -b studies/second_review/turn_off_ss_cold.sp
```

## Stand-in

The power stage is `build/dldo10m/netlist/power_stage.spice` with the kit's models (M1 `pfet_01v8_lvt` L 0.35 um, W 640 um, and C_C of 16 MIM units, 20.24 pF at the nominal corner). VOUT carries 100 pF and a load that steps with a 10 ns edge starting at 20 ns. G floats through 1 GOhm from its DC bias, which is found as in the coupling bench by sweeping the gate of a copy of the power stage with VOUT held at 1.0 V until it carries the load before the step. The transient therefore starts with VOUT at 1.0 V and M1 carrying that load.

The coarse down path has three parts.

| Part | Model |
|---|---|
| VrefL comparator | ideal threshold at 0.975 V followed by a 2 ns delay |
| slope detector | ideal comparison of VOUT with a copy through an RC of 1 ns, counted only once the event has started |
| large down branch | 3 mA from G to VSS, switched in 50 ps, fading within about 50 mV of VSS as an NMOS branch would |

The branch starts when the delayed VrefL decision asserts and stops once, a turn-off delay after the slope detector sees VOUT rise above its delayed copy. When the study was run, the architecture gave the CT comparators a 2 ns delay and budgeted 6 pC for a 3 mA branch during a 2 ns turn-off delay, but it gave the slope detector no delay of its own. The study therefore assumes the same 2 ns turn-off delay and brackets it with two cases that no design of this kind can beat. One has no turn-off delay, which leaves only the RC lag. The other has an RC of 10 ps and no delay, which stops the branch at the valley itself.

Each case prints the valley (VOUT where it first stops falling), the M1 channel current there, the branch charge after the valley, the charge that C_C needs to take VOUT from the valley to VrefH, the highest VOUT after the valley, and whether it crosses VrefH (1.025 V).

Not modelled are the small branch, the up path and its VrefH comparator, the fine loop, the bleeder, the sub-threshold detector (the large branch is enabled at both loads, as with `subvt` clear), comparator offset and noise, and the MIM corners (the `ss` run keeps the nominal capacitor). With no up path and no fine loop G holds its charge after the event, so VOUT settles where M1 carries the new load, and the highest VOUT is that settled level.

## Results

`OMP_NUM_THREADS=1 ngspice -b studies/second_review/turn_off_tt_hot.sp` (tt, 125 C, VIN 1.8 V):

| Load step | Slope RC | Turn-off delay | Valley | M1 at the valley | Charge after the valley | Valley to VrefH on C_C | Highest VOUT after the valley | Crosses VrefH |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 mA | 1 ns | 2 ns | 0.940 V | 4.88 mA | 8.12 pC | 1.71 pC | 1.446 V | yes, at 33.5 ns |
| 0.1 to 10 mA | 1 ns | 2 ns | 0.794 V | 9.86 mA | 8.78 pC | 4.68 pC | 1.179 V | yes, at 30.8 ns |
| 1 to 2 mA | 1 ns | none | 0.940 V | 4.88 mA | 2.12 pC | 1.71 pC | 1.180 V | yes, at 33.9 ns |
| 0.1 to 10 mA | 1 ns | none | 0.794 V | 9.86 mA | 2.78 pC | 4.68 pC | 0.915 V | no |
| 1 to 2 mA | 10 ps | none | 0.940 V | 4.88 mA | 0.14 pC | 1.71 pC | 1.090 V | yes, at 35.9 ns |
| 0.1 to 10 mA | 10 ps | none | 0.794 V | 9.86 mA | 0.14 pC | 4.68 pC | 0.822 V | no |

`OMP_NUM_THREADS=1 ngspice -b studies/second_review/turn_off_ss_cold.sp` (ss, -40 C, VIN 1.2 V):

| Load step | Slope RC | Turn-off delay | Valley | M1 at the valley | Charge after the valley | Valley to VrefH on C_C | Highest VOUT after the valley | Crosses VrefH |
|---|---|---|---|---|---|---|---|---|
| 1 to 2 mA | 1 ns | 2 ns | 0.950 V | 4.88 mA | 7.88 pC | 1.51 pC | 1.165 V | yes, at 33.7 ns |
| 0.1 to 10 mA | 1 ns | 2 ns | 0.843 V | 8.98 mA | 8.67 pC | 3.69 pC | 1.040 V | yes, at 30.9 ns |
| 1 to 2 mA | 1 ns | none | 0.950 V | 4.88 mA | 1.88 pC | 1.51 pC | 1.101 V | yes, at 34.0 ns |
| 0.1 to 10 mA | 1 ns | none | 0.843 V | 8.98 mA | 2.68 pC | 3.69 pC | 0.928 V | no |
| 1 to 2 mA | 10 ps | none | 0.950 V | 4.88 mA | 0.14 pC | 1.51 pC | 1.051 V | yes, at 36.6 ns |
| 0.1 to 10 mA | 10 ps | none | 0.843 V | 8.98 mA | 0.13 pC | 3.69 pC | 0.867 V | no |

At ss_cold the 2 ns case drives G down to 27 mV to 75 mV, where the branch current has faded. In the last ss_cold case the branch stops inside the load edge, and VOUT falls again to 0.828 V once the edge has ended.

## Findings

The case holds at both corners. On the 1 to 2 mA step the valley is 0.940 V at tt_hot and 0.950 V at ss_cold, and the large branch moves about 8 pC after it against the 1.5 pC to 1.7 pC that separate the valley from VrefH. VOUT passes VrefH about 2.2 ns after the valley, while the branch is still on, and would settle at 1.446 V at tt_hot. The RC lag alone (about 0.7 ns after the valley) already lets 2.1 pC through and takes VOUT to 1.180 V.

Two results go beyond the case. First, the specification's own 0.1 to 10 mA step also crosses VrefH with a 2 ns turn-off delay, because 8.8 pC after the valley exceeds the 4.7 pC margin (1.179 V at tt_hot, 1.040 V at ss_cold). Second, a stop at the valley itself still leaves VOUT at 1.090 V at tt_hot after the 1 to 2 mA step. While the branch runs, C_C draws most of its 3 mA from VOUT, so at the valley M1 carries 4.88 mA against a 2 mA load, and the charge on G is not the charge at which M1 carries the load. On the full step the valley falls inside the load edge, and the rest of the edge takes up that excess. On a partial step the edge has ended before the valley, and nothing does.

A 3 mA large branch that is switched off at the turning point therefore crosses VrefH on the 1 to 2 mA step at both corners, whatever its turn-off delay. Its current has to fade to almost nothing by the time VOUT turns, and the charge it moves after the turning point has to stay below C_C times the distance from the valley to VrefH.

Outside this case, the valley of the 0.1 to 10 mA step at tt_hot is 206 mV below 1.0 V, beyond the 180 mV droop row, with the 20.24 pF C_C of the present hand estimate and without the small branch. Architecture of dldo10m lists droop at 125 C and VIN 1.8 V as a known risk (section "Known risks").
