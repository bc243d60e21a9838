# Device table findings

Three small decks check the facts behind the device tables that a designer would not expect (the device tables document, section "Findings"). Each runs one ngspice process with one thread in a second or two after the models load.

| Deck | Corner | What it prints |
|---|---|---|
| `off_current_by_width.sp` | ff, 125 C | the off current per mm of `pfet_01v8_lvt` at VDS 0.8 V for W 1, 5, 10 and 640 um at L 0.35, 0.5 and 1.0 um |
| `nfet_behaviour.sp` | ss, -40 C | the drain current of `nfet_01v8` (W 1 um, L 0.15 um) at VGS 0.9 V and VDS 0.8 V, and BSIM4's gm against a central difference of the drain current at VGS 1.3 V |
| `overlap.sp` | tt, 27 C | the gate-drain capacitance of `pfet_01v8_lvt` (W 10 um, L 0.35 um) at VGS 1.0 V and VDS 0.8 V from BSIM4's `cgdo` less its `cgd`, and from the AC gate current |

The kit's start-up settings come from a folder under `build/` that holds a `.spiceinit` with `set ngbehavior=hsa` and `set ng_nomodcheck`, as in the kit's `spinit`. `nfet_behaviour.sp` is also run with an empty `.spiceinit`.

```
mkdir -p build/kitinit build/noinit
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > build/kitinit/.spiceinit
: > build/noinit/.spiceinit
cd studies/device_tables
SPICE_USERINIT_DIR=../../build/kitinit OMP_NUM_THREADS=1 ngspice -b off_current_by_width.sp
SPICE_USERINIT_DIR=../../build/kitinit OMP_NUM_THREADS=1 ngspice -b nfet_behaviour.sp
SPICE_USERINIT_DIR=../../build/noinit OMP_NUM_THREADS=1 ngspice -b nfet_behaviour.sp
SPICE_USERINIT_DIR=../../build/kitinit OMP_NUM_THREADS=1 ngspice -b overlap.sp
```

## Results

Off current of `pfet_01v8_lvt` in uA per mm of width, from `off_current_by_width.sp`:

| L | W 1 um | W 5 um | W 10 um | W 640 um |
|---|---|---|---|---|
| 0.35 um | 525.5 | 306.4 | 296.2 | 294.6 |
| 0.5 um | 126.2 | 46.29 | 36.62 | 35.89 |
| 1.0 um | 17.94 | 5.768 | 4.156 | 4.164 |

The earlier estimate of about 306, 46 and 5.8 uA per mm in Architecture of dldo10m (section "Light load and leakage") is that of a 5 um device. M1 is drawn in 10 um fingers.

From `nfet_behaviour.sp`, the drain current at VGS 0.9 V is 14.371 uA with the kit's settings and 14.996 uA without them, 4.3% more. At VGS 1.3 V BSIM4's gm is 487.0 uS against 464.4 uS from the central difference over 2 mV, 4.9% more, with or without the kit's settings.

From `overlap.sp`, `cgdo` less `cgd` gives 0.2252 fF and the AC gate current 0.2825 fF, 25% more.
