Design failures
===============

Each entry is a failure met while building Lucimo: what failed, why, and what
was changed. Figures name the run that showed them.

OTA1 gain
---------
The first OTA1 had 54 dB of open-loop gain (schematic, ota1_open at tt) against
60 dB. The kit's lv NMOS has an Early voltage of only 1 to 2.5 V even at
L = 4 um. The input pair went to L = 3 um and the output sink got a cascode.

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
of ten, which keeps the inputs within 50 mV of VCM, and gives sigma = 0.36 mV
over five mismatch samples at tt (schematic, ota1_offset). The modulator
itself holds the summing nodes at VCM through R_in, so it does not see this
state in the runs made so far.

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
2026-12-20). The DC-balanced start leaves both comparator inputs at VCM and its
latch undefined, so the decision flips between iterations. Starting the latch
in a defined state with v2 20 mV off balance let a 150 ns run at ss_cold start
after two tries, against ten or more without; the whole-modulator runs with
that start have not been made yet, so ones_density stays on the pending list.

Start-up at ss_hot
------------------
The startup bench at ss_hot stopped with "timestep too small" 3.0 us into the
supply ramp (CI run of 2026-12-20), so both CMFB rows have no figure there.
The cause has not been found yet.

CMFB common-mode error
----------------------
Both OTAs' switched-capacitor CMFB steers part of the first stage's tail
current. The steering device's gate-source voltage at its share of the current
sets the output common mode, so the loop gain does not remove its drift: OTA1
sits 10 to 15 mV off VCM at ss and ff (ota1_open) and OTA2 23 mV below VCM in
the running modulator at tt (startup). Neither enters the 10 mV window of the
start-up rows. CMFB on the output stage's current sinks is the planned fix.
