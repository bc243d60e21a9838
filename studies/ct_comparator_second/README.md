# Second form of the CT comparator

This study supports the choice of the second form of the CT comparator of dldo10m, a push-pull first stage with a matched bias reference (CT comparator, section "Circuit"). Its decks are the cell benches of `benches/dldo10m/ct_comparator/` as `kealdosizer.characterise.Run` renders them, with the netlist next to them and the kit's library named through `$PDK_ROOT`, and a few trial decks.

## Decks

| File | Corner | What it gives |
|---|---|---|
| `ct_comparator_low.spice`, `ct_comparator_high.spice` | | the two bounds as `comparator.size(tables, bound)` and the netlist writer gave them when the study was run |
| `delay_low_ss_hot_vin1.2.sp` | ss, 125 C, VIN 1.2 V | VrefL delay at 20 mV/ns, both edges, and resting current |
| `delay_low_ss_cold_vin1.2.sp` | ss, -40 C, VIN 1.2 V | the same |
| `delay_low_ff_cold_vin1.2.sp` | ff, -40 C, VIN 1.2 V | the same |
| `trace_low_ss_hot_vin1.2.sp` | ss, 125 C, VIN 1.2 V | on a falling ramp at 20 mV/ns, the times from the crossing at which Y reaches its auto-zero level plus 30 mV, Z falls through VIN/2 and OUT rises through VIN/2 |
| `cycle_low_ff_hot_vin1.8.sp` | ff, 125 C, VIN 1.8 V | VrefL current averaged over a 2 us interleave period |
| `probe_low_ss_cold_vin1.2.sp`, `probe_low_ff_hot_vin1.8.sp` | ss, -40 C, VIN 1.2 V and ff, 125 C, VIN 1.8 V | VrefL's first stage current and the reference's nodes at the end of auto-zero and at rest, at IBIAS 250 nA |
| `step_low_ff_hot_vin1.8.sp` | ff, 125 C, VIN 1.8 V | threshold shift after 300 ns at 0.3 V below REF (design review T2) |
| `hold_low_ff_hot_vin1.8.sp` | ff, 125 C, VIN 1.8 V | threshold drift over 2 us at 25 mV below REF (design review T2) |
| `delay_high_ss_hot_vin1.2.sp` | ss, 125 C, VIN 1.2 V | VrefH delay at 20 mV/ns, both edges |
| `cycle_high_ff_hot_vin1.8.sp` | ff, 125 C, VIN 1.8 V | VrefH current averaged over a 2 us interleave period |
| `mirror_reference.spice`, `probe_mirror_*.sp` | ss, -40 C and ss, 125 C at VIN 1.2 V, ff, 125 C at VIN 1.8 V | an earlier trial whose reference mirrored the replica's current through a short NMOS, with the first stage's current and the reference's node voltages at the end of auto-zero and at rest, at IBIAS 1 uA |
| `delay_mirror_ss_hot_vin1.2.sp` | ss, 125 C, VIN 1.2 V | that trial's delay at IBIAS 857 nA |
| `long_input.spice`, `delay_long_input_ss_hot_vin1.2.sp` | ss, 125 C, VIN 1.2 V | the same trial with N1 at L 0.5 um, whose mirror error is smaller, and its delay at IBIAS 857 nA |

## Running

The decks run from this folder with the kit's start-up settings and one thread each. A delay deck takes about two minutes, the others under one.

```
mkdir -p build/kitinit
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > build/kitinit/.spiceinit
cd studies/ct_comparator_second
SPICE_USERINIT_DIR=../../build/kitinit OMP_NUM_THREADS=1 ngspice -b delay_low_ss_hot_vin1.2.sp
```

Each bench deck prints its figures as `figure NAME VALUE` lines, as in `make characterise`. The trace deck prints a line `trace y0 ... ytrip_at ... z_at ... out_at ... irest ...`, the probe decks lines `probe at_199n ...` and `probe at_280n ...` with P1's current `ip1`, the replica's `ipr` and the reference's nodes.

## Results

Each figure below comes from one run of the named deck, except where a row says otherwise.

| Deck | Figures |
|---|---|
| `delay_low_ss_hot_vin1.2.sp` | falling 1.41 ns, rising 1.37 ns, resting 6.85 uA (run through `kealdosizer.characterise.run` on the same netlist) |
| `delay_low_ss_cold_vin1.2.sp` | falling 1.50 ns, rising 1.24 ns, resting 6.34 uA |
| `delay_low_ff_cold_vin1.2.sp` | falling 0.99 ns, rising 0.95 ns, resting 6.91 uA (run through `kealdosizer.characterise.run` on the same netlist) |
| `trace_low_ss_hot_vin1.2.sp` | Y at its auto-zero level plus 30 mV 0.75 ns after the crossing, Z through VIN/2 at 1.23 ns, OUT at 1.41 ns |
| `cycle_low_ff_hot_vin1.8.sp` | 9.58 uA over a 2 us period (run through `kealdosizer.characterise.run` on the same netlist) |
| `step_low_ff_hot_vin1.8.sp` | threshold shift 0.11 mV, XP's being the larger (run through `kealdosizer.characterise.run` on the same netlist) |
| `hold_low_ff_hot_vin1.8.sp` | drift 0.22 mV over 2 us, XP's being the larger (run through `kealdosizer.characterise.run` on the same netlist) |
| `delay_high_ss_hot_vin1.2.sp` | rising 5.65 ns, falling 1.82 ns (run through `kealdosizer.characterise.run` on the same netlist) |
| `cycle_high_ff_hot_vin1.8.sp` | 4.11 uA over a 2 us period (run through `kealdosizer.characterise.run` on the same netlist) |
| `probe_low_ss_cold_vin1.2.sp` | P1 3.64 uA and the replica 0.92 uA at auto-zero, R 0.82 V, Y 0.82 V (run through `kealdosizer.characterise.run` on the same netlist) |
| `probe_low_ff_hot_vin1.8.sp` | P1 4.38 uA and the replica 1.07 uA at auto-zero, R 0.71 V, Y 0.67 V (run through `kealdosizer.characterise.run` on the same netlist) |
| `probe_mirror_ss_cold_vin1.2.sp` | P1 12.4 uA and the replica 1.78 uA at auto-zero, R 0.84 V, the mirror's drain 0.29 V |
| `probe_mirror_ss_hot_vin1.2.sp` | P1 8.28 uA, replica 1.18 uA, R 0.71 V, mirror's drain 0.50 V |
| `probe_mirror_ff_hot_vin1.8.sp` | P1 3.95 uA, replica 0.56 uA, R 0.55 V, mirror's drain 1.30 V |
| `delay_mirror_ss_hot_vin1.2.sp` | falling 1.98 ns, rising 1.36 ns, resting 9.76 uA |
| `delay_long_input_ss_hot_vin1.2.sp` | falling 3.10 ns, resting 10.6 uA |

The plain mirror moved the first stage's current at auto-zero by three to one over three points for the same IBIAS, because its NMOS sat at a drain voltage between 0.29 V and 1.30 V while the replica's sat at 0.55 V to 0.84 V. A longer N1 cut that error but slowed the decision by more than half. The chosen form's replica sits at P1's own gate and drain voltages and compares its current with the target through long devices.

Trial runs not kept as decks, all at ss, 125 C, VIN 1.2 V and 20 mV/ns through `kealdosizer.characterise.run` with sizes other than the defaults, gave the figures that the CT comparator document quotes in its section "How the form was found": gm/ID of 18 and 13 for N1 and P1 at 6 uA decided in 1.59 ns, 16 and 13 at 4 uA in 1.28 ns and at 4.5 uA in 1.33 ns, and 15 and 12 at 4 uA in 1.14 ns, and a replica at N1's own density at gm/ID 16 and 11 decided in 1.15 ns while the cell rested at 10.3 uA at ff, 125 C, VIN 1.8 V. Those runs had one unit of P2 against an N2 of 0.84 um. With the chosen sizes but an N2 of 0.84 um against six units of P2, the trace deck gave OUT at 1.35 ns at ss, 125 C and at 1.40 ns at ss, -40 C, both at VIN 1.2 V, and the cycle deck with a 4 us period 8.99 uA at ff, 125 C, VIN 1.8 V.
