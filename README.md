# Lucimo

Lucimo is a hard-macro, second-order, single-bit continuous-time delta-sigma
modulator for IHP SG13G2, made for pressure and humidity sensor chips. It
samples at 5 MHz from a 20 MHz clock and converts a ±0.5 V differential input
in a 50 kHz band (OSR 50), from 1.08 to 1.32 V and -40 to 125 C. Its first
integrator takes feedback through a low-pass filtering switched-capacitor DAC
(LPSC-DAC), whose discrete-time pole is cancelled by a compensating zero in the
loop and matched by a low-pass filter at the input, as in "Low-Pass Filtering
SC-DAC for Reduced Jitter and Slewing Requirements on CTSDMs", sections II and
III. One 4-bit code trims both integrators' RC products.

```
            R0        R1
 VINP/N --/\/\--+---/\/\--+---------[ OTA1, C1 + bank1, Rz ]--- v1 ---[ R2 || C_A, OTA2, C2 + bank2 ]--- v2 ---[ StrongARM + SR latch ]
                |         |                  ^                                                   |                    |
           C_lp,in        +--/\/\-- LP ------+                  Rg (T network) back to OTA1 ------+                    | CMPQ
                             R      |                                                                                  v
                                C_lp + C_s: phi1 to VREFP/VREFN by the bit, phi2 onto LP          lucimo_clkgen (SystemVerilog)
                                                                                   CLK 20 MHz -> strobe, phi1, phi1_pos, phi1_neg, phi2, pilot, DOUT
```

## Results

All figures are from the schematic (transistors with junction areas and
estimated wire loads), except where a row says model. Each names the bench that
made it; the corner figures come from `signoff sim` runs of that bench and from
the CI run recorded below.

| Row (limit) | Figure | Run |
|---|---|---|
| ones_density_tt (≤ 2 %FS) | 0.00 to 0.07 %FS at +0.5, 0 and -0.5 FS | modulator_dc, tt, CI run |
| ones_density (≤ 2 %FS), every corner | 0.02 to 0.25 %FS in ten of twelve runs; no operating point at ss_cold with ±0.5 FS (pending) | modulator_dc, CI run |
| ones_density_mismatch (≤ 2 %FS) | 0.17 to 0.52 %FS in seven of ten runs; three runs stopped (pending) | modulator_dc, tt, five samples, CI run |
| distance from the specification's 1/(R·C_s·f_s) line (printed, not judged) | 0.19 to 0.23 %FS at tt, 4.2 %FS at ff_hot and 5.9 %FS at ss_hot with +0.5 FS | modulator_dc, CI run |
| power (≤ 200 µW) | 135.5 to 135.6 µW at 1.2 V | modulator_dc, tt, CI run |
| ota1_phase_margin (≥ 55°) | 61.7° (ss_cold) to 83.0° (ss_hot), crossover 4.2 to 8.0 MHz | ota1_loop, four corners, trimmed code |
| ota2_phase_margin (≥ 55°) | 82.0° (ff_hot) to 96.6° | ota2_loop, four corners |
| cmfb1_startup, cmfb2_startup (≤ 20 µs) | not met: 24.8 µs to not settled in the 25 µs run, and at ss_hot the run stops at 3.0 µs; OTA2's output common mode sits 23 mV below VCM at tt | startup, four corners, CI run |
| input_noise (≤ 60 µVrms), an estimate | 38.6 µVrms: 35.9 from .noise of integrator 1, 14.4 from kT/C_s | noise, ss_hot |
| integrator_rc (≤ 4 %) | 0.94 % (tt) to 1.97 % (ss_cold) | rc_trim, four corners |
| bridge_balance, the project's own (≤ 2 %) | 0.61 % (ff) to 0.94 % (ss) | pilot_bridge, 27 C |
| peak_sndr (≥ 64 dB, model) | no model yet; the ideal-loop study (model) gives 68.4 to 70.3 dB | scripts/loop_design.py |
| jitter_loss, model_agreement | no model yet | |

OTA1's offset is 0.44 mV sigma over five mismatch samples (ota1_offset, tt),
a little over the plan's 0.4 mV, and the comparator resolves 1 mV in 2.2 ns at ss_cold
(comparator bench). Everything not yet met or built is in signoff/pending.

## Running it

The modulator at the typical corner, one DC input:

    make modulator

The whole check, as CI runs it (Python tests, then `signoff run` on every
configuration):

    make check

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF
OPEN` means that everything that failed is listed in signoff/pending, which CI
prints first.

One modulator_dc run at tt takes about 22 minutes of one core on this
machine (run of 2026-12-20, +0.5 FS). The whole CI run took 64 minutes on
8 cores (392 CPU minutes, clean clone, 2026-12-20); it runs 22 whole-modulator transients, so it is far above the
30 minutes that CI aims at, and on a 2-core machine it would not fit CI's
limit.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and judges each row of the specification |
| ngspice 45 with the kit's OSDI models | every circuit simulation, with the clock generator co-simulated through d_cosim |
| Icarus Verilog 13 | builds the clock generator for co-simulation (`make rtl`) |
| IHP SG13G2 kit under $PDK_ROOT | sg13_lv devices, rppd, cap_cmim, cparasitic and the standard cells |
| Python 3 with numpy, scipy, pytest | the loop study, the measurement code and its tests |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block per file: ota1, ota2, comparator, lpsc_dac, trim_bank, pilot_bridge (leaf blocks), integrator1, integrator2, lucimo_core (parents) |
| rtl/ | lucimo_clkgen.sv, the phase generator and output retiming |
| benches/ | ngspice decks, one per bench |
| scripts/, lucimo/ | the loop study, the DC-error measurement and the RC trim command |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the loop study's table, the design review and the failure log |
