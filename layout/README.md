# Integrator 1 layout

Integrator 1 (circuits/integrator1.sp with OTA1, the LPSC-DAC, both C1 banks
and the pilot bridge) is drawn by one Magic script, `integrator1.tcl`, from
the kit's own device generators. `make layout` runs it and writes
`build/gds/integrator1.gds`. Magic leaves the EXTBlock layer out over rppd
resistors, so `extblock.py` adds it to each resistor cell of the GDS. The GDS
is never committed. `make pex` takes Magic's extraction of the block
(`signoff extract`) and writes `build/pex/integrator1.spice` through
`reduce_pex.py`, which merges parallel transistors into one device with m,
merges each chain of rppd segments into one rppd of the same resistance named
after its end nets, and sends couplings under 1 fF to ground. That netlist has
137 MOS, 30 rppd and about 800 capacitors against Magic's 298, 292 and 4004,
and a whole-modulator run on it costs about what one on the schematic does.
`signoff run signoff/integrator1.toml` checks DRC and LVS, checks that the
reduced netlist still matches the schematic, and runs OTA1's loop bench on
it; `layout/render.py` draws `doc/integrator1_layout.png`.

## Floorplan

Devices sit in rows. Every net has one Metal3 track in the channel above each
row it touches, reached from each terminal by a straight Metal4 riser, and a
net that touches several rows has a Metal4 trunk on the left edge (the pilot
bridge's N replica has its trunks on the right edge of the C1 array). A MOS has
its even diffusion strips on a Metal1 bar below the device, its odd strips on
a Metal2 bar below that and its gates on a Metal1 bar along the contacts. A
MIM capacitor brings its bottom plate out to the left on Metal5 and its top
plate to the right on TopMetal1.

| Rows, bottom to top | Devices |
|---|---|
| clp | the eight C_lp units and the C_s pair |
| dacn, dacp | DAC transmission gates |
| res | R0's halves, R1, R, Rz, the tees' 89.9 kOhm shunts, C_pre, the bridge's resistors |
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
half carries charge across the halves each period and shows up as a gain
error of the whole modulator. Capacitance to a fixed net, or between a top
plate and its own low-pass node, only adds to C_s. In the four channels that
these nets share, and among their trunks, tracks therefore follow a fixed
order (`order` and `trunks` in `integrator1.tcl`) rather than the net order.
A DAC or low-pass net sits beside only nets that it reaches anyway through
R1, R, C_lp or a DAC switch. VSS shields separate the rest and run the whole
row, and blank slots (-) keep the long tracks of the clp channel away from
their shields. The low-pass lines have C_lp units at both ends of the clp
row, so their tracks there run over the whole row. Nets of the channel that
are not listed follow in net order.

| Channel or trunks | Order, from the row up or from the block outwards |
|---|---|
| clp | VSS - LPP TOPP - VSS - TOPN LPN - VSS |
| dacn, dacp | VSS LPP TOPP VSS TOPN LPN VSS |
| res | VSS S1N LPP LPN S1P VSS |
| trunks, after the bridge replica's | VSS - S1N S1P - VSS TOPN LPN VSS LPP TOPP VSS |

The rows place the two halves' terminals at different distances from the
trunks (TOPN's switches sit to the right of TOPP's, for example), so the P
and N tracks of each pair (MP and MN, LPP and LPN, TOPP and TOPN) run to the
same far end. The N nets sit higher in the clp, dacn and dacp channels and so
have longer risers, which is made up by placing the DAC's P trunks outside
the N ones.

## CMFB wiring

OTA1's common-mode feedback samples the outputs on two switched capacitors,
whose four plates (csp_top, csp_bot, csn_top and csn_bot) are switched by
PHI1 and PHI2 and their complements. Any capacitance from a plate to a phase
line puts a charge on it at every clock edge, and the CMFB reads that charge
as a common-mode error. Capacitance to su, cmfb or ea, to OTA1's inner nodes
(gp, gn, ccp, ccn) or to the other half's plates moves charge onto the
plates in the same way. With these tracks beside PHI1B, PHI2B, su and cmfb
in their channels, the output common mode of the running modulator settled
16 mV above VCM. Each plate therefore sits beside only its own capacitor's
other plate and VSS shields, in the osw, opm and occ channels and among the
trunks (`order` and `trunks` again). The shields run along the bottom of
each channel, and OTA1's outputs follow directly above the top one. The P
and N tracks reach the same far end, and the P trunks sit outside the N ones
to make up for the N tracks' longer risers.

The remaining coupling to the clocks is mostly between each switch's gate
riser and its drain riser, which run side by side up to the channel. The
CMFB switches therefore have their gate via stack 1.9 um from the drain's
(`reach` in `mos_cell`), where every other MOS has 0.7 um.

| Channel or trunks | Order, from the row up or from the block outwards |
|---|---|
| osw, opm, occ | VSS csp_top csp_bot VSS csn_bot csn_top VSS, then OTA1's nets |
| trunks, after the DAC's | csn_top csn_bot VSS csp_bot csp_top VSS |

In Magic's raw extraction (`build/extracted/integrator1.spice`) each plate
must couple to each phase line, to su, cmfb, ea, gp, gn, ccp and ccn and to
the other half's plates by less than 1 fF, and the P and N plates' totals
must differ by less than 3 fF.

| Plate | Total | To PHI1, PHI1B, PHI2, PHI2B | Largest to an OTA net | To the other half's top, bottom plate |
|---|---|---|---|---|
| csp_top | 76.7 fF | 0.44, 0.57, 0.36, 0.53 fF | 0.23 fF (cmfb) | 0.25, 0.24 fF |
| csp_bot | 75.7 fF | 0.51, 0.68, 0.47, 0.69 fF | 0.16 fF (cmfb) | 0.31, 0.26 fF |
| csn_top | 76.9 fF | 0.60, 0.73, 0.51, 0.69 fF | 0.23 fF (cmfb) | 0.25, 0.31 fF |
| csn_bot | 75.7 fF | 0.59, 0.76, 0.55, 0.76 fF | 0.87 fF (cmfb) | 0.24, 0.26 fF |

The largest term, csn_bot to cmfb, is between the tabs of XCSN and XCI,
which sit 2 um apart in the occ row.

## OTA1 wiring

OTA1's bias lines (IBIAS, pbias, ncasc, tail), the CMFB's sense node
vcm_sense and the error amplifier's output cmfb each act on both halves at
once. Capacitance from one of them to one output, or to a node that follows
one output (gp, gn, ccp, ccn), moves that line with the differential signal,
and the CMFB then reads or drives a common-mode error that follows the
signal. With the OTA channels and trunks in net order, O1N sat beside IBIAS
and pbias and ccn beside vcm_sense, with nothing like it on the P side. The
output common mode of the running modulator then carried a ripple of about
8 mV late in the run, and cmfb1_startup was 24.5 us at ss_cold and 24.9 us at
ff_hot.

These channels and trunks now have a fixed order too. Each P net sits
beside its N partner between two VSS shields, so both halves see the same
neighbours and the only coupling between them is their own, which is purely
differential. vcm_sense has a shield on either side. The bias lines and the
error amplifier's nets follow, with cmfb between ea and VDD, which it reaches
anyway through XMEQ and XCI. The P and N tracks run to the same far end
(`partner`), as in the DAC and CMFB channels.

| Channel or trunks | Order, from the row up or from the block outwards |
|---|---|
| oina, oinb | S1P S1N VSS gp gn VSS tail |
| onm | sinkp sinkn VSS O1P O1N VSS gp gn VSS ccp ccn VSS vcm_sense VSS IBIAS pbias tail ncasc su etail eda edb ea cmfb VDD |
| osw | CMFB plates, O1P O1N VSS vcm_sense VSS |
| opm | CMFB plates, O1P O1N VSS gp gn VSS vcm_sense VSS pbias tail ncasc su ea cmfb VDD |
| occ | CMFB plates, O1P O1N VSS ccp ccn VSS vcm_sense VSS |
| trunks, after the CMFB's | O1N O1P VSS gn gp VSS ccn ccp VSS vcm_sense VSS pbias tail ncasc su ea cmfb |

`pair_balance.py` lists every coupling in which the halves differ, largest
first, here from the reduced netlist (which holds no coupling below 1 fF):

    python3 layout/pair_balance.py build/pex/integrator1.spice 1.0

The couplings that changed:

| Pair | Net order, P / N | Now, P / N |
|---|---|---|
| O1P, O1N to pbias | 0 / 16.2 fF | 0 / 0 fF |
| O1P, O1N to IBIAS | 0 / 11.0 fF | 0 / 0 fF |
| O1P, O1N to vcm_sense | 2.2 / 7.1 fF | 2.3 / 2.2 fF |
| ccp, ccn to vcm_sense | 0 / 20.6 fF | 0 / 0 fF |
| gp, gn to ncasc | 26.9 / 0 fF | 0 / 0 fF |
| gp, gn to tail | 12.6 / 2.0 fF | 2.0 / 2.1 fF |
| S1P, S1N to tail | 3.3 / 7.6 fF | 3.2 / 3.2 fF |
| gp to ccn, gn to ccp | 0 / 16.6 fF | 0 / 0 fF |
| O1P to ccn, O1N to ccp | 0 / 5.8 fF | 0 / 0 fF |
| O1P, O1N to VSS | 79.9 / 58.7 fF | 102.5 / 100.7 fF |
| vcm_sense to cmfb | 43.9 fF | 0 fF |

Outside OTA1 the largest differences left are in the C1 array and its switch
rows and in the pilot bridge. At code 6, XN reaches S1P through the units
of either bank by 59 fF and XP reaches S1N by 44 fF (raw extraction), which
is 0.2 % of C1 between the halves.

The start-up bench (benches/startup.sp) on the drawn block, with the reduced
netlist in place of integrator 1's schematic (signoff sim, 2026-12-21, before
the bridge's rewiring):

| Corner | cm1_settle_us, net order | cm1_settle_us, OTA1 rewired | cm2_settle_us, net order | cm2_settle_us, OTA1 rewired |
|---|---|---|---|---|
| tt | 9.1 us | 6.6 us | 7.6 us | 7.4 us |
| ss_cold | 24.5 us | 12.5 us | not settled by 25 us | 24.9 us |
| ss_hot | not run | 9.4 us | not run | 10.6 us |
| ff_hot | 24.9 us | 9.0 us | 12.2 us | 11.0 us |

On the final layout, with the bridge rewired too, the CI run of commit
43346f9 gives cm1_settle_us of 11.7, 9.4 and 9.0 us and cm2_settle_us of 25
(not settled), 10.6 and 11.0 us at ss_cold, ss_hot and ff_hot. At tt that run
stops on the time step at 19.60 us (signoff/pending).

cmfb2_startup still misses at ss_cold, and integrator 1's couplings do not
set it. With every capacitor of the reduced netlist replaced by the mean of
itself and its mirror image, so that the halves are exactly equal, it was
23.5 us. The schematic misses it too with 1 mV at the input: 24.4 us at
xin = 0.002 and not settled by 25 us at xin = -0.002. At xin = 0 the
schematic settles into a short idle pattern with 0.24 V peak to peak between
OTA2's outputs. The drawn block, like the schematic with that small input,
keeps moving through longer patterns of up to 0.5 V, and OTA2's output
common mode follows the larger swing by 20 to 30 mV. OTA1's output common
mode follows its own swing too, and at ss_cold it still comes within 0.6 mV
of the window late in the run.

## Bridge wiring

The pilot bridge balances each half's 1 pF replica of C1 against R_p, and one
code of the trim is 28 fF of replica, or 2.8 % of R_in*C1*f_s. The replica's
plate Y is switched onto J in phi2 and back to VCM in phi1, so it samples
charge through every capacitance it sees. Capacitance from Y to X, or between
two unit nets of which one is on and the other off, adds to the replica just
as a unit does. Capacitance from Y to the other half's X, or to its units
that are on, takes the same amount off, because the halves are driven in
antiphase.

Capacitance from Y to ground counts too, about 20 times less per femtofarad. J
carries a sawtooth at the clock rate, and Y leaves J at the end of phi2, when
J does not sit at its mean, so any capacitance on Y's side takes part of the
replica's charge back. A unit that is off is tied to Y through its off switch,
so the wiring of the unit nets counts with Y at low codes and drops out as the
units are switched on. With long unit tracks between VSS shields (about 400 fF
on the unit nets of each replica) this made the replica count less at code 0
than at code 15, and the drawn bridge tracked the process over 13.2 codes from
ss_cold to ff_hot, where the schematic spans 14.0 and R_in*C1*f_s 14.5.
Halving only the units' capacitance to VSS in a copy of the reduced netlist
moved the balance at ss_cold from 0.50 to 0.22 and at ff_hot from 13.71 to
13.68.

The one-sided couplings among the bridge's drive, J and K nets (jn to kp, dn
to jp and dp to pan, about 47 fF each) are not the cause. None of these nets
is switched, so a coupling between two of them carries no charge over a
period. Deleting every capacitor on D, J, K and the dividers in a copy moved
ss_cold from 0.50 to 0.63, the other way, which we take to be the smaller
capacitance on J.

Each replica net therefore stays on its own side, short, and away from its
replica's other nets:

* The P replica fills the left 3 by 5 block and the N replica the right one,
  with every bit centred on its own block.
* The P replica's trunks are the innermost on the left, with a VSS shield
  between each two, and the N replica's mirror them on the right edge of the
  array (`right_trunk`). VSS has shield trunks there too, which join its
  tracks in the replica rows only.
* Each replica's switches sit at the end of the tsn and tsp rows nearest its
  own trunks, the P ones at the left end and the N ones under the N block
  (`at`). A unit track in those rows is about 50 um long, where a P unit
  track ran 170 to 190 um across the row before.
* The replica's off switches (`dev_roffn`, `dev_roffp`) have their unit via
  stack 2 um further out than usual (`spread` in `mos_cell`), because its
  riser ran beside Y's riser up to the channel. This took about 1 fF of Y to
  unit coupling off each bit.
* In the replica channels the P and N tracks of a net do not overlap, so a P
  net and its N partner share one slot (written a|b in `order`), with VSS
  between slots. The replicas' fixed parts sit at the ends of the c1fix row
  for this. Y and the bit-3 unit nets take slots of their own in tsn, for the
  coupling below.

Two couplings are drawn on purpose, and their lengths are set with `reach`:

* Each MIM unit couples its top plate to its own bottom plate by 0.59 fF
  outside the device (Magic's extraction of a lone unit), so every unit
  counts 2 % large and the span shrinks. Moving the top plate's tab 4 um
  further out changes this by only 0.05 fF. Each Y therefore runs beside the
  other half's bit-3 unit net along the whole tsn row (11 fF per side), which
  takes that back at the top codes. With bit 3 off this is Y to Y.
* Each Y runs beside its own X in the tsp row for about 80 um (6.3 fF per
  side with what was there before). This centres the balance between the
  corners.

| Channel or trunks | Order, from the row up or from the block outwards |
|---|---|
| trunks, left | YP VSS U0P VSS U1P VSS U2P VSS U3P VSS XP, then the DAC's |
| trunks, right | YN VSS U0N VSS U1N VSS U2N VSS U3N VSS XN |
| c1fix | YP\|YN VSS XP\|XN |
| c1r1 to c1r5 | the row's Y and unit nets in the trunks' order, one P\|N pair per slot, VSS between slots |
| tsp | XP\|XN YP\|YN VSS U0P\|U0N VSS U1P\|U1N VSS U2P\|U2N VSS U3P\|U3N |
| tsn | U0P\|U0N VSS U1P\|U1N VSS U2P\|U2N VSS U3N YP VSS YN U3P VSS XP\|XN |

Here U0P stands for the P replica's bit-0 unit net (xpb_xrepp_u0), and the
other bridge nets drop their xpb_ prefix. The terms that count are read from
Magic's raw extraction (`build/extracted/integrator1.spice`) by grouping, at a
given code, Y with the units that are off and X with those that are on:

| Code | Y group to own X group, P / N | Y group to other half's X group, P / N |
|---|---|---|
| 0 | 16.7 / 16.3 fF | 0.5 / 0.5 fF |
| 3 | 19.0 / 18.8 fF | 0.5 / 0.5 fF |
| 6 | 21.6 / 21.3 fF | 0.5 / 0.5 fF |
| 12 | 25.1 / 25.1 fF | 11.0 / 10.9 fF |
| 15 | 24.4 / 24.1 fF | 11.0 / 10.9 fF |

The Y groups couple by 21.6 fF below code 8 and by 0.2 fF above. Y carries
192 / 186 fF in all, X 122 / 101 fF and J 161 / 168 fF. The unit nets carry
61, 72, 87 and 133 fF (P) and 60, 72, 87 and 128 fF (N) from bit 0 to bit 3,
where they carried 82, 97, 114 and 136 fF and 69, 81, 96 and 136 fF.

The pilot bridge bench (benches/pilot_bridge.sp) on the drawn block:

| Corner | Balance, drawn | Code, drawn | bridge_balance, drawn | R_in*C1*f_s exact at code | Balance, schematic | bridge_balance, schematic |
|---|---|---|---|---|---|---|
| tt | 5.82 | 6 | 1.19 % | 6.42 | 6.14 | 1.19 % |
| ss_cold | 0.343 | 0 | 0.79 % | 0.23 | 0.24 | 0.79 % |
| ff_hot | 13.79 | 14 | 1.77 % | 14.78 | 14.20 | 1.77 % |

The bench then read C1 and R_in from schematic parts beside the block. It now
measures them on the drawn block's own nets, which gives bridge_balance 0.07,
0.40 and 1.25 % at tt, ss_cold and ff_hot, at the same codes (signoff sim of
pilot_bridge, 2026-12-21).

The drawn bridge now spans 13.4 codes from ss_cold to ff_hot. The balance
sits 0.16 code below the point where ss_cold would round to code 1 (2.6 %),
0.29 code above the point where ff_hot would round to code 13 (4.0 %) and
0.32 code above the point where tt would round to code 5. Layouts tried on the
way:

| Layout | Own term at code 3, P / N | Cross term at code 3, P / N | Cross term at code 12, P / N | Y, P / N | Units, P / N | Balance at tt | at ss_cold | at ff_hot |
|---|---|---|---|---|---|---|---|---|
| both sides in both blocks, no shields | 60 / 96 fF | 105 / 44 fF | | 434 / 437 fF | | code 6 | code 2 | |
| one side per block, adjacent trunks | 103 / 93 fF | 0.3 / 0.2 fF | | 186 / 188 fF | | 2.87 | below 0 | |
| as above, tracks alternating P and N | 34 / 30 fF | 0.3 / 0.2 fF | | 171 / 194 fF | | 5.15 | 0.18 | |
| shields, Y beside the other X in tsn | 17 / 18 fF | 8.3 / 8.2 fF | | 194 / 194 fF | | 6.14 | 0.71 | |
| shields | 17 / 18 fF | 0.3 / 0.2 fF | | 193 / 179 fF | | 5.83 | 0.43 | 13.41 |
| shields, Y beside the other bit 3 in tsn, switches mid-row | 17.5 / 17.7 fF | 0.3 / 0.6 fF | 8.2 / 8.3 fF | 191 / 191 fF | 429 / 382 fF | 5.89 | 0.502 | 13.71 |
| switches at the trunks, off switches spread, no drawn coupling | 15.2 / 14.8 fF | 0 / 0 fF | 0 / 0 fF | 164 / 146 fF | 327 / 323 fF | 5.83 | 0.313 | 13.49 |
| as above, Y beside the other bit 3 in tsn | 15.6 / 15.1 fF | 0.5 / 0.5 fF | 11.0 / 10.9 fF | 185 / 179 fF | 351 / 345 fF | 5.93 | 0.437 | 13.92 |
| as above, no VSS trunks between the unit nets | 21.5 / 21.0 fF | 0.5 / 0.5 fF | 11.0 / 10.9 fF | 185 / 179 fF | 307 / 300 fF | | | |
| as above with those trunks, Y beside its own X in tsp (kept) | 19.0 / 18.8 fF | 0.5 / 0.5 fF | 11.0 / 10.9 fF | 192 / 186 fF | 353 / 347 fF | 5.82 | 0.343 | 13.79 |

The layout without VSS trunks between the unit nets was not simulated. It
coupled neighbouring unit nets by 5 to 7 fF, which adds to the replica at
code 6, where bits 0 and 3 are off and bits 1 and 2 are on, and would have
put tt below 5.5.

## Matching

| Group | Arrangement |
|---|---|
| C1, both sides | 30 units in one 6 by 5 array (`c1_map`). Units mirrored through the centre share a bit, so every bit but bit 0 is centred; the two bit-0 units sit side by side at the centre. A ring of dummy units surrounds it. |
| Replica banks | Two 3 by 5 blocks left and right of C1's ring (`rep_map`), the P replica on the left and the N replica on the right, each bit centred on its block, with an outer ring of their own dummies |
| C_lp, C_s | One row, P and N units mirrored about its centre |
| OTA1 input pair | Each device as two halves, crossed over two rows, a dummy at each row end |
| R0's halves, R1, R, Rz | One row, mirrored about its centre |
| C_pre | Two units at the end of the resistor row, one in each orientation |

Dummies have every terminal on VSS, so LVS drops them.

## Departures from the schematic

Every rppd is drawn as straight segments in series, because a bent resistor
drawn by Magic is extracted with a length that does not match the schematic's
b. Each segment is given the length that makes the series equal to the kit
model's effective length, (b + 1) l + b (2 (w + 6 nm)/1.85 + 0.18 um). Each
joint between segments adds two contact heads (70 Ohm at w = 1 um), so every
drawn resistor is about 0.3 % above its schematic, which leaves their ratios
alone. The segments are long, because Magic extracts every one as a device;
`reduce_pex.py` merges them again for simulation.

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

The figures below come from `signoff run` of signoff/integrator1.toml on the
extracted block (2026-12-22), and the schematic's phase margins from the CI
run of commit 486ba0f.

| Check | Result |
|---|---|
| DRC errors (kit KLayout deck) | 0 |
| LVS | match |
| Area | 634 370 um2 |

OTA1's loop bench (benches/ota1_loop.sp) on the extracted block, against the
schematic:

| Corner | Phase margin, extracted | Phase margin, schematic | Crossover, extracted | Crossover, schematic |
|---|---|---|---|---|
| tt | 69.4 deg | 71.2 deg | 3.79 MHz | 6.30 MHz |
| ss_cold | 65.4 deg | 61.1 deg | 4.72 MHz | 7.99 MHz |
| ff_hot | 72.3 deg | 81.7 deg | 2.78 MHz | 4.16 MHz |

The crossover falls by about a third because the wiring adds to the summing
nodes. The bridge replica's shields and trunks add about 40 fF of that to S1P
and S1N. The wiring capacitance below is read from `build/pex/integrator1.spice`,
the reduced netlist that the benches simulate (make pex of 2026-12-22). A
net's total sums every capacitor on it, and a pair reads as, for example:

    awk '/^C/ && (($2==A && $3==B) || ($2==B && $3==A)) {s+=$4} END {print s*1e15}' \
        A=xdac_topp B=xdac_topn build/pex/integrator1.spice

| Net | Extracted, P / N | Estimate |
|---|---|---|
| S1P, S1N | 425 / 436 fF, of which 108 fF between them | 30 fF |
| XP, XN | 199 / 217 fF | 20 fF |
| MP, MN | 86 / 94 fF, of which 22 fF between them | none |
| LPP, LPN | 265 / 268 fF | 40 + 10 fF, and 40 fF for the input |
| TOPP, TOPN | 78 / 78 fF | 10 fF |
| O1P, O1N | 178 / 177 fF, of which 48 fF between them | 10 fF |
| gp, gn | 129 / 129 fF, of which 40 fF between them | 5 fF |

Between the DAC nets, in Magic's extraction before the reduction
(`build/extracted/integrator1.spice`), which keeps the couplings under 1 fF:

| Pair | Extracted |
|---|---|
| TOPP to TOPN | 0.5 fF |
| TOPP to LPN, TOPN to LPP | 0.5 fF, 0.5 fF |
| TOPP to LPP, TOPN to LPN | 25.0 fF, 24.8 fF |
| LPP to LPN | 43.3 fF |

Most of the wiring capacitance is the Metal3 tracks and Metal4 trunks that
run beside each other, or beside a shield, at 1.2 um. Outside the DAC nets
the P and N sides still differ, because their trunks are at different
distances from the rows and their tracks reach different lengths.
OTA1's outputs no longer differ, at about 180 fF each with their shields.
OTA1's trunks sit inside those of XP and XN, whose tracks are therefore about
20 um longer in each of their rows.
