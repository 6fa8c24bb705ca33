Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only
the specification, the plan and the reference paper. They worked concrete cases
by hand and with ideal behavioural loops. A second reading of the plan later
added two cases (P1 and P2). Each row below names the test or run that covers
the case today; where nothing covers it yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An NTF with H_inf = 1.5 gives 64.2 dB peak SQNR at tt and about 61 dB
       with a 16 kHz tone, leaving nothing for circuit losses.
     - high
     - H_inf near 2 with an optimized zero pair through Rg.
     - Loop study (``make loop``, doc/loop_design.txt): 69.2 to 70.3 dB at
       4 kHz and 68.4 to 69.3 dB at 16 kHz over R·C = 0.81 to 1.21, ideal
       loop. The model's peak_sndr row is not built yet (signoff/pending).
   * - R2
     - Trimming for the least in-band noise runs to the end of the bank,
       because the noise keeps falling as C1 shrinks.
     - high
     - Trim-mode pilot bridge whose residue grows with the distance from
       balance.
     - Loop study: without the pilot the picks are codes 0, 11 and 1; with it
       15, 6 and 0 against balanced codes 14.6, 6.25 and 0.08. The bridge
       circuit is in circuits/pilot_bridge.sp; the production trim is not
       built yet (signoff/pending).
   * - R3
     - One shared code cannot trim the DAC path, which moves as 2x/(1+x),
       together with R2·C2.
     - high
     - The code targets the rppd-times-cmim products R_in·C1 and R2·C2 with
       equal relative steps; Rz sits behind the bank so the code moves tau_c
       too.
     - rc_trim (integrator_rc row) at every corner; the loop study's peak SQNR
       at both R·C extremes with the trimmed code.
   * - R4
     - With C1 = 2 pF and Rz = 655 kOhm the OTA1 loop closes at 0.71 MHz and
       the loop falls to 50 to 54 dB.
     - high
     - C1 near 8 pF; the loop study then moved Rz to 115.6 kOhm, so the
       feedback factor is 0.30.
     - ota1_loop prints the crossover and closed-loop bandwidth at every
       corner (4.2 MHz at ff_hot and 4.4 MHz at ss_hot, short of the 4.5 MHz
       budget, against 8.0 MHz at ss_cold); the loop study's SQNR against
       OTA1 GBW (64.9 dB at 10 MHz, 69.9 dB at 15 MHz, ideal model).
   * - R5
     - Three registers sampling a slow latch could set phi1_pos and phi1_neg
       together and short the references.
     - medium-high
     - One capture flop (dout); phi1_pos and phi1_neg are registered from it.
     - rtl/lucimo_clkgen.sv has one flop on cmp_q. The comparator bench at
       ss_cold gives the decision times. The logic's self-checking bench is
       not built yet (signoff/pending).
   * - R6
     - The DC budget left out OTA1's noise gain on offset and the weak charge
       of a 50 ns phi2.
     - medium-high
     - phi2 of 100 ns; OTA1 input devices of 150 um² each.
     - modulator_dc at every corner; ones_density_mismatch; the ota1_offset
       bench.
   * - R7
     - The specification's 1/(R·C_s·f_s) line and the charge-balance line
       part at the outer corners.
     - high (as raised)
     - The row is judged against the charge-balance line of the corner's R
       and C_s; the distance from the specification's form is printed beside
       it.
     - modulator_dc prints error_pct and sc_line_error_pct in every run: at
       +0.5 FS the charge-balance distance is 0.03 to 0.25 %FS while the
       specification's form is 0.23 %FS away at tt, 4.2 %FS at ff_hot and
       5.9 %FS at ss_hot (CI run of 2026-12-20).
   * - R8
     - A plain deck cannot give model_agreement, and the model had no offset
       or charge-per-bit terms.
     - medium
     - modulator_dc becomes a command once the model exists.
     - None yet: the model is not built (signoff/pending).
   * - R9
     - 22 whole-modulator transients at about 12 minutes each threaten CI's
       time.
     - medium
     - DC-balanced start, 40 settling periods and a 256-period triangular
       window; no planted fault on modulator_dc.
     - The CPU time of one modulator_dc run (about 22 minutes at tt) and of
       the whole CI run (64 minutes on 8 cores) is in the README. Before the fix of its simulator
       settings and trim banks, one run did not finish in 30 minutes.
   * - P1
     - The pilot bridge is never simulated as a circuit, so a bridge that
       balances off nominal, or is wired with the wrong sign, passes every
       row.
     - high
     - A transistor-level bench of the bridge at 27 C for each process corner.
     - benches/pilot_bridge.sp and the project's bridge_balance row: the
       bridge's balance code and the R_in·C1·f_s error there, at 27 C on
       tt, ss and ff, with the residue's sign. Feeding the residue per code
       into the model waits for the model (signoff/pending).
   * - P2
     - Trim units switched off to VCM hang on OTA1's summing node and cost
       tens of degrees of phase margin on slow dies.
     - high
     - An off unit's switched plate goes to its own fixed plate, so it adds
       only switch junctions to the summing node.
     - circuits/trim_bank.sp; ota1_loop rebuilds integrator 1 from the real
       blocks and runs at every corner with the code its process trims to at
       27 C (code 0 on ss, 15 on ff). The variant tied to VCM was not
       simulated.
