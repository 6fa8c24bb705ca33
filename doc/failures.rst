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
