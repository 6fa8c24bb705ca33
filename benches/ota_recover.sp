Lucimo ota_recover: OTA1 and OTA2 from the low common-mode state in integrator loads
* Both OTAs start with their outputs and summing nodes at 0 V, the state that the
* integrator capacitors can hold when both outputs fall together. recover1_us and
* recover2_us run from t = 0 until the output common mode stays within 10 mV of VCM
* (the run length, 8 us, if it never does); recover_us is the longer of the two.

.param tend=8u
.param code=6
.option method=gear reltol=1e-4
.include circuits/integrator1.sp
.include circuits/integrator2.sp
.include circuits/lucimo_core.sp
.include benches/trim_code.sp

* supplies and references
VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
VDDT vdd 0 {vdd}
VCMS vcm_src 0 0.5
RVCM vcm_src vcm 100

* bias currents through the core's PMOS mirror
IREF pmirror 0 2.5u
XPB pmirror ibias1 ibias2 vddb pmos_bias_mirror

* clock phases through standard cells, phi2 asserted at time zero
VP1 p1src 0 pulse(0 {vdd} 50n 1n 1n 49n 200n)
VP2 p2src 0 pulse(0 {vdd} 25n 1n 1n 99n 200n)
XB1 phi1 p1src vddc 0 sg13g2_buf_2
XI1 phi1b p1src vddc 0 sg13g2_inv_2
XI2 phi2 p2src vddc 0 sg13g2_inv_2
XB2 phi2b p2src vddc 0 sg13g2_buf_2

* integrator 1: R_in (R0 and R1) and the DAC resistor to VCM, C1 at the nominal
* code and Rz back from the output, R2 and C_A into the next summing node, wiring
* The input filter's C_lp,in is left out: it sits across the two halves and
* carries no common-mode current.
XR0P vcm ap 0 resistor_100k
XR0N vcm an 0 resistor_100k
XR1P ap s1p 0 resistor_100k
XR1N an s1n 0 resistor_100k
XRDP vcm s1p 0 resistor_100k
XRDN vcm s1n 0 resistor_100k
XC1P s1p xp vdd 0 t0 t1 t2 t3 t0b t1b t2b t3b trim_bank cnom=8p
XC1N s1n xn vdd 0 t0 t1 t2 t3 t0b t1b t2b t3b trim_bank cnom=8p
XRZP xp v1p 0 resistor_rz
XRZN xn v1n 0 resistor_rz
XR2P v1p vcm 0 integrator2_input
XR2N v1n vcm 0 integrator2_input
XWS1P s1p 0 cparasitic c=30f
XWS1N s1n 0 cparasitic c=30f
XWV1P v1p 0 cparasitic c=40f
XWV1N v1n 0 cparasitic c=40f
XO1 vdda 0 s1n s1p v1p v1n vcm ibias1 phi1 phi1b phi2 phi2b ota1

* integrator 2: R2 and C_A from VCM, C2 at the nominal code back from the output,
* the comparator in reset, wiring
XR2AP vcm s2p 0 integrator2_input
XR2AN vcm s2n 0 integrator2_input
XC2P s2p v2p vdd 0 t0 t1 t2 t3 t0b t1b t2b t3b trim_bank cnom=2p
XC2N s2n v2n vdd 0 t0 t1 t2 t3 t0b t1b t2b t3b trim_bank cnom=2p
VSTB stb 0 0
XCMP vddc 0 v2p v2n stb cmpq cmpqb comparator
XWS2P s2p 0 cparasitic c=20f
XWS2N s2n 0 cparasitic c=20f
XWV2P v2p 0 cparasitic c=70f
XWV2N v2n 0 cparasitic c=70f
XO2 vdda 0 s2n s2p v2p v2n vcm ibias2 phi1 phi1b phi2 phi2b ota2

* low common-mode start
* The .ic holds these nodes for the operating point only. The sense nodes start at 0 V,
* which leaves the sense capacitors empty with the outputs at 0 V.
.ic v(v1p)=0 v(v1n)=0 v(s1p)=0 v(s1n)=0 v(xp)=0 v(xn)=0 v(xo1.vcm_sense)=0
+ v(v2p)=0 v(v2n)=0 v(s2p)=0 v(s2n)=0 v(xo2.vcm_sense)=0

* The step is capped because the phi1 edges otherwise stop the run with 'timestep too small'.
.tran 1n {tend} 0 2n
.control
run
* the last time point outside the window; the run length if it never settles
let out1 = abs((v(v1p) + v(v1n))/2 - v(vcm)) gt 0.01
let out2 = abs((v(v2p) + v(v2n))/2 - v(vcm)) gt 0.01
let recover1_us = 1e6*vecmax(time*out1)
let recover2_us = 1e6*vecmax(time*out2)
let recover_us = recover1_us
if recover2_us > recover1_us
  let recover_us = recover2_us
end
echo "recover1_us = $&recover1_us"
echo "recover2_us = $&recover2_us"
echo "recover_us = $&recover_us"
.endc
.end
