# Idealised loop in ngspice

These decks simulate the same idealised loop as the reduced-order loop model (the loop model document, section "Agreement with ngspice"), so that the model can be checked against a second simulation. `tests/test_loop_model.py` runs both agreement decks and compares them with the model.

| File | Contents |
|---|---|
| `loop.spice` | the loop and its measurement, included by each deck |
| `agreement_tt_hot.sp` | tt, 125 C, VIN 1.8 V, four cases |
| `agreement_ss_cold.sp` | ss, -40 C, VIN 1.2 V, four cases |
| `single_tt_hot.sp` | the first case at tt, 125 C, VIN 1.8 V alone, for timing |
| `start_tt.sp` | one ngspice start with the combined models and one operating point at tt, 27 C, the yardstick of the solver's run time |

The four cases are law (b) and law (d) of Architecture of dldo10m, section "Coarse law", each on the 0.1 to 10 mA and the 1 to 2 mA step with a 10 ns edge starting at 20 ns.

## The loop

M1 is the kit's `pfet_01v8_lvt` of 64 fingers of 10 um at L 0.35 um and C_C is 16 `cap_mim_m3_1` units of 25 um, as the power stage netlist draws them, with 0.971 pF of wiring from G to VOUT and 41 fF from G to VIN as in the power stage's extraction. VOUT carries 100 pF. G starts at the bias that carries the load before the step with VOUT at 1.0 V, found by a DC sweep of a copy of M1, and floats through 1 GOhm.

| Part | Model |
|---|---|
| CT comparators | thresholds at 0.975 V and 1.025 V with 2 ns delays on both edges |
| turning point | the sign of dVOUT/dt |
| large branches, law (b) | 3 mA from the decision until the first turning point of the event, held clear by a flop between events |
| large branches, law (d) | M1's channel current from the decision until it falls |
| small branches | 50 uA while the decision is asserted, the up one held off while G is within 30 mV of VIN |
| branch outputs | B-sources that fade as tanh of the distance of G to the rail they drive towards over 50 mV, held off for the first nanosecond so that the operating point has no loop |

The fine loop, the bleeder and the sub-threshold detector are left out, as in the model runs that the test compares. The rail threshold has no hysteresis here, where the model has 10 mV, and no case of the decks reaches it.

## Running

The decks run from this folder with the kit's start-up settings, one thread each. Each takes about 50 s at the 10 ps step.

```
mkdir -p build/kitinit
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > build/kitinit/.spiceinit
cd studies/loop_model
SPICE_USERINIT_DIR=../../build/kitinit OMP_NUM_THREADS=1 ngspice -b agreement_tt_hot.sp
SPICE_USERINIT_DIR=../../build/kitinit OMP_NUM_THREADS=1 ngspice -b agreement_ss_cold.sp
```

Each case prints a line `result law L low I1 high I2 droop D highest H recovery R`, where L is 1 for law (b) and 0 for law (d), and a recovery of 1 means that VOUT ended the microsecond outside the deadzone.
