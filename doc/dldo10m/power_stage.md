# Power stage of dldo10m

The power stage holds the power PMOS M1, which connects VIN to VOUT, and the coupling capacitor C_C from its gate G to VOUT. G has no static driver, so C_C and the gate capacitance of M1 decide how far G follows a step on VOUT. The cell is built from the sizes that `kealdosizer size` writes to `build/dldo10m/sizes.json` (`doc/dldo10m/sizing.md`), at present M1 of L 0.35 um and W 1,180 um and C_C of 20 units.

## Ports

| Port | Metal | Function |
|---|---|---|
| VIN | met3 | input supply, source and n-well of M1 |
| VOUT | met3 | regulated output, drain of M1 and bottom plate of C_C |
| G | met4 | gate of M1 and top plate of C_C |
| VSS | met1 | substrate tap ring around C_C |

## Schematic

`kealdosizer.netlist` writes `build/dldo10m/netlist/power_stage.spice`. M1 is a `sky130_fd_pr__pfet_01v8_lvt` of 118 fingers, each 10 um wide, written as one device with `m=118`. C_C is 20 equal `sky130_fd_pr__cap_mim_m3_1` units of 25 um by 25 um with the top plate on G. The solver chooses a unit count that fills a whole array, here 4 by 5 units or 25.30 pF at the nominal corner (`cc_nominal_pf` in `build/dldo10m/power_stage.json`, written by `make build`).

## Layout

`kealdosizer.layout` draws the cell through laygo2 with the project's SKY130 technology. Every device was placed through a laygo2 template, and no device had to be drawn directly with `klayout.db`. KLayout's Python module is used only to write the GDS.

| Template | Contents |
|---|---|
| `pmos_lvt_array` | the lvt PMOS fingers on one diffusion, source and drain columns in licon, li1, mcon and met1, a contacted poly gate bar with npc below the fingers, and an n-tap ring in the n-well |
| `mim_unit` | one capm plate with via3 cuts to a met4 cover |
| `tap_ring` | a tap ring with its implant, licon, li1, mcon and met1 |
| `via_stack` | metal pads and cuts from one metal to another over a box |

M1 sits above the capacitor array. Its sources and drains alternate along the row. Met2 straps cross the fingers, alternately on VIN and VOUT, and met3 straps cross those, again alternating. The VIN straps rise to a met3 VIN bus above the n-well and tie the n-tap ring on their way, and the VOUT straps fall to a met3 VOUT bus that runs into the common met3 bottom plate of C_C. The met2 straps are routed on a laygo2 routing grid over the source and drain columns, and the via1 and via2 cuts are templates in the via maps of two routing grids. The gate bar rises through a via stack at its left end to a met4 strap that enters the array through the gap between the two middle dummy units at the top edge and joins the met4 plate over the active units.

The active units are surrounded by a ring of dummy units. The dummies along each edge are as long as a unit and 5 um deep, and the corners are 5 um squares, so that every active unit sees a neighbouring plate at the same spacing on each side. Each dummy's top plate is tied by its own via3 landing to the VOUT bottom plate, so the dummies are shorted and LVS drops them. A p-tap ring on VSS surrounds the bottom plate. `kealdosizer.layout.checks.guard_ring_closed` checks at every build that this ring is closed and that all capm shapes lie inside it.

Neither DRC deck that signoff runs checks how far psdm and nsdm enclose diffusion and taps (0.125 um) or how far lvtn encloses an lvt gate (0.18 um). A copy of the cell with those enclosures cut to 0.05 um and 0.04 um (`implant_enclosure` 50 and `lvtn_enclosure` 40 in the technology's rule table, then `make build` and `signoff run signoff/dldo10m.toml --only drc`) passed signoff's DRC. `kealdosizer.layout.checks.implant_enclosures` checks them at every build instead, and `signoff/pending` keeps the gap open as a tool item.

## Straps for 10 mA

The VIN and VOUT straps are sized from the specification's maximum load of 10 mA. A strap is made wide enough for both a drop of at most 3 mV when its load is spread evenly along it and a current density of at most 1 mA per um of width. The density figure is the project's own conservative design value, not a rule of the kit. Electromigration and antenna rules are not checked by signoff, and no own check of them was run. The sheet resistance of met3 is taken as 0.047 ohm per square.

| Figure | Value |
|---|---|
| met3 straps | 16, each 2.0 um wide |
| VIN bus | 94.33 um by 10 um |
| VOUT bus | 94.33 um by 7.41 um, joined to the bottom plate along its width |
| drop along the VIN straps | 0.193 mV |
| drop along the VOUT straps | 0.203 mV |

These figures are the estimates that `make build` writes to `build/dldo10m/power_stage.json` for 118 fingers. No simulation with wire resistance was run, since signoff extracts capacitance only for this cell. The met1 source and drain columns carry up to 0.31 mA each in 0.29 um and are not held to the density figure.

## Results

The figures below come from `signoff run signoff/dldo10m.toml` and `signoff sim signoff/dldo10m.toml coupling` on the build from the solver's sizes (118 fingers, 20 units).

| Figure | Value |
|---|---|
| DRC in KLayout and Magic | no violation |
| LVS | 2 devices and 4 ports match |
| area (bounding box) | 22,496 um2 |
| extracted wiring capacitance | 1,982 fF in all, of which 1,224 fF is from G to VOUT and 70.4 fF from G to VIN |
| C_C in the extracted netlist | 20 units of 25 um by 25 um, which the kit's capacitor parameters give as 25.30 pF at the nominal corner and 22.35 pF at the low corner (`make build`) |
| coupling_efficiency | 0.9032 to 0.9691 over the 24 points, least at ff_cold with 10 mA and VIN 1.2 V |

The planted faults `cc_top_plate_open` (the met4 strap into the top plates left out) and `cc_quarter_coupling` (the build taking a quarter of the sized C_C) were both caught in the same run, by lvs and by the coupling_efficiency row.

## Coupling assertion

`kealdosizer.coupling` works out C_C/(C_C + C_G) for the extracted cell in the terms of Architecture of dldo10m (section "The block"). C_C is all capacitance from G to VOUT, that is the MIM units between G and VOUT at the corner's capacitor corner, the gate-drain capacitance of M1 and the wiring from G to VOUT. C_G is the rest of G's capacitance, that is M1's gate capacitance less its gate-drain part and the wiring from G to every other net. M1's capacitances come from the device tables at the gate voltage that carries the load with VOUT at 1.0 V, and G sits at VIN where M1 leaks more than the load, as in the coupling bench. The MIM-only ratio, the MIM units over all of G's capacitance, is printed beside it. `make coupling` extracts the cell through `signoff extract`, works out the ratio at the 24 points of the coupling_efficiency row and writes `build/dldo10m/coupling.json`. It exits non-zero when the least ratio is below the specification's 0.9.

| Point | Tool | Coupling bench | MIM only |
|---|---|---|---|
| ff_cold, VIN 1.2 V, 10 mA (least) | 0.9035 | 0.9032 | 0.8521 |
| ff_hot, VIN 1.8 V, 10 mA | 0.9087 | 0.9084 | 0.8606 |
| ss_cold, VIN 1.8 V, 100 uA (greatest) | 0.9691 | 0.9691 | 0.9284 |

The tool's figures come from `make coupling` and the bench's from `signoff sim signoff/dldo10m.toml coupling`, both on the same extraction of this cell. At these three points the tool reads up to 0.0003 above the bench. With the first-cut power stage (64 fingers, 16 units) it read 0.00004 to 0.00024 above the bench over the 24 points, and its C_G/C_C lay within 0.8% of the bench's. With M1 at 1,180 um the least point moved from VIN 1.8 V to VIN 1.2 V, where M1 at 10 mA is in triode and its gate capacitance larger. `tests/test_coupling_assertion.py` repeats the comparison at ff_hot, VIN 1.8 V and 10 mA on every test run and holds C_G/C_C within 10%, which a factor of 2 in either capacitance would break.
