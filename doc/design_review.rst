Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only
the specification, the plan and the reference paper. They worked concrete cases
by hand and with ideal behavioural loops. A second reading of the plan later
added two cases (P1 and P2). A review of the first circuit, which read every
netlist and bench and ran them, found F1 to F8. A review of the corners and
the drawn integrator 1 found G1 to G6 and H1 to H4. A review of the input's
move onto the DAC's low-pass node, which read the change and worked its cases
by hand and on the loop study's model without running the circuit, found J1 to
J3. Each row below names the test or run that covers the case today; where
nothing covers it yet, the row says so.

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
     - Loop study, with the bridge's real waveform: without the pilot the
       picks are codes 0, 11 and 1; with it 15, 6 and 0, the balanced codes.
       The bridge circuit is in circuits/pilot_bridge.sp; the production trim
       is not built yet (signoff/pending).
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
       corner; on the schematic it crosses at 4.2 MHz at ff_hot, short of
       the 4.5 MHz budget, and the extracted integrator 1 crosses at 2.78 to
       4.73 MHz (signoff/integrator1.toml, tt, ss_cold, ff_hot). The loop
       study's SQNR against OTA1 GBW (64.9 dB at 10 MHz, 69.9 dB at 15 MHz,
       ideal model).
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
     - phi2 of 100 ns; OTA1 input devices of at least 100 um² each.
     - modulator_dc at every corner; ones_density_mismatch; the ota1_offset
       bench.
   * - R7
     - The specification's 1/(R·C_s·f_s) line and the charge-balance line
       part at the outer corners.
     - high (as raised)
     - The input joins the DAC's low-pass node, so the gain is
       1/(R0·C_s·f_s), and C_s is drawn for 2.0 pF with wiring.
     - modulator_dc's error_pct from that line: 0.02 to 0.73 %FS at every
       corner, at most 0.69 in mismatch (CI run of 419af9a).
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
     - DC-balanced start and a short record; no planted fault on
       modulator_dc. The record is now 4 + 24 periods with the density
       corrected by the loop's conserved charge (G6).
     - The README gives the CPU time of one modulator_dc run, its time
       points, and the CPU time and duration of the whole CI run, with the
       CPU model and the run that measured them.
   * - P1
     - The pilot bridge is never simulated as a circuit, so a bridge that
       balances off nominal, or is wired with the wrong sign, passes every
       row.
     - high
     - A transistor-level bench of the bridge at 27 C for each process corner.
     - benches/pilot_bridge.sp drives the real bridge into the real
       integrator 1 and gives the project's bridge_balance row at 27 C on tt,
       ss and ff, with C1 and R_in measured on the drawn block's own nets,
       and the crossings' bridge row on the schematic (README), with the
       residue's sign. Feeding the residue per code into the model waits
       for the model (signoff/pending).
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
   * - F1
     - One modulator_dc run took 23 CPU-minutes at tt and CI took 74
       minutes on 8 cores. The operating point failed and fell back to a
       transient one, a 2 ns step was forced, the record was 40 + 256
       periods, and each of six banks had its own code inverters.
     - high
     - A defined start (servo and CMFB ties until reset, named switched
       capacitors and latch, rshunt), a longer step, a shorter record, one
       set of code inverters in the core. The record is now 4 + 24 periods,
       its triangular density corrected by the loop's conserved charge
       (G6).
     - scripts/dc_record.py (doc/dc_record.txt, model of the drawn loop):
       the corrected 4 + 24 record resolves the DC error to 0.10 to 0.15 %FS
       over 121 inputs at R·C = 0.81, 1 and 1.21, against 0.08 %FS for the
       old plain 16 + 176 record, both measured against a corrected run of
       12 000 periods. The README gives the CPU time of one run and of CI.
       The reduced extraction of integrator 1 (layout/reduce_pex.py and its
       tests) costs about what the schematic does.
   * - F2
     - In trim mode at tt the bridge's 5 to 7 µA and 1.4 pC packets drove
       v1 from 0.35 to 1.18 V per side, v2 to the rails and DOUT to 0.
     - high
     - Drives a few tens of millivolts about VCM, a 1 pF replica, and a
       bridge node J that reaches the summing node through 100 kOhm.
     - trim_mode (whole modulator in trim mode at tt over one pilot period)
       and the row trim_mode_swing; pilot_bridge on the real integrator 1
       (bridge_balance at 27 C on tt, ss and ff, and in the crossings); the
       loop study models the bridge's waveform and its 16-code curves pick
       the balanced code at R·C = 0.81, 1 and 1.21.
   * - F3
     - rc_trim and the bridge counted A-to-ground capacitance as integrating
       capacitance, so the fixed parts were drawn short.
     - high
     - A-to-B capacitance in rc_trim and in the bridge bench; fixed parts
       drawn at 0.82 cnom from A to B.
     - rc_trim (integrator_rc at every corner), its tests with an ideal bank
       that has extra capacitance to ground, and trim_bank (span 0.82 to
       1.24 at tt, monotonic in the crossings).
   * - F4
     - The noise bench held the DAC branch open, so OTA1's noise gain was
       about 1.2 instead of 2.2.
     - medium
     - A noiseless R_eq = T_s/C_s from each LP node to VCM; kT/C_s kept;
       the parts printed.
     - noise (input_noise at ss_hot, with OTA1, R_in, R, Rg, Rz and kT/C_s
       printed), on the drawn block's reduced extraction since the locked rows
       moved to it: 45.5 µVrms at ss_hot (README, CI run), so the margin to
       60 µVrms holds after extraction.
   * - F5
     - Both OTAs could hold a low common-mode state, and the operating
       point of the whole modulator failed at ss_cold and in mismatch.
     - high
     - An output-low detector in each OTA pulls the first stage down; every
       whole-modulator bench starts from a defined state.
     - ota_recover (every OTA node started at 0 V, four corners);
       modulator_dc at every corner and in five mismatch samples; startup.
   * - F6
     - The CMFB had no loop gain on its error: OTA2 sat 23 mV and OTA1 about
       8 mV below VCM at tt.
     - medium
     - A CMFB error amplifier against VCM integrating onto a tail injector,
       the steering device kept as the fast path.
     - ota1_open and ota2_open print cm_error_mv (the crossings rows
       ota1_common_mode and ota2_common_mode); cmfb1_startup and
       cmfb2_startup in the running modulator.
   * - F7
     - ota1_loop rebuilt integrator 1 from copied lines, so its figure could
       not follow the drawn block.
     - medium
     - Break ports on both integrators (OTA outputs, summing nodes, bridge
       outputs), joined in the core; one shared Tian probe; shared parts as
       small subcircuits in their block's file.
     - ota1_loop, ota2_loop, noise and pilot_bridge instantiate the real
       integrators, and the block benches take their loads and bias from the
       blocks' subcircuits; the planted fault ota1_cc_tenth still fails
       ota1_phase_margin, now as a slip in both the schematic and the layout
       script. ota1_loop, noise and pilot_bridge run on the drawn block.
   * - F8
     - On a fresh clone make check stopped without pytest, and make
       modulator ended in an error after a working run.
     - medium
     - Each make target installs the Python packages it needs; make
       modulator succeeds when its own rows have figures.
     - .ci/run on a clean clone calls make check.
   * - G1
     - modulator_dc at ss_cold +0.5 FS and startup at tt stopped with
       'timestep too small': a 311 ps step across the latch's regeneration
       diverged to NaN, and ngspice 45 retries from that NaN.
     - high
     - The whole-modulator harness (and ota_recover) put breakpoints on an
       isolated node from 0.1 to 1.6 ns after each sampling edge, six
       corners 300 ps apart, so no step there exceeds about 150 ps.
     - On the old clock and record the guard alone finished both runs with
       the figures of a copy of ngspice whose retry is corrected (0.3325 %FS
       and 107.7 uW; cm1 6.63 us, cm2 7.43 us), with six corners as with
       fifteen. Every modulator_dc, startup and trim_mode run of the CI run
       finishes (README); a 528-period modulator_dc run at tt and +0.5 FS
       stopped at 11.3 us inside the guard's window. The design failure log
       keeps the traces.
   * - G2
     - OTA2's output common mode follows its differential swing by 20 to
       30 mV; cmfb2_startup at ss_cold is over 25 us.
     - high
     - OTA2's two CMFB switched capacitors share one bottom plate behind
       one gate, so the differential charge no longer crosses the slow
       bottom-plate gates, and its sense capacitors grew to 300 fF.
     - startup in the CI run: cmfb2_startup 7.8, 17.4 and 10.6 us at tt,
       ss_cold and ss_hot, but 24.0 us at ff_hot, where OTA2's common mode
       still ripples by 10 to 12.5 mV, so the row stays in signoff/pending;
       ota2_phase_margin and the crossings' OTA2 rows still hold (README).
       The mismatch samples' OTA2 common mode was not measured.
   * - G3
     - The schematic's wire loads were 14 to 33 times lighter than the
       drawn ones (30 fF against 421 fF on the summing nodes, 5 fF against
       163 fF on OTA1's vcm_sense), so the crossings judged OTA1 on light
       loads.
     - medium
     - Every wire load of integrator 1's schematic, its leaf blocks'
       included, is the net's total wiring capacitance in Magic's
       extraction of the drawn block; leaves used elsewhere take integrator
       1's loads as parameters.
     - The crossings rerun on the schematic with the drawn loads: OTA1's
       phase margin 69.3 to 75.6 degrees, its common-mode error 0.30 to
       1.03 mV (README). OTA1's loop on the schematic now gives 70.8, 68.0,
       78.1 and 73.4 degrees at tt, ss_cold, ss_hot and ff_hot against
       69.4, 65.4, 77.5 and 72.3 on the extraction (CI run of 419af9a).
   * - G4
     - ota_recover rebuilt the integrators without the Rg tee, C_s, C_lp
       and the bridge, and no row read it.
     - medium
     - ota_recover instantiates integrator1 (its extraction in the locked
       rows' configuration), integrator2 and the comparator, clocked
       through the gate buffers, with the DAC steered by a balanced
       pattern.
     - The project's row ota_recovery (at most 10 us, every corner): 7.9,
       5.7 and 4.9 us at tt, ss_hot and ff_hot, and 11.7 us at ss_cold,
       where OTA2's common mode rings after leaving the low state; that
       corner is in signoff/pending.
   * - G5
     - The design review said F1's record was corrected by the loop-filter
       state, which the code did not do, and bridge_balance on the drawn
       block read C1 and R_in from schematic parts.
     - low
     - scripts/dc_error.py corrects the triangular density by the loop's
       conserved charge (lucimo/density.py, with tests), and pilot_bridge
       measures C1 and R_in on the instantiated block's own nets.
     - modulator_dc at tt +0.5 FS with 528 periods (outside CI): 0.2554
       %FS over the whole record; its 24-period windows spread by 0.11 %FS
       and its 32-period windows by 0.10, about what its plain 176-period
       windows show (design failure log). bridge_balance on the block's
       own nets: 0.07, 0.40 and 1.25 % at tt, ss_cold and ff_hot,
       against 1.19, 0.79 and 1.77 % from the schematic parts.
   * - G6
     - CI took 57 minutes and 363 CPU-minutes on an idle 8-core 2.0 GHz
       machine; one modulator_dc run took about 10 CPU-minutes and the
       bridge bench 11.5.
     - high
     - The corrected 4 + 24 period record, trap with a 20 ns step, a smooth
       bench clock without breakpoints, a six-corner step guard, a bridge
       bench that runs its transient only at the two codes around the
       balance, trim_mode over half a pilot period, and the configurations
       run one after another on every core.
     - The README gives the CPU time of the CI run and of one modulator_dc
       run with its time points, the CPU model and the time limits; no run
       comes over a quarter of its limit.
   * - H1
     - 82 % of each C1 (the fixed part) is two plates outside the
       common-centroid array, with no dummies.
     - high (specification)
     - Not fixed yet: the fixed parts go into the array with the trim units
       and the replica when integrator 1 is redrawn.
     - None yet (signoff/pending).
   * - H2
     - The resistor pairs are mirrored, not interleaved, and S1N couples
       38.5 fF to the P half's C1 units against 3.6 fF the other way.
     - medium
     - Not fixed yet: interleaved pairs, and bit and plate nets routed away
       from the other half, in the redrawn block.
     - None yet (signoff/pending).
   * - H3
     - Integrator 1 fills 0.643 mm² with 0.072 mm² of devices.
     - medium
     - Not fixed yet: at most 0.30 mm² with the same rules in the redrawn
       block.
     - None yet; signoff/integrator1.toml's area goal is still 0.65 mm².
   * - H4
     - layout/reduce_pex.py grounds every coupling under 1 fF, including
       the CMFB plates' 1.9 to 2.7 fF to the phases.
     - low
     - Not fixed yet: keep couplings from switching nets to high-impedance
       nets, and read the layout notes from Magic's extraction.
     - None yet (signoff/pending).
   * - J1
     - C_s samples the LP node at every phi2, so with R0 on that node a tone
       at f_s ± 16 kHz reaches the band only 44 dB down (loop study
       with C_pre taken out, model).
     - medium
     - R0 in two halves with 6.35 pF between the midpoints: 62 to 66 dB,
       the band's gain moved by under 0.05 dB.
     - The loop study's alias table (``make loop``, doc/loop_design.txt,
       linear loop). No transistor run covers it.
   * - J2
     - The records lagged the change: the README's DC row held
       charge-balance figures, ss_cold had no run after the change and R7
       named a figure no longer printed.
     - medium
     - README, R7 and the failure log restated from the CI run.
     - CI run of 419af9a (ones_density at every corner).
   * - J3
     - integrator_rc judges rppd·cmim products, but the input now reaches
       the summing node through R0 + R_p + R0·R_p/R_eq, and the DAC path
       moves as (3 + x)/(4x) with x = R·C_s·f_s, which no code trims.
     - low
     - None: the row stays on the products that the code restores (R3), and
       the README says what it leaves out.
     - rc_trim at every corner; the loop study's peak SQNR with the trimmed
       code at R·C = 0.81 and 1.21 (model).
