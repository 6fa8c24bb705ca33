Lucimo ota1_offset: OTA1 input-referred offset in an inverting gain of ten

.param vdd=1.2
.option method=gear reltol=1e-4
.include circuits/integrator1.sp
.include circuits/lucimo_core.sp

VDDA vdda 0 {vdd}
VDDB vddb 0 {vdd}
VCMS vcm_src 0 0.5
RVCM vcm_src vcm 100

* bias current through the core's PMOS mirror, OTA2's leg unused
IREF pmirror 0 2.5u
XPB pmirror ibias 0 vddb pmos_bias_mirror

* CMFB held in phi2
VPHI1 phi1 0 0
VPHI1B phi1b 0 {vdd}
VPHI2 phi2 0 {vdd}
VPHI2B phi2b 0 0

* 100 kOhm in and 1 MOhm back, noise gain of eleven. The inputs then sit
* within 50 mV of VCM whatever the outputs do; with a gain of one the loop
* also has a stable state with both outputs near 0 V and the input pair starved.
XRIP vcm sumn 0 resistor_100k
XRIN vcm sump 0 resistor_100k
XRFP outp sumn 0 resistor_1m
XRFN outn sump 0 resistor_1m
XDUT vdda 0 sump sumn outp outn vcm ibias phi1 phi1b phi2 phi2b ota1
XCWP outp 0 cparasitic c=50f
XCWN outn 0 cparasitic c=50f

* CMFB node at DC
* The sense node has no DC path in any static phase, so the operating point ties it to the
* output common mode (its switched-capacitor steady state) through 1 kOhm.
BCMDC outp xdut.vcm_sense i=(v(outp)/2+v(outn)/2-v(xdut.vcm_sense))*1m

.control
op
* signed, positive when OUTP sits above OUTN
let offset_mv = 1000*(v(outp)-v(outn))/11
echo "offset_mv = $&offset_mv"
let vocm_v = (v(outp)+v(outn))/2
echo "vocm_v = $&vocm_v"
.endc
.end
