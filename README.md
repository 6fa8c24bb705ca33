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
comes from the CI run of commit 43346f9 (2026-12-21) on a clean clone
(`signoff run` of signoff/lucimo.toml, signoff/crossings.toml and
signoff/integrator1.toml). Ranges span the three DC inputs, or the five
mismatch samples at +0.5 and -0.5 FS. Rows that are not met, and the rows of
the model and the logic that are not built yet, are listed with their reasons
in signoff/pending.

| Row (limit) | tt | ss_cold | ss_hot | ff_hot | mismatch, tt |
|---|---|---|---|---|---|
| ones_density_tt, ones_density (≤ 2 %FS) | 0.04 to 0.18 | 0.00 to 0.29; +0.5 FS no figure | 0.00 to 0.34 | 0.17 to 0.60 | 0.01 to 0.41 |
| power (≤ 200 µW) | 140.2 | — | — | — | — |
| ota1_phase_margin (≥ 55°) | 69.4 | 65.3 | 77.5 | 72.3 | — |
| ota2_phase_margin (≥ 55°) | 88.0 | 95.7 | 90.8 | 80.5 | — |
| cmfb1_startup (≤ 20 µs) | no figure | 11.7 | 9.4 | 9.0 | — |
| cmfb2_startup (≤ 20 µs) | no figure | over 25 | 10.6 | 11.0 | — |
| input_noise (≤ 60 µVrms), an estimate | — | — | 45.5 | — | — |
| integrator_rc (≤ 4 %), schematic bank | 1.22 | 1.81 | 1.28 | 2.61 | — |
| bridge_balance, our own (≤ 2 %), at 27 C | 1.19 | 0.79 | — | 1.77 | — |
| trim_mode_swing, our own (≤ 250 mV) | 141 | — | — | — | — |

The DC error is judged against the charge-balance line of the corner's R and
C_s, and the distance from the specification's 1/(R·C_s·f_s) line is printed
beside it (design review, R7).

Before the locked rows moved to the drawn block, the same rows with integrator
1 on its schematic gave the following (CI run of 2026-12-21, commit 486ba0f).
There, the ss_cold runs at ±0.5 FS and one mismatch sample stopped on the time
step (design failure log).

| Row (limit), integrator 1 on its schematic | tt | ss_cold | ss_hot | ff_hot | mismatch, tt |
|---|---|---|---|---|---|
| ones_density_tt, ones_density (≤ 2 %FS) | 0.04 to 0.11 | 0.00 at 0 FS; ±0.5 FS no figure | 0.00 to 0.30 | 0.00 to 0.29 | 0.05 to 0.59; one sample no figure |
| power (≤ 200 µW) | 136.7 to 136.8 | — | — | — | — |
| ota1_phase_margin (≥ 55°) | 71.2 | 61.1 | 82.8 | 81.7 | — |
| cmfb1_startup (≤ 20 µs) | 6.2 | 7.7 | 6.9 | 7.6 | — |
| cmfb2_startup (≤ 20 µs) | 7.4 | 11.4 | 9.5 | 24.2 | — |
| input_noise (≤ 60 µVrms), an estimate | — | — | 45.4 | — | — |
| bridge_balance, our own (≤ 2 %), at 27 C | 1.19 | 0.79 | — | 1.77 | — |
| trim_mode_swing, our own (≤ 250 mV) | 132 | — | — | — | — |

OTA2's phase margin and integrator_rc do not depend on integrator 1's netlist.

The crossings of the specification's ranges (signoff/crossings.toml, every
block on its schematic) hold the block budgets of the plan:

| Crossing row (limit) | ff, 1.08 V, 125 C | ss, -40 C, bcs | ff, 125 C, wcs | ss, 1.32 V, 125 C, bcs |
|---|---|---|---|---|
| OTA1 phase margin (≥ 55°) | 82.6 | 70.3 | 76.2 | 83.8 |
| OTA2 phase margin (≥ 55°) | 86.8 | 85.0 | 90.9 | 80.2 |
| OTA1 output common mode (≤ 10 mV) | 1.74 | 0.51 | 1.40 | 1.25 |
| OTA2 output common mode (≤ 10 mV) | 2.20 | 0.67 | 2.24 | 2.14 |
| comparator decision at 1 mV (≤ 10 ns) | 0.65 | 2.16 | 0.40 | 0.61 |
| DAC switch resistance (≤ 2.5 kOhm) | 0.69 | 1.99 | 0.48 | 0.73 |
| DAC leakage (≤ 5 nA) | 2.31 | 0.00 | 1.88 | 1.26 |
| bank monotonic (1) | 1 | 1 | 1 | 1 |
| bridge balance at 27 C (≤ 2 %) | 1.19 | 0.51 | 0.79 | 0.51 |

Integrator 1 is drawn by layout/integrator1.tcl from the kit's generators
(layout/README.md) on 0.64 mm² (643 440 µm²). It has zero DRC errors and an
LVS match, and its planted fault (a C1 unit strapped to the wrong bit) fails
LVS. `make pex` takes Magic's extraction of it and merges parallel transistors
and series resistor segments (layout/reduce_pex.py), so that a whole-modulator
run on the drawn block costs about what one on the schematic does (304 against
287 CPU-seconds for modulator_dc at tt, scratch runs of 2026-12-21 on an
earlier layout, same machine and load). The configuration of the locked rows
simulates that netlist, and signoff/integrator1.toml checks the layout and runs
OTA1's loop on it at tt, ss_cold and ff_hot (69.4, 65.3 and 72.3°). The
schematic's wire loads on the DAC follow the drawn block (design failure log,
DAC top plates in the drawn block).

![Integrator 1](doc/integrator1_layout.png)

OTA1's offset is 0.41 mV sigma over five mismatch samples (ota1_offset at tt,
`signoff sim` of 2026-12-21), a little over the plan's 0.4 mV. The loop study's
ideal loop gives 68.4 to 70.3 dB peak SQNR (doc/loop_design.txt), which is no
model figure.

## Running it

The modulator at the typical corner, one DC input:

    make modulator

The whole check, as CI runs it (Python tests, integrator 1 drawn and
extracted, then `signoff run` on the configuration of the locked rows, on the
crossings and on integrator 1's configuration, side by side):

    make check

Both install the Python packages they need. Only a last line of `SIGNOFF PASS`
from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that
failed is listed in signoff/pending, which `make check` prints first.

One modulator_dc run at tt on the drawn integrator 1 takes 5.2 CPU-minutes
(`make modulator` on a clean clone of commit 43346f9, 2026-12-21, +0.5 FS,
layout and extraction included); it is the longest bench. signoff labels its
rows "on the schematic" because the other blocks are schematics. The whole CI
run took 25.9 minutes on 8 cores and 174.7 CPU-minutes (.ci/run on a clean
clone of commit 43346f9 next to the shared lock, 2026-12-21, with nothing else
running): inside the 30-minute aim and the 200 CPU-minutes. A fresh clone of
commit 9d05a29 with no shared lock beside it (so the lock check was N/A) gave
the same figures in 24.6 minutes and 164.3 CPU-minutes. The three
configurations run side by side, the locked rows' on every core and the other
two on one and two. A 2-core machine would need about 90 minutes, inside CI's
limit of 120.

The block benches build their loads and bias from the blocks' own
subcircuits (the 100 kOhm unit, the 1 MOhm arm, Rz and the Rg tee in
integrator1.sp, R2 with C_A in integrator2.sp, the trim banks, the comparator
and the core's PMOS bias mirror in lucimo_core.sp), so each geometry is written
once. The capacitor replicas that measure the process corner are plain
cap_cmim lines, and the open-loop benches load the OTA outputs with their own
cparasitic lines. ota_recover still rebuilds both integrators from those
subcircuits and writes their schematic wire loads (30 to 70 fF) again, where
it should instantiate integrator1 and integrator2; no row reads it, so CI does
not run it.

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
