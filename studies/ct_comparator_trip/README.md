# Trip of the CT comparator

This study supports the second stage of the CT comparator of dldo10m, which is auto-zeroed like the first so that each bound trips within 3 mV of its reference (CT comparator, section "A half"; design review F3), and it records the trials of a VrefH pair that decides faster after an event (design review F4 and U4). Its decks are the cell benches of `benches/dldo10m/ct_comparator/` as `kealdosizer.characterise.Run` renders them, with the trial netlists next to them and the kit's library named through `$PDK_ROOT`.

## Trial netlists

Each trial netlist starts with a line that says how it differs from what the netlist writer gives.

| File | Second stage |
|---|---|
| `plain_low.spice`, `plain_high.spice` | the cell before its second stage was auto-zeroed, N2 on Y against units of P1 on VBP |
| `replica_low.spice`, `replica_high.spice` | N2 on Y as in the form before, scaled from N1 against units of P1 on VBP so that it balances where Y stood at auto-zero, with no auto-zero of its own |
| `push_pull_low.spice`, `push_pull_high.spice` | Y onto N2 through C3 and onto P2 through C4, N2 shorted to Z and P2's gate on VBP during auto-zero |
| `boosted_low.spice`, `boosted_high.spice` | the chosen stage with N2 and P2 both eight times wider, standing in for a boost that scales both |

## Decks

| File | Corner | What it gives |
|---|---|---|
| `trip_plain_high_ff_hot_vin1.8.sp`, `trip_plain_low_ss_cold_vin1.2.sp` | as named | the trip of the cell before its second stage was auto-zeroed |
| `trip_replica_high_ff_hot_vin1.8.sp`, `trip_replica_low_ff_hot_vin1.8.sp` | ff, 125 C, VIN 1.8 V | the trip of the replica-scaled stage |
| `trip_push_pull_high_ff_hot_vin1.8.sp`, `trip_push_pull_low_ff_hot_vin1.8.sp` | ff, 125 C, VIN 1.8 V | the trip of the push-pull stage |
| `step_push_pull_high_ff_hot_vin1.8.sp`, `step_push_pull_low_ff_hot_vin1.8.sp` | ff, 125 C, VIN 1.8 V | its trip and the shift after 300 ns at 0.3 V below REF |
| `hold_push_pull_high_ff_hot_vin1.8.sp` | ff, 125 C, VIN 1.8 V | its trip and the shift after 4 us at 25 mV below REF |
| `delay_push_pull_high_ss_hot_vin1.8.sp`, `delay_push_pull_low_ss_cold_vin1.2.sp` | as named | its delays at 20 mV/ns |
| `trip_boosted_high_ff_hot_vin1.8.sp` | ff, 125 C, VIN 1.8 V | the trip of the boosted stage |
| `delay_boosted_high_ss_hot_vin1.8.sp` | ss, 125 C, VIN 1.8 V | its delays at 20 mV/ns |

## Running

The decks run from this folder with the kit's start-up settings and one thread each. A delay deck takes about a minute, the others under half a minute.

```
mkdir -p build/kitinit
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > build/kitinit/.spiceinit
cd studies/ct_comparator_trip
SPICE_USERINIT_DIR=../../build/kitinit OMP_NUM_THREADS=1 ngspice -b trip_replica_high_ff_hot_vin1.8.sp
```

Each deck prints its figures as `figure NAME VALUE` lines, as in `make characterise`.

## Results

Each figure below comes from one run of the named deck from this folder. The VrefL decks run at IBIAS 250 nA and the VrefH decks at 56.25 nA, the biases that the solver chooses.

| Deck | Figures |
|---|---|
| `trip_plain_high_ff_hot_vin1.8.sp` | trip +7.96 mV |
| `trip_plain_low_ss_cold_vin1.2.sp` | trip -4.27 mV |
| `trip_replica_high_ff_hot_vin1.8.sp` | trip +4.41 mV |
| `trip_replica_low_ff_hot_vin1.8.sp` | trip +3.45 mV |
| `trip_push_pull_high_ff_hot_vin1.8.sp` | trip -0.61 mV |
| `trip_push_pull_low_ff_hot_vin1.8.sp` | trip +1.78 mV |
| `step_push_pull_high_ff_hot_vin1.8.sp` | shift -19.13 mV after the step |
| `hold_push_pull_high_ff_hot_vin1.8.sp` | shift -3.67 mV after the hold |
| `step_push_pull_low_ff_hot_vin1.8.sp` | shift -15.49 mV after the step |
| `delay_push_pull_high_ss_hot_vin1.8.sp` | rising 3.68 ns, falling 3.17 ns, resting 1.23 uA |
| `delay_push_pull_low_ss_cold_vin1.2.sp` | falling 1.48 ns, rising 1.40 ns, resting 6.43 uA |
| `trip_boosted_high_ff_hot_vin1.8.sp` | trip +4.22 mV |
| `delay_boosted_high_ss_hot_vin1.8.sp` | rising 5.83 ns, falling 4.14 ns, resting 3.99 uA |

The cell before its second stage was auto-zeroed misses the 3 mV at both bounds, since N2's balance against P2 moves with corner and VIN away from Y's auto-zero level. The replica-scaled stage balances where N1 did, but the OUT gate switches some 0.3 V from there at VIN 1.8 V, and the two stages' gain leaves 3.5 mV to 4.4 mV at the input. The push-pull stage trips within 2 mV and decides a rising VOUT at VrefH in 3.68 ns, but P2's gate is stored at VBP, close to VIN, and follows Y upward. With VOUT inside VrefH, Y rests some 0.3 V above its auto-zero level, and after a droop Y reaches VIN, so the gate rises above VIN, its switch's junction conducts, and the threshold moves by millivolts. The chosen stage couples Y onto N2 alone, and its figures are those of `make characterise` (CT comparator, section "Results"). The boosted trial shows what a boost of both N2 and P2 would buy at VrefH, 5.83 ns against 12.69 ns, and what the wider N2 costs in trip when C3 stays the same.

Trial runs through `kealdosizer.characterise.run` on the same netlists, not kept as decks, gave the push-pull stage's trip at all 24 points at the solver's biases, between -0.94 mV and +1.99 mV, and its shifts at ff, 125 C, VIN 1.2 V, -3.13 mV after the hold and -9.18 mV after the step for VrefH, and -0.60 mV and -2.15 mV for VrefL. An earlier push-pull trial with C3 and C4 of 4 um and T-switches of short devices on both gates decided the VrefL falling VOUT at ss, -40 C, VIN 1.2 V in 1.50 ns, and variants of the first stage's gm/ID at 4 uA with it gave 1.46 ns to 1.57 ns, of which gm/ID 14 for N1 was kept.
