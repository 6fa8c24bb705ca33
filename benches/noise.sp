Lucimo noise: input noise of integrator 1 from 1 Hz to 50 kHz, an estimate
* .noise of integrator 1 (OTA1, the input, DAC and resonator resistors) with its
* switches held in phi2. The DAC's C_s stands in as its R_eq = T_s/C_s, whose
* thermal noise is the kT/C_s of the switched capacitor ("Low-Pass Filtering
* SC-DAC for Reduced Jitter and Slewing Requirements on CTSDMs", section IV.A).
* ngspice has no periodic noise analysis, so this is an estimate of the clocked
* circuit, not a measurement of it.

.param code=6
.include circuits/integrator1.sp
.include circuits/lucimo_core.sp
.include circuits/lpsc_dac.sp
.include benches/loop_probe.sp

XI1 VDD 0 VCM IB VINP VINN VREFP VREFN PHI1 PHI1B PHI2 PHI2B PHI1P PHI1PB PHI1N PHI1NB
+ PILOT TEN T0 T1 T2 T3 T0B T1B T2B T3B VCM VCM V1P V1N V1P V1N S1P S1N S1P S1N integrator1

VSUP VDD 0 {vdd}
VVCM VCM 0 0.5
VVRP VREFP 0 0.85
VVRN VREFN 0 0.15

* bias through the core's PMOS mirror, OTA2's leg unused
IREF PMIR 0 2.5u
XMB PMIR IB 0 VDD pmos_bias_mirror

* switches held in phi2: C_s on the LP nodes, CMFB sense capacitors across the outputs
VPHI1 PHI1 0 0
VPHI1B PHI1B 0 {vdd}
VPHI2 PHI2 0 {vdd}
VPHI2B PHI2B 0 0
VPHI1P PHI1P 0 0
VPHI1PB PHI1PB 0 {vdd}
VPHI1N PHI1N 0 0
VPHI1NB PHI1NB 0 {vdd}
VPIL PILOT 0 0
VTEN TEN 0 0
.include benches/trim_code.sp

* Rename the sense node here when OTA1's CMFB changes. signoff gives it the
* extraction's name (xota_vcm_sense).
XTIE V1P V1N XI1.XOTA.VCM_SENSE cm_tie

* Without the modulator loop the integrator has no DC feedback. An ideal
* differential servo through 1 GH into the input pins closes it at DC and is
* open above 1 Hz; it leaves the common mode to the CMFB. The signal enters
* through 1 F, a short in the band.
VSIG SIGP SIGN dc 0 ac 1
LREF SIGN VCM 1e9
CINP SIGP VINP 1
CINN SIGN VINN 1
EFBP FBP VCM V1P V1N 0.5
EFBN FBN VCM V1N V1P 0.5
LFBP FBP VINP 1e9
LFBN FBN VINN 1e9

* replica of the DAC's C_s with its top plate's wiring, for R_eq at this corner
* (the switch junctions and charge injection, about 4% more, are left out)
XCREP CREP 0 0 lpsc_cs
VCREP CREP 0 dc 0 ac 1

* The DAC branch is open with its switches static. R_eq = T_s/C_s from each LP
* node to VCM gives it its conductance, so OTA1 sees its real noise gain, and
* its noise. The value is set from the replica in the control block.
RREQP XI1.LPP VCM 400k
RREQN XI1.LPN VCM 400k

* rppd noise check: the short-circuit current noise of a 100 kOhm replica,
* read through an ideal transresistance, must be 4kT/R
XRNZ RNZS RNZO 0 resistor_100k
VRNZ RNZS 0 dc 0 ac 1
VRNZO RNZO 0 0
HRNZ RNZV 0 VRNZO 1
RRNZ RNZV 0 1e12

.control
let kelvin = $temp + 273.15
ac lin 1 1e6 1e6
let cs_f = abs(imag(i(vcrep)))/(2*pi*1e6)
let rnz_ohm = 1/abs(real(i(vrnz)))
let req = 1/(cs_f*5e6)
alter rreqp = $&req
alter rreqn = $&req

* rppd must make noise in .noise, or the figure below is meaningless
noise v(RNZV) vrnz lin 2 1e3 2e3
let rppd_noise_ratio = noise1.onoise_spectrum[0]^2*ac1.rnz_ohm/(4*1.380649e-23*ac1.kelvin)
echo "rppd_noise_ratio = $&rppd_noise_ratio"

noise v(V1P,V1N) vsig dec 40 1 50e3 1
let input_v2 = inoise_total^2
let input_uvrms = sqrt(input_v2)*1e6

* parts, from the per-device totals of the noise summary
* Integrator 1 is the drawn block's reduced extraction, in which each resistor
* is one rppd named after the nets at its ends. The kit's OSDI devices end their
* total's name in a space, hence the quotes.
* R0's halves are xr_mp_vinp and xr_lpn_mp with their _2 twins, and R1 and R,
* which join the same nets, xr_lpn_s1p and xr_lpn_s1p_2; the N side alike.
let ktc_v2 = inoise_total_rreqp^2 + inoise_total_rreqn^2
let rin_v2 = "inoise_total_n.xi1.xr_mp_vinp.nr1 "^2 + "inoise_total_n.xi1.xr_mp_vinp_2.nr1 "^2
let rin_v2 = rin_v2 + "inoise_total_n.xi1.xr_lpn_mp.nr1 "^2 + "inoise_total_n.xi1.xr_lpn_mp_2.nr1 "^2
let rin_v2 = rin_v2 + "inoise_total_n.xi1.xr_mn_vinn.nr1 "^2 + "inoise_total_n.xi1.xr_mn_vinn_2.nr1 "^2
let rin_v2 = rin_v2 + "inoise_total_n.xi1.xr_lpp_mn.nr1 "^2 + "inoise_total_n.xi1.xr_lpp_mn_2.nr1 "^2
let r_v2 = "inoise_total_n.xi1.xr_lpn_s1p.nr1 "^2 + "inoise_total_n.xi1.xr_lpn_s1p_2.nr1 "^2
let r_v2 = r_v2 + "inoise_total_n.xi1.xr_lpp_s1n.nr1 "^2 + "inoise_total_n.xi1.xr_lpp_s1n_2.nr1 "^2
let rg_v2 = "inoise_total_n.xi1.xr_s1n_xrgp_mid.nr1 "^2 + "inoise_total_n.xi1.xr_v2p_xrgp_mid.nr1 "^2 + "inoise_total_n.xi1.xr_vcm_xrgp_mid.nr1 "^2
let rg_v2 = rg_v2 + "inoise_total_n.xi1.xr_s1p_xrgn_mid.nr1 "^2 + "inoise_total_n.xi1.xr_v2n_xrgn_mid.nr1 "^2 + "inoise_total_n.xi1.xr_vcm_xrgn_mid.nr1 "^2
let rz_v2 = "inoise_total_n.xi1.xr_v1p_xp.nr1 "^2 + "inoise_total_n.xi1.xr_v1n_xn.nr1 "^2

* OTA1 is what the named resistors leave, so its device names may change freely.
* The trim, DAC and bridge switches and the bench's mirror are in it too, under
* 1% of it at ss_hot.
let ota1_v2 = input_v2 - ktc_v2 - rin_v2 - r_v2 - rg_v2 - rz_v2
let ota1_uvrms = sqrt(ota1_v2)*1e6
let rin_uvrms = sqrt(rin_v2)*1e6
let r_uvrms = sqrt(r_v2)*1e6
let rg_uvrms = sqrt(rg_v2)*1e6
let rz_uvrms = sqrt(rz_v2)*1e6
echo "ota1_uvrms = $&ota1_uvrms"
echo "rin_uvrms = $&rin_uvrms"
echo "r_uvrms = $&r_uvrms"
echo "rg_uvrms = $&rg_uvrms"
let ktc_uvrms = sqrt(ktc_v2)*1e6
echo "rz_uvrms = $&rz_uvrms"
echo "ktc_uvrms = $&ktc_uvrms"
echo "input_uvrms = $&input_uvrms"
.endc
.end
