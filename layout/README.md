# Integrator 1 layout

Integrator 1 (circuits/integrator1.sp with OTA1, the LPSC-DAC, both C1 banks
and the pilot bridge) is drawn by one Magic script, `integrator1.tcl`, from
the kit's own device generators. `make layout` runs it and writes
`build/gds/integrator1.gds`. Magic leaves the EXTBlock layer out over rppd
resistors, so `extblock.py` adds it to each resistor cell of the GDS. The GDS
is never committed. `signoff run signoff/integrator1.toml` checks DRC and LVS,
extracts the block and runs OTA1's loop bench on it; `layout/render.py`
draws `doc/integrator1_layout.png`.

## Floorplan

Devices sit in rows. Every net has one Metal3 track in the channel above each
row it touches, reached from each terminal by a straight Metal4 riser, and a
net that touches several rows has a Metal4 trunk on the left edge. A MOS has
its even diffusion strips on a Metal1 bar below the device, its odd strips on
a Metal2 bar below that and its gates on a Metal1 bar along the contacts. A
MIM capacitor brings its bottom plate out to the left on Metal5 and its top
plate to the right on TopMetal1.

| Rows, bottom to top | Devices |
|---|---|
| clp | C_lp,in, C_lp and the C_s pair |
| dacn, dacp | DAC transmission gates |
| res | R0, R1, R, Rz, the tees' 89.9 kOhm shunts, the bridge's resistors |
| rg | 1 MOhm arms of the tees |
| c1fix | fixed parts of C1 and of the replicas, C_J |
| c1r0 to c1r6 | C1 and replica unit array |
| tsn, tsp | C1 and replica switches, the bridge's NMOS |
| oina, oinb | OTA1 input quad |
| onm, osw, opm, occ | rest of OTA1 |

The rows are ordered so that the summing nodes, gp and gn, and the DAC nets
each span as few rows as possible.

## DAC wiring

The DAC's top plates, TOPP and TOPN, swing between a reference and their own
low-pass node every period. Any capacitance from a top plate to the other
half, or from a low-pass node to the other half's input node, carries charge
across the halves each period and shows up as a gain error of the whole
modulator. Capacitance to a fixed net, or between a top plate and its own
low-pass node, only adds to C_s. In the four channels that these nets share,
and among their trunks, tracks therefore follow a fixed order (`order` and
`trunks` in `integrator1.tcl`) rather than the net order. A DAC or low-pass
net sits beside only nets that it reaches anyway through R1, R, C_lp,in, C_lp
or a DAC switch. VSS shields separate the rest and run the whole row, and
blank slots (-) keep the long tracks of the clp channel away from their
shields. Nets of the channel that are not listed follow in net order.

| Channel or trunks | Order, from the row up or from the block outwards |
|---|---|
| clp | VSS - AP AN - VSS - LPP TOPP - VSS - TOPN LPN - VSS |
| dacn, dacp | VSS LPP TOPP VSS TOPN LPN VSS |
| res | VSS AN S1N LPP LPN S1P AP VSS |
| trunks | VSS - S1N S1P - VSS AP AN VSS TOPN LPN VSS LPP TOPP VSS |

The rows place the two halves' terminals at different distances from the
trunks (TOPN's switches sit to the right of TOPP's, for example), so the P
and N tracks of each pair (AP and AN, LPP and LPN, TOPP and TOPN) run to the
same far end. The N nets sit higher in the clp, dacn and dacp channels and so
have longer risers, which is made up by placing the DAC's P trunks outside
the N ones.

## Matching

| Group | Arrangement |
|---|---|
| C1, both sides | 30 units in one 6 by 5 array (`c1_map`). Units mirrored through the centre share a bit, so every bit but bit 0 is centred; the two bit-0 units sit side by side at the centre. A ring of dummy units surrounds it. |
| Replica banks | Two 3 by 5 blocks left and right of C1's ring (`rep_map`), the right one the left mirrored through the array centre, with an outer ring of their own dummies |
| C_lp,in, C_lp, C_s | One row, P and N units mirrored about its centre |
| OTA1 input pair | Each device as two halves, crossed over two rows, a dummy at each row end |
| R0, R1, R, Rz | One row, mirrored about its centre |

Dummies have every terminal on VSS, so LVS drops them.

## Departures from the schematic

Every rppd is drawn as straight segments in series, because a bent resistor
drawn by Magic is extracted with a length that does not match the schematic's
b. Each segment is given the length that makes the series equal to the kit
model's effective length, (b + 1) l + b (2 (w + 6 nm)/1.85 + 0.18 um), so the
extracted resistance equals the schematic's. The segments are long, because
every one is a device in the extracted netlist and the 1 MOhm arms alone
would otherwise add 400 of them to each simulation.

| Resistor | Schematic | Drawn |
|---|---|---|
| R0, R1, R, the bridge's R_J | l = 37.76 um, b = 9 | 5 x 77.80 um |
| Rz | l = 36.30 um, b = 11 | 6 x 74.92 um |
| tee arm, 1 MOhm | l = 37.64 um, b = 99 | 40 x 97.24 um |
| tee shunt | l = 33.81 um, b = 9 | 5 x 69.90 um |
| Rc | l = 24 um, b = 4 | 5 x 25.01 um |
| bridge R_p | l = 38.69 um, b = 19 | 10 x 79.79 um |
| bridge divider, top | l = 37.69 um, b = 7 | 4 x 77.60 um |
| bridge divider, bottom | l = 7.47 um, b = 0 | 1 x 7.47 um |

OTA1's input devices have 5 um fingers, ten per side, where the schematic has
ng = 5 on w = 50 um. Each half of the quad needs a whole number of fingers.

LVS compares the layout with copies of the schematics that `make layout`
writes to `build/lvs/` without their cparasitic wire loads, which the
extracted netlist replaces.

## Results

| Check | Result |
|---|---|
| DRC errors (kit KLayout deck) | 0 |
| LVS | match |
| Area | 627 641 um2 |

OTA1's loop bench (benches/ota1_loop.sp) on the extracted block, against the
schematic:

| Corner | Phase margin, extracted | Phase margin, schematic | Crossover, extracted | Crossover, schematic |
|---|---|---|---|---|
| tt | 69.6 deg | 71.2 deg | 4.10 MHz | 6.30 MHz |
| ss_cold | 64.3 deg | 61.1 deg | 5.14 MHz | 7.99 MHz |
| ff_hot | 73.6 deg | 81.7 deg | 2.96 MHz | 4.16 MHz |

The crossover falls by about a third because the wiring adds to the summing
nodes. The wiring capacitance below is read from `build/pex/integrator1.spice`,
the reduced netlist that the benches simulate. A net's total sums every
capacitor on it, and a pair reads as, for example:

    awk '/^C/ && (($2==A && $3==B) || ($2==B && $3==A)) {s+=$4} END {print s*1e15}' \
        A=xdac_topp B=xdac_topn build/pex/integrator1.spice

| Net | Extracted, P / N | Estimate |
|---|---|---|
| S1P, S1N | 374 / 378 fF, of which 97 fF between them | 30 fF |
| XP, XN | 156 / 176 fF | 20 fF |
| AP, AN | 164 / 163 fF | 40 fF |
| LPP, LPN | 160 / 161 fF | 40 + 10 fF |
| TOPP, TOPN | 75 / 76 fF | 10 fF |
| O1P, O1N | 142 / 160 fF | 10 fF |
| gp, gn | 117 / 117 fF, of which 38 fF between them | 5 fF |

Between the DAC nets:

| Pair | Extracted |
|---|---|
| TOPP to TOPN | 0.5 fF |
| TOPP to LPN, TOPN to LPP | 0.3 fF, 0.5 fF |
| LPP to AN, LPN to AP | 2.1 fF, 2.1 fF |
| TOPP to LPP, TOPN to LPN | 23.7 fF, 23.6 fF |
| LPP to LPN | 19.8 fF |
| AP to AN | 48.2 fF |

Most of the wiring capacitance is the Metal3 tracks and Metal4 trunks that
run beside each other, or beside a shield, at 1.2 um. Outside the DAC nets
the P and N sides still differ, because their trunks are at different
distances from the rows and their tracks reach different lengths.
