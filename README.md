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

RESULTS_TABLE

## Running it

The modulator at the typical corner, one DC input:

    make modulator

The whole check, as CI runs it (Python tests, then `signoff run` on every
configuration):

    make check

Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF
OPEN` means that everything that failed is listed in signoff/pending, which CI
prints first.

CPU_TIMES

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
