# Lucimo

Lucimo is a hard-macro, second-order, single-bit continuous-time delta-sigma
modulator for IHP SG13G2, made for pressure and humidity sensor chips. It
samples at 5 MHz from a 20 MHz clock and converts a ±0.5 V differential input
in a 50 kHz band (OSR 50), from 1.08 to 1.32 V and -40 to 125 C. Its first
integrator takes feedback through a low-pass filtering switched-capacitor DAC
(LPSC-DAC), whose discrete-time pole is cancelled by a compensating zero in the
loop, as in "Low-Pass Filtering SC-DAC for Reduced Jitter and Slewing
Requirements on CTSDMs", sections II and III. The input joins the DAC at its
low-pass node (LP) through R0, so the input filter that the paper matches to
the DAC's pole is that very pole, and the DC gain is 1/(R0·C_s·f_s) at every
corner. One 4-bit code trims both integrators' RC products.

```
         R0/2   R0/2              R1 || R
 VINP/N --/\/\-+-/\/\--+-- LP --+--/\/\--+------[ OTA1, C1 + bank1, Rz ]--- v1 ---[ R2 || C_A, OTA2, C2 + bank2 ]--- v2 ---[ StrongARM + SR latch ]
               |       |                 |                                                                           |               |
             C_pre  C_lp, C_s            +---------- Rg (T network) back to OTA1 ------------------------------------+               | CMPQ
                    C_s: phi1 to VREFP/VREFN by the bit, phi2 onto LP                                                                v
                                                                                                                       lucimo_clkgen (SystemVerilog)
                                                                                       CLK 20 MHz -> strobe, phi1, phi1_pos, phi1_neg, phi2, pilot, DOUT
```

The loop holds LP at the summing nodes' DC level, so the input current through
R0 balances the DAC's charge of C_s·(VREFP − VREFN) per period, and R1 and R in
parallel carry only the filtered difference to OTA1. C_s is drawn so that each
side delivers the charge of 2.0 pF with its wiring, which puts R0·C_s·f_s at
0.999 at tt. Because C_s samples LP at every phi2, input near a multiple of
f_s reaches the band through the R0–C_lp pole alone only 44 dB down. R0 is
therefore split in two halves with C_pre = 6.35 pF between the midpoints, a
pole near 500 kHz, which gives 62 to 66 dB at f_s ± 16 kHz and moves the
band's gain by under 0.05 dB (loop study, linear loop, model,
doc/loop_design.txt; the 44 dB is the same study with C_pre taken out).

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for the analog blocks and the logic |
| VINP, VINN | analog in | VCM ± 0.25 V each | differential input from a buffered bridge, ±0.5 V full scale |
| VCM | analog in | 0.5 V | common mode of the input, the DAC and both OTA outputs |
| VREFP, VREFN | analog in | 0.85 V, 0.15 V | DAC references, VCM ± 0.35 V |
| IBIAS | analog in | 5 µA into the pin | bias current, mirrored to both OTAs |
| CLK | digital in | 20 MHz | clock; one sample period is four clock cycles |
| RST_N | digital in | active low | holds every phase low and DOUT at 0 |
| TRIM0 to TRIM3 | digital in | static | trim code shared by both integrators |
| TRIM_EN | digital in | static | trim mode, which runs the pilot bridge |
| DOUT | digital out | 0 to VDD | retimed bit, changes 25 ns after the sampling edge |

## Results

The configuration of the locked rows simulates integrator 1 as the reduced
extraction of its drawn block and every other block as its schematic
(transistors with junction areas and estimated wire loads). Every figure below
comes from the CI run of commit 419af9a (.ci/run on a clean clone beside
shared/, 2026-12-22: `signoff run` of signoff/lucimo.toml,
signoff/crossings.toml and signoff/integrator1.toml). Ranges span the three
DC inputs, or the five mismatch samples at +0.5 and -0.5 FS. Rows that are not met, and the rows of
the model and the logic that are not built yet, are listed with their reasons
in signoff/pending.

| Row (limit) | tt | ss_cold | ss_hot | ff_hot | mismatch, tt |
|---|---|---|---|---|---|
| ones_density_tt, ones_density (≤ 2 %FS) | 0.05 to 0.15 | 0.02 to 0.16 | 0.07 to 0.29 | 0.19 to 0.73 | 0.01 to 0.69 |
| R·C_s·f_s of the line, measured | 0.999 | 1.186 | 1.225 | 0.832 | — |
| power (≤ 200 µW) | 140.9 to 141.2 | — | — | — | — |
| ota1_phase_margin (≥ 55°), extracted | 69.4 | 65.4 | 77.5 | 72.3 | — |
| ota2_phase_margin (≥ 55°) | 87.2 | 94.3 | 90.1 | 79.9 | — |
| cmfb1_startup (≤ 20 µs) | 6.1 | 9.4 | 8.2 | 8.9 | — |
| cmfb2_startup (≤ 20 µs) | 7.1 | 13.4 | 9.5 | 16.9 | — |
| input_noise (≤ 60 µVrms), an estimate, extracted | — | — | 48.5 | — | — |
| integrator_rc (≤ 4 %), schematic bank | 1.22 | 1.81 | 1.28 | 2.61 | — |
| bridge_balance, our own (≤ 2 %), at 27 C, extracted | 0.05 | 0.40 | — | 1.25 | — |
| trim_mode_swing, our own (≤ 250 mV) | 133 | — | — | — | — |
| ota_recovery, our own (≤ 10 µs) | 8.3 | 11.7, not met | 5.9 | 4.9 | — |

The DC error is judged against the specification's line, whose gain is
1/(R·C_s·f_s) with the R and C_s of the corner. modulator_dc measures both at
the corner, R on a replica of the 100 kOhm unit and C_s as a replica DAC's
charge from VREFP per period over VREFP − VCM. It reads 24 periods after a
4-period settle, and scripts/dc_error.py corrects their triangular-window
density by the charge that the loop filter still holds at the window's ends
(the loop study's conserved charge, lucimo/density.py). On the loop study's
model that record resolves the DC error to 0.09 to 0.13 %FS
(doc/dc_record.txt). One 528-period run at tt and −0.5 FS
(`signoff sim` of modulator_dc with periods=528, integrator 1 extracted,
2026-12-22) reads 0.02 %FS over its whole record, and its 22 windows of 24
periods, each corrected as scripts/dc_error.py corrects the record, read
0.12 %FS on average, 0.07 standard deviation, 0.32 at most. The
same run at +0.5 FS stopped at 11.3 µs with a time step too small, 0.6 ns
after a sampling edge inside the comparator's step guard, and gave no figure
(design failure log, long record stopped in the step guard's window); the CI
runs end at 5.85 µs.

integrator_rc judges the products of rppd and cmim that the trim code
restores, R_in (two 100 kOhm units) times C1 and R2 times C2. With the DAC
running, the input reaches the summing node through R0 + R_p + R0·R_p/R_eq
(R_p = R1 || R), which is 2R at nominal but also moves with R·C_s·f_s, and
that part no code can trim (design review, R3 and J3).

The crossings of the specification's ranges (signoff/crossings.toml, every
block on its schematic, integrator 1 with its drawn wire loads) hold the block
budgets of the plan:

| Crossing row (limit) | ff, 1.08 V, 125 C | ss, -40 C, bcs | ff, 125 C, wcs | ss, 1.32 V, 125 C, bcs |
|---|---|---|---|---|
| OTA1 phase margin (≥ 55°) | 75.6 | 69.3 | 74.5 | 74.5 |
| OTA2 phase margin (≥ 55°) | 86.2 | 83.5 | 90.2 | 79.5 |
| OTA1 output common mode (≤ 10 mV) | 1.03 | 0.30 | 0.46 | 0.41 |
| OTA2 output common mode (≤ 10 mV) | 1.46 | 0.63 | 1.39 | 1.43 |
| comparator decision at 1 mV (≤ 10 ns) | 0.65 | 2.16 | 0.40 | 0.61 |
| DAC switch resistance (≤ 2.5 kOhm) | 0.69 | 1.99 | 0.48 | 0.73 |
| DAC leakage (≤ 5 nA) | 2.31 | 0.00 | 1.88 | 1.26 |
| bank monotonic (1) | 1 | 1 | 1 | 1 |
| bridge balance at 27 C (≤ 2 %) | 1.19 | 0.51 | 0.79 | same die as ss, -40 C |

Integrator 1 is drawn by layout/integrator1.tcl from the kit's generators
(layout/README.md) on 0.63 mm² (634 370 µm²). It has zero DRC errors and an
LVS match, and its planted fault (a C1 unit strapped to the wrong bit) fails
LVS. `make pex` takes Magic's extraction of it and merges parallel transistors
and series resistor segments (layout/reduce_pex.py), so that a whole-modulator
run on the drawn block costs about what one on the schematic does. The
configuration of the locked rows simulates that netlist, and
signoff/integrator1.toml checks the layout and runs OTA1's loop on it at tt,
ss_cold and ff_hot (69.4, 65.4 and 72.3°). Every estimated wire load of integrator 1's
schematic is the net's wiring capacitance in Magic's extraction of the drawn
block, so the crossings and the block benches see the drawn loads (design
failure log, schematic wire loads and the low common-mode state).

![Integrator 1](doc/integrator1_layout.png)

OTA1's offset is 0.56 mV sigma over five mismatch samples (ota1_offset at tt,
schematic, `signoff sim` of 2026-12-21), over the plan's 0.4 mV; an earlier
run had given 0.41 mV, and the difference was not traced. The loop study's
drawn loop, with ideal blocks, gives 68.0 to 70.5 dB peak SQNR
(doc/loop_design.txt), which is no model figure.

## Running it

The modulator at the typical corner, one DC input:

    make modulator

The whole check, as CI runs it (Python tests, integrator 1 drawn and
extracted, then `signoff run` on the configuration of the locked rows, on the
crossings and on integrator 1's configuration, one after another on every
core):

    make check

Both install the Python packages they need. Only a last line of `SIGNOFF PASS`
from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending, which `make check` prints first.

One modulator_dc run at tt, +0.5 FS, took 48 seconds on one core in that CI
run (ngspice's rusage: 4 203 accepted and 207 rejected time points, 20 473
iterations, which do not depend on the machine). The longest run is
trim_mode's, 151 seconds (21 767 accepted time points, 95 545 iterations).
signoff labels the rows "on the schematic" because the other blocks are
schematics. The whole CI run took 7.1 minutes on 8 cores and 41.2 CPU-minutes
(40.7 user, 0.5 system, GNU time) on an AMD EPYC machine with nothing else
running. The CI run of 2026-12-21 on an Intel(R) Xeon(R) Processor @ 2.00GHz,
with the same time points within 1 %, took 19.9 minutes and 98.1 CPU-minutes,
and its modulator_dc run at tt 142 CPU-seconds and trim_mode 504, so that
machine is about 3.3 times slower and stays just inside the 100 CPU-minutes.
Every run stays under a quarter of its time limit: trim_mode has 45 minutes,
startup 40, modulator_dc and ota_recover 15. A 2-core machine of the slower
kind would need about an hour, inside CI's limit of 120 minutes.

The block benches build their loads and bias from the blocks' own
subcircuits (the 100 kOhm unit, the 1 MOhm arm, Rz and the Rg tee in
integrator1.sp, R2 with C_A in integrator2.sp, the trim banks, the comparator
and the core's PMOS bias mirror in lucimo_core.sp), so each geometry is written
once. The capacitor replicas that measure the process corner are plain
cap_cmim lines, and the open-loop benches load the OTA outputs with their own
cparasitic lines. ota_recover and pilot_bridge instantiate the real
integrators and measure on their own nets.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and judges each row of the specification; its last line is the verdict |
| ngspice 45 with the kit's OSDI models | every circuit simulation, with the clock generator co-simulated through d_cosim |
| Icarus Verilog 13 | builds the clock generator for co-simulation (`make rtl`) |
| IHP SG13G2 kit under $PDK_ROOT | sg13_lv devices, rppd, cap_cmim, cparasitic and the standard cells |
| Python 3 with numpy, scipy, pytest | the loop study, the measurement code and its tests |
| Magic with the kit's device generators | draws integrator 1 (`make layout`); `signoff extract` gives its extraction, which layout/reduce_pex.py merges (`make pex`) |
| KLayout's Python module ($PYTHON_EXE) | adds the EXTBlock layer to the GDS and draws the layout picture |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block per file: ota1, ota2, comparator, lpsc_dac, trim_bank, pilot_bridge (leaf blocks), integrator1, integrator2, lucimo_core (parents, with the small shared subcircuits of their parts) |
| rtl/ | lucimo_clkgen.sv, the phase generator and output retiming |
| benches/ | ngspice decks, one per bench, and the includes they share (harness, trim code, balanced start, loop probe) |
| scripts/, lucimo/ | the loop study, the DC record study, the DC-error measurement and the RC trim command |
| signoff/ | the configuration of the locked rows, the crossings configuration, integrator 1's configuration, the locked limits and the pending list |
| layout/ | the Magic script of integrator 1, its GDS fix-up and picture scripts, and its notes |
| doc/ | the loop study's and the DC record study's tables, the design review and the failure log |
