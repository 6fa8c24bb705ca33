ota1 open-loop gain, bandwidth, supply current and output common mode

.param vdd=1.2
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

* bias current through the core's PMOS mirror, OTA2's leg unused
IREF pmirror 0 2.5u
XPB pmirror ibias 0 vddb pmos_bias_mirror

* clock phases through standard cells
* Phi2 is asserted at time zero, so the operating point and .ac see the sense capacitors
* across the outputs and the phi1 switches open.
VP1 p1src 0 pulse(0 {vdd} 50n 1n 1n 49n 200n)
VP2 p2src 0 pulse(0 {vdd} 25n 1n 1n 99n 200n)
XB1 phi1 p1src vddc 0 sg13g2_buf_2
XI1 phi1b p1src vddc 0 sg13g2_inv_2
XI2 phi2 p2src vddc 0 sg13g2_inv_2
XB2 phi2b p2src vddc 0 sg13g2_buf_2

* input through 100 kOhm
* The differential output is fed back to the inputs through 1 kH, which sets the DC point. The
* gain is read as the ratio of output to input, so the feedback does not enter it.
VIN vinp_src vcm dc 0 ac 0.5
EIN vinn_src vcm vinp_src vcm -1
XRSP vinp_src inp 0 resistor_100k
XRSN vinn_src inn 0 resistor_100k
EFBP fbp vcm outn outp 0.5
EFBN fbn vcm outp outn 0.5
LFBP fbp inp 1e3
LFBN fbn inn 1e3

XDUT vdda 0 inp inn outp outn vcm ibias phi1 phi1b phi2 phi2b ota1

* CMFB node at DC
* The sense node has no DC path in any static phase, and switch leakage at hot corners moves it.
* The operating point and .ac therefore tie it to the output common mode (its switched-capacitor
* steady state) through 1 kOhm, and the tie opens 100 ns into a transient.
BCMDC outp xdut.vcm_sense i=(v(outp)/2+v(outn)/2-v(xdut.vcm_sense))*(time<100n ? 1m : 0)

* integrator load: Rz and C1 at the nominal code, R2 and C_A, into virtual grounds, wiring
XRZP outp xp 0 resistor_rz
XRZN outn xn 0 resistor_rz
XC1P vcm xp vdd 0 t0 t1 t2 t3 t0b t1b t2b t3b trim_bank cnom=8p
XC1N vcm xn vdd 0 t0 t1 t2 t3 t0b t1b t2b t3b trim_bank cnom=8p
XR2P outp vcm 0 integrator2_input
XR2N outn vcm 0 integrator2_input
XCWP outp 0 cparasitic c=50f
XCWN outn 0 cparasitic c=50f

.control
ac dec 50 1 1g
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let gain_db = db(gain)
meas ac a0_db find gain_db at=10
meas ac gbw find frequency when gain_db=0 cross=1
let gbw_mhz = gbw/1e6
let phase_deg = 180/pi*cph(gain)
meas ac phase_at_gbw find phase_deg at=gbw
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"
echo "phase_at_gbw_deg = $&phase_at_gbw"

* The step is capped because the phi1 edges otherwise stop the run with 'timestep too small'.
tran 0.5n 3u 0 0.2n
meas tran idd avg i(vdda) from=2u to=3u
let outcm = (v(outp)+v(outn))/2
meas tran vocm avg outcm from=2u to=3u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
echo "vocm_v = $&vocm"
let cm_error = abs(outcm - v(vcm))
meas tran cm_error_max max cm_error from=2u to=3u
let cm_error_mv = 1000*cm_error_max
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
