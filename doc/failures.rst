Design failures
===============

Each entry is a failure met while building Lucimo: what failed, why, and what
was changed. Figures name the run that showed them.

OTA1 gain
---------
The first OTA1 had 54 dB of open-loop gain (schematic, ota1_open at tt) against
60 dB. The kit's lv NMOS has an Early voltage of only 1 to 2.5 V even at
L = 4 um. The input pair got a longer channel and the output sink a cascode.

OTA common-mode feedback sign
-----------------------------
Switched-capacitor CMFB fed back to the first-stage loads or tail current was
positive feedback through the two inverting stages. The sensed common mode now
drives an extra NMOS on the tail that takes the current the loads leave over.

OTA1 Miller zero
----------------
With Rc = 7.8 kOhm the first OTA1 had 46 degrees in the first-guess network
(schematic, ota1_loop at tt). Rc = 20 kOhm moved the zero into the left half
plane near 9 MHz.

Compensating zero
-----------------
With tau_c held at the plan's 1.27 us (Rz = 158.8 kOhm), the ideal loop had
H_inf = 2.35 and only 66.3 dB peak SQNR at R·C = 0.81 (model, loop study). The
125 ns DAC delay leaves the loop without a direct path, so the solved loop
takes tau_c = 0.925 us and Rz = 115.6 kOhm, which also raises OTA1's feedback
factor from 0.24 to 0.30. C_lp,in stays at 12.7 pF, because the flat signal
transfer needs the input filter to match the DAC's own low-pass pole, not
tau_c.

Resonator resistor
------------------
The loop study asks for Rg = 13.1 MOhm per side, about 50 000 squares of rppd.
It is drawn as a T of two 1 MOhm arms with 89.9 kOhm to VCM, which gives the
same transfer; the arm next to the summing node adds a tenth of R1's noise
current.

Whole-modulator run time
------------------------
The first modulator_dc run at tt did not finish in 30 minutes (schematic,
612 MOS devices). A 2 us slice took 6.8 minutes. ngspice forces trtol to 1
when XSPICE devices are present, the deck ran gear at reltol 1e-4, and the
static trim banks and the idle pilot bridge held 436 of the 612 transistors.
The deck now restores trtol (set xtrtol=7) and runs trap at reltol 1e-3, which
took the slice from 97 s to 27 s per 0.4 us.

That run still took 23 CPU-minutes at tt, and CI 74 minutes on 8 cores. A
10-period profile (ngspice rusage) showed 2825 iterations spent in an
operating point that failed and fell back to a transient one, about 210 time
points per period, most at clock and phase edges, and a forced 2 ns step.
The bench now starts from a defined state (next entries), steps at most 5 ns,
and reads 16 + 176 periods instead of 40 + 256; the DC record study shows the
short record resolves the DC error as well as the old one. The six banks'
code inverters became one set in the core, 40 fewer transistors.

OTA1 phase margin in the real integrator
----------------------------------------
Rebuilt from the real blocks, integrator 1 left OTA1 with 35 degrees at tt
(schematic, ota1_loop), against 62 degrees in the first-guess network. Rz with
about 1.3 pF on the summing node (input pair, the Rg arm, switch junctions)
puts a pole near 3 MHz in the feedback path, and the 3.83 pF C_A of integrator
2 loads the output. Cc went to 3 pF with Rc near 32 kOhm, so the Miller zero
sits near 1.8 MHz, and the input pair and output devices were made smaller.
ota1_loop now gives 62 to 83 degrees over the four corners.

OTA offset bench
----------------
In an inverting gain of one, OTA1 has a second stable state with both outputs
near 0 V: the inputs follow the outputs down and the input pair starves. The
first offset bench sat in it and reported 0.02 mV. The bench now uses a gain
of ten, which keeps the inputs within 50 mV of VCM; the README gives its
figure. The same state later showed in the running modulator (see the low
common-mode state below).

Noise bench operating point
---------------------------
The first noise bench closed integrator 1 at DC with an inductor from each
output to its input, which made the input common mode follow the output and
left the CMFB without its reference. A differential servo now closes only the
differential loop.

DAC charge per bit
------------------
With C_s drawn at 2.0 pF each packet carried 4% too much charge (lpsc_dac,
q_ratio 1.042 at tt), from the switch junctions, the top-plate wire and charge
injection. C_s is drawn at 1.916 pF, which brings q_ratio to 0.995 to 1.007 over
the corners, and modulator_dc measures the effective C_s with a replica DAC.

Pilot bridge replica
--------------------
A replica with one plate fixed on VCM counted the bank's strays and put the
bridge's zero at code 4.3 instead of 6.4 at tt. Both plates of the replica are
now switched.

Trim bank off units
-------------------
The first off switch was as wide as the on switch, and its channel put 59 fF
per unit on the summing node, 0.9 pF in all at code 0. A minimum-size keeper
now holds an off unit's switched plate on A, about 9 fF per unit.

Averaging switched currents
---------------------------
ngspice's meas avg of a switched-capacitor current is biased by where the time
points fall (about 27 nA on the bridge residue). The bridge bench integrates
the current on a bench capacitor instead.

Operating point at ss_cold
--------------------------
At ss_cold with +0.5 and -0.5 of full scale, modulator_dc found no operating
point: gmin and source stepping failed twelve times, and the transient stopped
with "too many iterations" at the comparator's digital output (CI run of
2026-12-20). Even at tt gmin and source stepping failed, and the fallback
transient operating point took 2825 iterations. The CMFB sense nodes and
switched capacitors are reached only through capacitors, the latch
regenerates, and with their integrators open at DC both OTAs sit at a rail.
The bench now names the sense nodes, the CMFB capacitors and the latch in its
.ic, and a bench servo holds both integrators' differential outputs at zero
until reset is released. The ss_cold run at +0.5 FS then starts and converts.

Start from the rails
--------------------
With only the OTA outputs named in .ic, the first stages were left
unbalanced and both OTAs slewed to the rails in the first 100 ns (modulator_dc
at tt, nodes saved). The loop took about 37 periods to recover, which the old
40 settling periods had hidden. The servo above gives a balanced start, so
the bench settles 16 periods.

Start-up at ss_hot
------------------
The startup bench at ss_hot stopped with "timestep too small" 3.0 us into the
supply ramp (CI run of 2026-12-20). Both OTAs held a low common-mode state
there (next entry).

Low common-mode state
---------------------
With both outputs near 0 V the integrators' capacitors pulled the summing
nodes low and starved the input pair and the CMFB steering device, which
shared its tail, so the first stage went to VDD and held the second stage off.
In modulator_dc at ss_hot both OTAs sat there for 1.4 us. A detector now
raises a node when both outputs are low and pulls the first-stage outputs down
through two small NMOS devices; either output above about 0.3 V turns it off.
ota_recover, started with every OTA node at 0 V, recovers in 1.1 to 4.8 us
over the four corners, where the old OTA1 never settled at ss_hot.

CMFB common-mode error
----------------------
The steering device compared the sensed common mode with the input pair's
gates, so the current it had to take (tail less the load mirrors, set by
mirror ratios) turned into a gate-source offset at the output. OTA1 sat
9.7 mV low to 14.9 mV high of VCM across the corners and OTA2 13.5 mV low to
8.3 mV high (ota1_open, ota2_open). An error amplifier now compares the sensed
common mode with VCM and integrates onto a PMOS that injects current into the
tail, with the steering device kept as the fast path.

CMFB amplifier offset
---------------------
A plain five-transistor error amplifier left 2 to 5 mV of offset, because the
lv NMOS in weak inversion has an intrinsic gain of only 40 to 60 whatever its
length. Cascodes on both input devices remove the drain-voltage difference.

Sensed common mode at 125 C
---------------------------
With 0.5/1 um CMFB switches the sense node sat 6 mV below the output common
mode at ff_hot, from charge injection and junction leakage. The switches are
now minimum size and the switched capacitors larger.

CMFB integrator windup
----------------------
Recovery from the low state took 7.6 us at ss_hot with an 8/8 um injector and
0.34 pF on its gate, because the low state drives that gate to VDD. A 150 fF
capacitor and a smaller injector with a stronger fast path bring it back
quickly.

CMFB injector range
-------------------
With OTA2's steering device at 6 um the injector ran out of current at tt and
ff_hot, leaving 6 to 15 mV of error. At 4 um the injector carries 0.46 to
1.04 uA over the corners.

Trim bank fixed part
--------------------
rc_trim measured C1 and C2 as the total capacitance of node A, which counts
122 fF of switch junctions and wiring to ground that a virtual ground never
integrates. The fixed part had been drawn short by that amount, so the
A-to-B capacitance ran 0.805 + 0.028k of nominal for C1 and 0.786 + 0.028k
for C2. The fixed part is now drawn at 0.82 cnom, and rc_trim holds A at VCM
on its own source and reads the A-to-B current.

Noise gain of the DAC branch
----------------------------
With its switches held in phi2 the DAC branch was open in .noise, so OTA1's
noise gain was about 1.2 instead of 2.2 and input_noise read 38.6 uVrms at
ss_hot. A noiseless R_eq = T_s/C_s from each LP node to VCM now gives the
branch its conductance, and kT/C_s is still added on its own.

Pilot bridge overload
---------------------
In trim mode at tt (code 6, zero input), R_p carried 5 to 7 uA into each
summing node for the whole period and the replica took its 1.4 pC back in one
phi2 burst. About 0.8 V stood across Rz, v1 swung from 0.35 to 1.18 V, v2 sat
at the rails and DOUT stayed 0. The loop study had modelled only the bridge's
average current, and every bridge bench held the summing nodes with ideal
sources. Each side's drive is now divided to a few tens of millivolts about
VCM, the replica is 1 pF, and R_p and the replica meet at a bridge node J
(1 pF between the lines) that reaches the summing node through 100 kOhm.

Single-ended bridge
-------------------
A bridge on the P summing node alone balanced about 3 LSB low (pilot_bridge,
tt). OTA1 does not hold the summing nodes' common mode, which moved about
1 mV with the pilot, and R_p and the replica turned that into about 10 nA.
The two sides now run in antiphase, so the common mode sees the same waveform
in both pilot states.

Replica packet into the summing node
------------------------------------
With the replica's packet going straight into the summing node the balance
moved by about 9 % (zero at code 3.6 against 6.25, pilot_bridge at tt). OTA1
was still ringing from the packet when phi2 ended, and the replica kept the
1.2 mV error against a 14 mV drive. The bridge node J absorbs the packet, and
with an ideal summing node the bridge balances within 0.3 % over the R*C
corners.

Pilot bridge bench windows
--------------------------
Toggling the pilot every period, or leaving out only one to three periods
after an edge, moved the measured zero by up to 0.7 code, because J and the
summing nodes take about five periods to settle after a pilot edge. The bench
leaves five periods out after each edge and places the low stretches either
side of the high one.

CMFB switches at ss_cold
------------------------
In the running modulator at ss_cold, OTA1's output common mode sat about
9 mV above VCM and OTA2's wandered from -23 to +37 mV with the differential
signal (startup), while both open-loop benches stayed within 4 mV. Minimum
transmission gates are 0.4 to 1.3 MOhm near mid-rail at ss, 1.08 V and
-40 C, so the CMFB's switched capacitors neither reset nor settled within a
phase, and the difference in their conductance between the two swinging
outputs became a sensing error. The loop then held vcm_sense, not the
outputs, at VCM. The output-side gates are now ten times minimum. The
bottom-plate gates and those on vcm_sense stay minimum, because their
injected charge reaches the sense node and moved the output common mode by 2
to 12 mV at ten times minimum.

Switched current under gear
---------------------------
With gear integration, modulator_dc read the replica DAC's C_s 8 % low
(1.858 pF against 2.020 pF at tt), which moved every DC error by about 2 %FS,
because an average of a sampled switched current does not follow the
integrator's own charge. The bench now counts the replica's and the supply's
charge on 1 F bench capacitors fed by current-controlled sources.

Time step collapse after clock edges
------------------------------------
Several whole-modulator runs stopped with "timestep too small" 1.1 to 1.8 ns
after a rising clock edge (two mismatch samples with trap, another sample and
ss_cold at zero input with gear, startup at tt with trap). The co-simulated
logic answered the clock after 10 ps, so its output edges landed inside the
clock buffer's own transition, while the comparator regenerates. The logic's
delay is now 100 ps, closer to a flop's clock-to-output. Trap with a 5 ns step
still stopped four of the 22 modulator_dc runs there (CI run of 2026-12-21);
gear with a 5 ns step passed each of those cases, but stopped four others at
the same point after sampling edges. The comparator's latch nodes (QI, QBI
and the NOR gates' series nodes) had no wire load, so while the latch
regenerated from a small input they carried only device capacitance. With
1 to 2 fF of estimated wiring on each, those four cases pass, but in the CI
run of 2026-12-21 both ss_cold runs at +0.5 and -0.5 FS and one mismatch
sample stopped the same way, 1 to 2 ns after a sampling edge.

A closer look at a copy of the ss_cold +0.5 FS run (schematic) found the step
cut to delmin/8 (delmin is 1e-11 of the 5 ns maximum step), so Newton fails at
delmin itself, about 0.94 ns after the strobe rises, while the latch's first
stage regenerates and before any logic event is due. ngspice reports the cause
as unrecorded, which it does when a device signals non-convergence without
naming a node. The kit's OSDI models have no limiting, but the adc_bridge's
input limiting in XSPICE does. Turning that limiting off (convabsstep=10)
let both ss_cold runs finish (0.087 and 0.069 %FS), but mismatch sample 5
still stopped at the same 23.9012 us and sample 3 then stopped at 23.1013 us,
so it is not the cause either. Saving every node, or pausing and resuming the
run, also lets the ss_cold copy finish: the stops depend on the exact sequence
of steps. Each remedy so far has moved the stops to other runs; the cause is
not found, and the rows stay on the pending list.

With the locked rows on the drawn integrator 1, all 22 modulator_dc runs
finished on its first extraction, and two stopped on the next one (ss_cold at
+0.5 FS at 23.10 us, ss_hot at zero input at 5.30 us). In copies of those two
runs, itl4 = 100, gmin = 1e-10, abstol = 1e-10 and convabsstep = 10 each
stopped at the same instant. A 0.45 to 0.55 VDD band on the logic's input
bridge or a 20 ps input delay let ss_hot finish, but ss_cold then stopped at
23.10 us and 35.70 us. vntol = 10 uV let ss_hot finish and moved ss_cold's
stop to 32.70 us, and trap let ss_hot finish. So the stop does not yield to
more iterations, to gmin or to a looser current tolerance, and moves only with
changes that shift the run's trajectory or its event times. None of these
options is kept.

OTA1 output devices in the layout
---------------------------------
The first layout drew M6P and M6N at w = 32 um against 34 um (LVS). The
script divided w by the finger count in Tcl's integer arithmetic; it now
divides in floating point.

rppd in the extracted layout
----------------------------
LVS at first saw no resistors. Magic writes no EXTBlock layer and reads the
GDS back cell by cell, so EXTBlock added only in the top cell never reached
the resistor cells. layout/extblock.py adds it to every cell that holds a
resistor body.

Extracted loop bench run time
-----------------------------
ota1_loop on the first extracted block took 21 minutes at tt, against 4 s on
the schematic, because the resistors were about 590 short segments, each a
device in the netlist. With about 260 longer segments it takes 1 min 47 s.

Extracted whole-modulator run time
----------------------------------
With Magic's extraction of integrator 1, one modulator_dc run took 13.6
CPU-minutes at tt against 5.4 on the schematic. A 20-period slice showed the
cost (2.3 times the schematic's) in the device load and the matrix solve, with
the same number of time points: Magic gives every finger and every resistor
segment its own device (298 MOS and 262 rppd, against 137 and 24 once merged)
and 3809 capacitors. layout/reduce_pex.py now merges parallel transistors and
series resistor segments, and sends couplings under 1 fF to ground. On a
copy of the tt +0.5 FS run the last step cut the time from 379 to 304
CPU-seconds (schematic: 287 s, same machine and load) and left the bitstream
unchanged. ota1_loop on the reduced block takes 7 s.

Summing-node wiring
-------------------
The first row order put 473 and 539 fF on S1P and S1N and 253 fF on gp, since
those nets' trunks ran the full height of the block (extraction). The rows
were reordered so that these nets span fewer rows, with Rc beside OTA1 and the
DAC switches beside their capacitors, which gives 357 and 365 fF and 111 fF.

Copied parts in block benches
-----------------------------
ota2_open loaded OTA2 with one straight rppd of about 0.40 MOhm for Rg, where
the block's tee presents about 1.08 MOhm to integrator 1's virtual ground, so
it read OTA2's open-loop gain 2.4 to 2.6 dB low and its GBW 2 to 3 % high
(schematic, tt and ff_hot_low). ota_recover used one 100 kOhm unit for R_in
(the block has R0 + R1, 200 kOhm) and plain capacitors for C1 and C2; with the
blocks' parts OTA1 recovers in 1.23 to 2.93 us over the four corners, against
1.07 to 1.94 us before, and OTA2, which sets recover_us, moved by 1.2 % at
most. Both benches, and every other block bench, now take their parts from the
blocks' own subcircuits.

DAC top plates in the drawn block
---------------------------------
On the extracted integrator 1 the whole modulator converted with a gain error
of 1.0 to 1.4 %FS at +-0.5 FS (modulator_dc, tt to ff_hot), against 0.05 to
0.30 %FS on the schematic. Copies of the tt +0.5 FS run with parts of the
wiring capacitance deleted put all of it on the DAC's top plates: with their
capacitors deleted the error was 0.08 %FS, with only theirs kept 1.08 %FS.
The first layout ran TOPP beside TOPN and beside the other half's LP node
(16 fF each); fixed track orders with VSS shields brought every such pair
under 1 fF, but the error stayed, so the cross-coupling was not the main
term. Each top plate carries 75 fF of wiring, mostly to VSS and to its own LP
node, against the 10 fF that the schematic estimated, and it samples the
reference like C_s. Runs on the drawn block with the replica that sets the DC
line carrying the drawn 75 fF gave 0.27 and 0.64 %FS at tt (+0.5 and -0.5 FS,
scratch runs of modulator_dc), against 1.01 and 1.33 with 10 fF. The rest is
not explained yet. Shorter top-plate routes (the DAC switch rows next to the
C_s pair) would reduce the wiring itself. Since the locked rows are judged on
the drawn block, the schematic's estimate is the drawn one (80 fF on each top
plate, 110 fF on each LP line), so the replica that sets the DC line samples
the reference as the drawn DAC does. modulator_dc at +0.5 FS then gives 0.25
%FS at tt and 0.60 %FS at ff_hot, against 1.05 and 1.50 with the 10 fF
estimate (signoff sim on the drawn block, 2026-12-21).

Pilot bridge in the drawn block
-------------------------------
On the extracted integrator 1 the bridge first balanced at code 2 at ss_cold,
where the RC product wants code 0, so bridge_balance read 5.98 % against its
2 % (pilot_bridge on the drawn block; tt 1.19 %, ff_hot 0.51 %; schematic
0.79 % at ss_cold). The Y plate is switched between VCM and J, so it takes
charge through every capacitance it sees. Coupling to its own side's X and
on-units adds to the replica like extra units, coupling to the other half's
subtracts, and the load to ground hardly matters: with every capacitor on the
bridge's nets deleted in a copy, tt balanced at the schematic's code. Both
replica blocks held units of both halves, so each Y coupled about 100 fF to
each kind, which cancelled at tt only by chance. Shielding every P net from
its N net then left the own-side part alone and moved the balance 3 codes low
(9.59 % at tt). The kept layout puts one replica in each block, with VSS
shields between any two nets of one replica. The own-side coupling that
remains grows from 14 fF at code 0 to 24 fF at code 15, which read one code
low at ff_hot (4.04 %), so each Y runs beside the other half's bit-3 unit net
(8 fF per side), which subtracts only when bit 3 is on. The drawn bridge then
gives 1.19, 0.79 and 1.77 % at tt, ss_cold and ff_hot, as the schematic does,
but at ss_cold it balances 0.005 code short of rounding to code 1 (2.6 %).
Taking the remaining Y-to-unit coupling out of the switch rows and the array
would widen that margin.

OTA1's CMFB in the drawn block
------------------------------
With the block drawn, OTA1's output common mode settled 16 mV above VCM at tt
(startup on the extracted integrator 1), so cmfb1_startup never met its
10 mV window. In a copy of the netlist, deleting only the couplings from the
CMFB's switched-capacitor plates to signal and clock nets brought it back to
-1 mV; deleting the sense node's couplings changed nothing. The plates' tracks
shared their channels with PHI1B, PHI2B, su and cmfb and with the other half's
plates (up to 25 fF), so every clock edge left unequal charge on them, and each
switch's gate riser ran 0.4 um from its drain riser. A fixed track and trunk
order with VSS shields, equal far ends and the gate via moved 1.9 um from the
drain's bring every such coupling under 1 fF. cmfb1_startup on the drawn block
is then 8.9 us at tt (scratch runs of the startup bench), but 24.45 us at
ss_cold and 24.70 us at ff_hot, where the mean offset is gone (2.5 and -3.1 mV)
and the ripple of about 8 mV still touches the window late in the run. After
the bridge's rewiring the figures were 9.1, 24.5 and 24.9 us (next
entry).

OTA1's common mode in the drawn block
-------------------------------------
With the plates shielded, cmfb1_startup on the drawn block was still 24.5 us
at ss_cold and 24.9 us at ff_hot. OTA1's channels and trunks followed the net
order, so O1N ran beside IBIAS (11 fF) and pbias (16 fF), ccn beside
vcm_sense (21 fF) and gp beside ncasc (27 fF), with nothing matching on the
other half, and the bias lines and the sense node moved with the
differential signal. Each P net now runs beside its N partner between VSS
shields in every OTA1 channel and trunk, vcm_sense has a shield on each side,
and cmfb is kept off ncasc. layout/pair_balance.py lists the couplings in
which the halves still differ. The startup bench on the drawn block then gives
6.6, 12.5, 9.4 and 9.0 us at tt, ss_cold, ss_hot and ff_hot (signoff sim of
2026-12-21). A further reorder of OTA1's row, with the error amplifier and the
steering device at its left end, stopped on the time step at ss_cold and was
not kept.

OTA2's common mode at ss_cold
-----------------------------
On the drawn block cmfb2_startup is 24.9 us at ss_cold, where the schematic
gave 11.4 us. The drawn block is not the cause: a copy of its netlist with
every coupling averaged with its mirror image, so that both halves are exactly
equal, still gave 23.5 us. At ss_cold with zero input the schematic happens to
settle into a short idle pattern (0.24 V peak to peak at OTA2's outputs),
while the drawn block keeps moving through longer patterns of up to 0.5 V, and
so does the schematic with 1 mV at its input (24.4 us, and not settled with
-1 mV). OTA2's output common mode follows the larger swing by 20 to 30 mV.
This is the weakness of the earlier entries on OTA2's common mode, at another
corner, and it stays on the pending list: the fix belongs in OTA2, whose common
mode must follow its differential swing less.

Bridge span in the drawn block
------------------------------
After OTA1's channels were reordered, the drawn bridge balanced at code 0.502
at ss_cold, so bridge_balance read 2.60 % (pilot_bridge on the extracted
block). It spanned 13.2 codes from ss_cold to ff_hot, where the schematic
spans 14.0. The replica's unit nets carried about 400 fF of wiring per
replica, mostly to their VSS shields. An off unit hangs on Y, and Y samples J
when J is off its mean, so this capacitance made the replica count less at low
codes. In a copy of the reduced netlist, halving only the units' capacitance
to VSS moved ss_cold to 0.22 while ff_hot stayed at 13.68. Each replica's
switches now sit beside its own trunks, and the off switches' unit via stack
is 2 um further out. Each MIM unit still couples its top plate to its bottom
plate by 0.59 fF outside the device, so every unit counts about 2 % large. To
offset it, each Y runs beside the other half's bit-3 unit net (11 fF) and
beside its own X (6.3 fF). The bridge then balances at 5.82, 0.343 and 13.79
(1.19, 0.79 and 1.77 % at tt, ss_cold and ff_hot, signoff sim of 2026-12-21).

Newton retries from NaN
-----------------------
The design review traced the two runs that still stopped (modulator_dc at
ss_cold +0.5 FS at 16.30 us, startup at tt at 19.60 us) in a copy of ngspice
45. About 0.9 ns after the strobe rises, while the StrongARM's first stage
regenerates, the step controller took one 311 ps step. Newton diverged on it,
and because the kit's OSDI models (PSP, r3_cmc) have no limiting, the latch
nodes reached tens of kilovolts and the branch values NaN within eight
iterations. ngspice 45 then cuts the step and retries from the failed solve's
last iterate instead of the last accepted point, so every retry starts from
NaN, down to the minimum step. Divergences that stay finite recover, which is
why every option tried before (previous entry) only moved the stops. The
harness now puts a breakpoint every 100 ps on an isolated node from 0.1 to
1.5 ns after each sampling edge, so the step stays short through the
regeneration. With only that change, on the old clock and record, both runs
finish: ss_cold +0.5 FS at 0.3325 %FS and 107.7 uW, and startup at tt with
cm1 at 6.63 us and cm2 at 7.43 us, the figures that a copy of ngspice with a
corrected retry gives (signoff sim on the drawn block, 2026-12-21). That guard
cost 14 % more iterations (15 273 against 13 340 in a 14-period slice of
modulator_dc at tt), because ngspice restarts the step at a tenth of the
spacing after every breakpoint and grows it by at most two a step. Six
corners 300 ps apart, from 0.1 to 1.6 ns after the edge, still keep every
step there under about 150 ps, and gave the same two runs exactly the same
figures, at 5 % more iterations than no guard (10 659 against 10 105 in the
slice, on the smooth clock below and trap, against 12 181 with the 100 ps
train). The harness keeps the six corners.

Clock breakpoints
-----------------
In that slice most of the 225 time points of each period sat at the clock
and phase edges. After each breakpoint ngspice restarts from a tenth of the
step and takes some eight steps to grow back, and the bench clock's ramps set
16 breakpoints a period, three of its edges at instants where the logic does
nothing. The bench clock is now a smooth edge of the same 1 ns rise, 50 %
duty and 50 Ohm source, which sets no breakpoints. With the guard in place
the slice took 13 559 iterations against 15 273.

Whole-modulator record cost
---------------------------
On an idle 8-core machine of this kind at 2.0 GHz a clean clone's CI took
57 minutes and 363 CPU-minutes, and two thirds of it went to the 22
modulator_dc runs: one run at tt +0.5 FS took 10.6 CPU-minutes (signoff sim,
2026-12-21). The slice above showed the cost in the record's length, not in
its step: 225 time points a period, 3.8 iterations a point and 4.1 ms of
device evaluation an iteration, and a maximum step of 50 ns instead of 5 ns
removed only 6 % of the points. The plain triangular window needed 176
periods because what the loop filter still holds at its ends enters the
estimate. scripts/dc_error.py now corrects the triangular density by the
change of the loop's conserved charge across the window (the left
eigenvector of the loop study's period map), so modulator_dc reads 24
periods after 4. The DC record study resolves the DC error to 0.10 to 0.15
%FS with that record and 0.08 to 0.13 %FS with 32 periods, against 0.08 %FS
for the old one (model, doc/dc_record.txt). With trap and a 20 ns step under
the guard, a 32-period run at tt cost 1.8 CPU-minutes instead of 2.3 with
gear at 5 ns, and both gave the same corrected density within 1e-4 although
their window densities differ by 0.015 (0.6744 and 0.6745, +0.5 FS, signoff
sim on the drawn block).
A run of 528 periods after 4 (three times the old record, trap, tt +0.5 FS,
signoff sim on the drawn block, 26 CPU-minutes) gives 0.2554 %FS over its
whole length. Its sixteen 32-period windows, each corrected, lie 0.04 %FS
above that on average with a spread of 0.10 %FS (0.21 at most), about what
its three plain 176-period windows show (-0.12 to +0.10 %FS), while the
plain 32-period windows are up to 7.5 %FS off. Its 24-period windows spread
by 0.11 %FS (0.26 at most). The 32-period record at the start of a run gives
0.1795 %FS, the old record gave 0.1763.
Pilot bridge bench on the block's own nets
------------------------------------------
With the locked rows on the drawn integrator 1, pilot_bridge still read C1
from a schematic trim bank and R_in from two 100 kOhm units that it placed
beside the block, so bridge_balance judged the drawn bridge against schematic
parts. The bench now measures both on integrator 1's own nets. R_in is the
drop from VINP and VINN to the summing nodes over the current into the pins,
at 10 Hz, where C_lp,in takes a negligible part of it. C1 is the current into
the summing nodes, held at VCM, while XP and XN are driven in antiphase, so
the coupling from each X to the other half's summing node counts as it does in
the running integrator. The sources reach those nets through 1 F, which leaves
the operating point alone, and the 1 F capacitors are altered to 1 aF before
the transients run. The disabled bridge's load and leakage are read on the
block's own bridge as well.

On the schematic both ways give the same figures (200.026 kOhm, and 6.56 and
9.92 pF at codes 0 and 15, crossings at ff_hot_low). The drawn R_in is 0.3 %
higher, and the drawn bit 0 and bit 1 add about 250 fF per unit against
224 fF, from the wiring of their unit nets, so at code 6 the drawn C1 is
7.98 pF where the schematic bank has 7.90 pF. XP also couples 10 fF at code 0
and 49 fF at code 15 to S1N, and the two halves' C1 differ by up to 40 fF (an
AC-only copy of the bench at tt on the extracted block, 2026-12-21). The
drawn block therefore balances nearer nominal than the old figures said
(signoff sim of pilot_bridge on the extracted block, 2026-12-21):

======= ============ ============ =============== =============== ========== ==========
Corner  R_in before  R_in now     C1 before       C1 now          rc error   rc error
        (kOhm)       (kOhm)       (code 0, 15)    (code 0, 15)    before     now
======= ============ ============ =============== =============== ========== ==========
tt      200.03       200.58       6.56, 9.92 pF   6.57, 9.93 pF   1.19 %     0.07 %
ss_cold 220.01       220.63       7.21, 10.91 pF  7.22, 10.92 pF  0.79 %     0.40 %
ff_hot  180.04       180.54       5.91, 8.93 pF   5.91, 8.94 pF   1.77 %     1.25 %
======= ============ ============ =============== =============== ========== ==========

Each run of the old bench took 9.0 to 11.2 CPU-minutes, and CI runs it seven
times. The transients were the cost: six of 4.8 us at a 1 ns step and reltol
1e-4 under gear. The bank, resistors and disabled bridge beside the block took
about 40 % of that, since with the block's own nets and the old transients a
run at tt took 390 CPU-seconds against 673, and balanced at 5.816 against
5.817.

The residue is close to linear in the code, so the bench now runs the
transient only where the balance is. The first run is at the one of codes 0,
3, 6, 9, 12 and 15 nearest the code where the measured R_in*C1 crosses
nominal, and each further run one such step towards the zero, until two
neighbours bracket it.
Every corner needs two runs. Where the zero lies inside the range, the balance
comes from the same interpolation as before. At tt, code 6, on the extracted
block, a 2 ns step at reltol 3e-3 moved the residue by 0.010 nA from 1 ns at
1e-4 (0.003 code at 3.2 nA per code), while a 5 ns step moved it by 0.13 nA
(scratch runs of 2026-12-21), so the transients now run at 2 ns and 3e-3. The
windows are unchanged (pilot bridge bench windows, above). The balance code
and the ngspice CPU time of each run, old bench against new, were as follows
(signoff sim of pilot_bridge, 2026-12-21, on a machine shared with other
simulations):

=========================== ========= ============ ============ ========== ==========
Configuration and corner    View      Balance      Balance      CPU before CPU now
                                      before       now          (s)        (s)
=========================== ========= ============ ============ ========== ==========
lucimo, tt                  extracted 5.817        5.813        673        79
lucimo, ss_cold             extracted 0.343        0.336        554        71
lucimo, ff_hot              extracted 13.788       13.785       541        81
crossings, ff_hot_low       schematic 5.831        5.833        621        62
crossings, ss_cold_bcs      schematic 15.355       15.638       562        76
crossings, ff_hot_wcs       schematic -0.653       -0.347       555        60
crossings, ss_hot_high      schematic 15.355       15.638       600        67
=========================== ========= ============ ============ ========== ==========

Where the residue has no zero between codes 0 and 15, the old bench took the
zero of a line fitted through all six codes, and the new one extrapolates from
the end pair. The residue bends by about 17 % over the range (9.75 nA per three
codes at the low end and 8.08 nA at the high end, crossings at ss_cold_bcs),
so the two differ by 0.28 code at ss_cold_bcs and ss_hot_high, which are the
same run at 27 C and 1.2 V, and by 0.31 code at ff_hot_wcs. The balance code
is clamped to 15 or 0 either way, so rc_error_pct does not change there.
s1_span_mv and v1_span_mv now cover the two codes that run instead of six.

Schematic wire loads and the low common-mode state
--------------------------------------------------
Integrator 1's schematic carried estimated wire loads of 30 fF on each summing
node and 5 fF on OTA1's vcm_sense, where Magic's extraction of the drawn block
has 408 and 418 fF and 164 fF. The crossings and the block benches, which run
the schematic, so judged OTA1 on far lighter loads than drawn: ota1_loop gave
81.7 degrees and a 4.2 MHz crossover at ff_hot on the schematic, against 72.3
degrees and 2.8 MHz on the extracted block. Every net of integrator 1 and of
the leaf blocks inside it now carries its total wiring capacitance from that
extraction, couplings taken to VSS. The schematic then gives 70.8, 68.0, 78.1
and 73.4 degrees at tt, ss_cold, ss_hot and ff_hot, against 69.4, 65.3, 77.5
and 72.3 on the extracted block (ota1_loop, signoff sim of 2026-12-21), where
it gave 71.2, 61.1, 82.8 and 81.7 with the estimates. In the crossings OTA1's
margin is now 69.3 to 75.6 degrees (70.3 to 83.8 before), and the bridge
balances at the same codes.

ota_recover had rebuilt both integrators from parts, without the Rg tee, C_s,
C_lp and the pilot bridge, and held the comparator in reset. It now runs the
real integrators with the drawn integrator 1, clocked through the gate
buffers, the comparator strobed and the DAC steered by a balanced pattern.
Both OTAs leave the low state within about 1 us at tt, ss_cold and ff_hot,
overshoot, and then settle into the 10 mV window. At ss_cold OTA2's output
common mode rings with a period of about 1 us and decays slowly (60 mV at
5 us, 30 mV at 9 us), so it stays in the window only from 11.7 us, and the row
ota_recovery (at most 10 us) is missed there (ota_recover on the extracted
integrator 1, signoff sim of 2026-12-21). The other corners give 8.1 us at tt,
6.3 us at ss_hot and 4.9 us at ff_hot. With the comparator held in reset the
ss_cold run gives 11.7 us, and with the DAC idle 9.7 us (scratch copies of
the bench, same view and date), so neither drives the ringing. OTA2's common
mode is also what leaves cmfb2_startup unmet at ss_cold (OTA2's common mode at
ss_cold, above). The fix belongs in OTA2 and is not made here, so the row
stays a miss.

Maximum step and OTA1's common mode
-----------------------------------
With trap and a 20 ns maximum step, the startup run at ss_cold kept OTA1's
output common mode 6.5 to 7.5 mV above VCM on average from 11 us on, with
ripple up to 10.4 mV, so cmfb1_startup read 24.87 us (make check on a clean
clone, 2026-12-21). The same run with a 5 ns step averages 2.5 to 4.9 mV,
peaks at 9.3 mV and settles at 10.05 us. The common mode rests on the CMFB's
switched capacitors and on the differential pattern, which the longer step
resolves worse. startup, ota_recover and trim_mode therefore keep the 5 ns
step. modulator_dc keeps 20 ns, because its density rests on conserved
charge (whole-modulator record cost, above). OTA1's common mode at ss_cold
still peaks within 1 mV of the window, which leaves cmfb1_startup with
little margin there.


OTA2's common-mode sensing
--------------------------
At ss_cold OTA2's output common mode ran from 27.5 mV below to 11.5 mV above VCM
over the last 10 us of the startup run, so cmfb2_startup read 24.9 us (startup
at ss_cold on the drawn integrator 1 with OTA2 on its schematic, signoff sim
and a scratch copy that saved more nodes, 2026-12-21). The runs below are
scratch runs of the same date on the same netlists.

We first looked for a lack of loop gain. In a copy of ota2_loop with the
sensing broken at the outputs, OTA2's common-mode loop crossed at 1.29 MHz
with about 25 degrees of margin at ss_cold (35 to 42 degrees at the other
corners), and a common-mode current into gp and gn reached the outputs with a
peak of 433 mV/uA near 1.1 MHz. Two attempts aimed at that loop failed.

- A steering device of 8/1 um on a 9.5 uA tail, paid for by sinks of 6.5 uA
  per side, moved the crossover to 2.1 to 3.1 MHz and the peak to 104 to
  137 mV/uA over the four corners. The startup run at ss_cold still gave
  24.9 us, with the common mode from -23.5 to +15.8 mV.
- A share of the sinks driven from their own sense capacitors, biased by a
  small diode, lowered the crossover of the first-stage path to 1.01 MHz in
  the same .ac at ss_cold. M6 with Cc already holds the output common mode at
  those frequencies, so the split only acts like a larger Cc. It was not run
  in the modulator.

Copies of the startup run at ss_cold then replaced the switched capacitors
with an ideal average of the outputs, as a diagnosis only. The common mode
stayed within 6.1 mV with the old loop and 6.0 mV with the stronger steering
device. An ideal sense that carried 0.9 of the output common mode gave 7.0 mV
and one that carried 0.68 gave 61 mV. The loop had gain enough, and the error
came from the sensing.

Each switched capacitor had its own bottom plate. When phi2 connects the top
plates to the outputs, each bottom plate jumps by half the output difference
and then discharges into vcm_sense through a minimum transmission gate, which
at ss, 1.08 V and -40 C is slow and conducts differently at the two plate
voltages. The two halves then no longer cancel on vcm_sense. With OTA2 alone
at ss_cold, its outputs held at exactly VCM plus the modulator's recorded
swing, vcm_sense dipped at phi2 onsets by up to 11.5 mV for the largest
swings. In the run with the stronger steering device, the loop held vcm_sense
within 7 mV while the charge on the sense node moved by up to 5 mV in single
phi2 phases, and the outputs moved with it.

Switched capacitors of 25 fF let those gates settle within the phase. They
gave 10.3 mV at ss_cold with the 200 fF sense capacitors and 8.6 mV with
300 fF, and 8.4 mV with either top-plate gates of four instead of ten times
minimum or error amplifier inputs of 1.5/4 um. But ota2_open at tt then read
the output common mode 6.2 mV above VCM after 10 us, against 1.6 mV with
100 fF, because the gates' injected charge is balanced by a smaller
capacitor. A 15 fF variant stopped with "timestep too small" at 14.20 us.
None of these was kept.

Both switched capacitors now share one bottom plate, with one gate of twice
minimum for each phase. The differential charge circulates between the two
capacitors, and only common-mode charge crosses the bottom-plate gates. The
sense capacitors went from 200 to 300 fF, so that vcm_sense carries more of
the output common mode against its gate loads. With the shared plate, sense
capacitors of 200, 300 and 400 fF gave 11.4, 7.4 and 9.5 mV at ss_cold, a
spread that partly reflects how the modulator's patterns change from run to
run. At tt, ota2_open gives the same gain (60.19 dB) and supply current
(27.93 against 27.94 uA) as before and a crossover of 8.72 against 8.85 MHz
(signoff sim, 2026-12-21).

.. list-table::
   :header-rows: 1

   * - Corner
     - cm1_settle_us
     - cm2_settle_us
     - OTA2 common mode, last 10 us
   * - tt
     - 6.83
     - 7.06
     - -7.4 to +7.1 mV
   * - ss_cold
     - 9.25
     - 12.45
     - -5.7 to +7.6 mV
   * - ss_hot
     - 9.43
     - 10.63
     - -5.7 to +5.6 mV
   * - ff_hot
     - 10.43
     - 11.00
     - -9.6 to +8.8 mV

The settling times come from signoff sim of startup on the drawn integrator 1
(2026-12-21), and the common-mode range from scratch copies of the same decks
with one measure added, which repeat the settling times exactly. Averaged over
each sampling period, the common mode stays within 4.8 mV at ss_cold and
1.4 mV at the other corners. Most peaks fall within 40 ns of the comparator's
strobe, which points to its kickback, and at ff_hot they leave only 0.4 mV to
the 10 mV window.

In the whole-modulator runs of the current benches (smooth clock, six-corner
step guard, make check on a clean clone, 2026-12-21) cm2 settles at 7.83,
17.40 and 10.63 us at tt, ss_cold and ss_hot, but at ff_hot the ripple reaches
10 to 12.5 mV about VCM from 11 us on and cmfb2_startup reads 24.03 us. From
the low common-mode state at ss_cold OTA2's common mode still rings for 11.65
us (ota_recover). Both stay open.

DC gain against the ideal line
------------------------------
The ones-density rows had been judged against the loop's charge-balance line,
(2d − 1)(VREFP − VREFN) = V_in·(R + R_eq)/R_in with R_eq = T_s/C_s and
R_in = R0 + R1 = 2R, and not against the specification's line, whose gain is
1/(R·C_s·f_s). Measured from the specification's line, the drawn design missed
the 2 %FS row at three corners (modulator_dc on the drawn integrator 1,
`signoff sim`, 2026-12-22):

.. list-table::
   :header-rows: 1

   * - Corner, input
     - From the specification's line
     - From the charge-balance line
   * - tt, +0.5 FS
     - 1.00 %FS
     - 0.03 %FS
   * - tt, −0.5 FS
     - 1.04 %FS
     - 0.00 %FS
   * - ss_cold, +0.5 FS
     - 5.54 %FS
     - 0.36 %FS
   * - ss_hot, −0.5 FS
     - 6.63 %FS
     - 0.29 %FS
   * - ff_hot, +0.5 FS
     - 3.70 %FS
     - 0.43 %FS

At DC the DAC path was R in series with R_eq and the input path two rppd
units, so the gain (1 + R_eq/R)/2 moved with R·C_s·f_s only half as much as
R_eq/R does, over products of 0.86 to 1.27 at the corners. At tt the product
was 1.04, because C_s had been drawn at 1.916 pF for 2.0 pF with its switch
junctions, before the drawn top-plate wiring (80 fF each) was added to the
schematic.

The input now joins the DAC at its low-pass node. R0 runs from each input pin
to the LP line that the opposite DAC half feeds, and the four C_lp,in units
became four more C_lp units, 25.4 pF between the lines. R1 and R, both from
that line to the summing node, are now in parallel. The loop holds LP at the
summing nodes' DC level, so the input current through R0 balances the DAC's
charge per period, and the DC gain is R_eq/R0 = 1/(R0·C_s·f_s) at any R·C_s·f_s.
The integrator still sees 50 kOhm from its summing node and the DAC current
of (VREFP − VREFN)/2R at nominal, and the loop study with the drawn R2, C_A,
Rg and Rz gives H_inf = 2.06 and −71.0 dB in-band NTF power (model), against
2.04 and −71.0 dB before. C_s is drawn at 1.833 pF (34.9 um square), and
modulator_dc's replica measures 1.997 pF at tt, so R·C_s·f_s = 0.999.

The first cut of the change let the input near f_s ± f0 reach C_s through the
LP node, where it is sampled and folds into the band; only the LP capacitors
filtered it, 44.2 dB down (the loop study's alias table with C_pre taken
out, model). R0 is now
two 50 kOhm halves (two 100 kOhm units in parallel each) with C_pre, 6.35 pF,
between their midpoints, which puts the tone at f_s − f0 62.4 to 65.8 dB below
one at f0 (loop study, drawn loop, model). The first CI run of the change also
stopped startup at tt with a time step too small at 10.4 us: reset, released
at 3 us, met a clock edge, and the sampling edges fell 100 ns away from the
harness's step guard. Reset now ends 80 ns past a multiple of 200 ns, as in
the other decks.

After both changes (CI run of 419af9a, drawn integrator 1, 2026-12-22) the
error from the specification's line is 0.02 to 0.73 %FS at every corner and
0.01 to 0.69 %FS over the mismatch samples at tt; R·C_s·f_s reads 0.999,
1.186, 1.225 and 0.832 at tt, ss_cold, ss_hot and ff_hot. OTA1's loop on the
extracted block gives 69.4, 65.4, 77.5 and 72.3 deg, the input noise estimate
at ss_hot 48.5 uVrms (extracted) against 45.5 before, and cmfb2_startup now
ends at 16.9 us at ff_hot, inside its 20 us. The block is 634 370 um², against
643 440 before. Untrimmed at R·C = 0.81 and code 7, the loop study's v2 peaks
at 0.96 V, near its 1 V criterion; with the trimmed code it peaks at 0.42 V.

Long record stopped in the step guard's window
----------------------------------------------
A 528-period modulator_dc run at tt and +0.5 FS (`signoff sim` with
periods=528, integrator 1 extracted, 2026-12-22) stopped at 11.3011 us with
"timestep too small". A copy that saved the comparator's nodes shows the
strobe rising 0.4 ns after the clock edge at 11.3005 us. Steps of 6 to 88 ps
carry the run 0.16 ns into the first stage's regeneration, where the last
point is accepted. The next step, at most 135 ps to the guard's next corner,
fails down to the minimum step. v2 was −11 mV at that edge, so the latch had
a normal input. This matches the stop described under "Newton retries from
NaN", where the six corners keep each step near 150 ps, so a step of that
length can still fail. The NaN itself was not seen, because ngspice
keeps no failed iterate. The same run at −0.5 FS finished (0.02 %FS). No
fix is kept. The CI runs end at 5.85 us and all finish. A denser guard
through the first 0.5 ns of regeneration would change every run's time
points and was not tried.
