Lucimo ota_recover: both integrators from the low common-mode state, clocked as in the running modulator
* Both OTAs start with their outputs and summing nodes at 0 V, the state that the
* integrator capacitors can hold when both outputs fall together. recover1_us and
* recover2_us run from t = 0 until the output common mode stays within 10 mV of VCM
* (the run length if it never does). recover_us is the longer of the two.

.param code=6
.param tend=12u
.include circuits/integrator1.sp
.include circuits/integrator2.sp
.include circuits/lucimo_core.sp
.include benches/trim_code.sp

* supply, and references from a bench buffer with decoupling
VSUP VDD 0 {vdd}
VVCM VCMS 0 0.5
RVCM VCMS VCM 10
CVCM VCM 0 100p
VVRP VRPS 0 0.85
RVRP VRPS VREFP 10
CVRP VREFP 0 100p
VVRN VRNS 0 0.15
RVRN VRNS VREFN 10
CVRN VREFN 0 100p

* bias through the core's PMOS mirror
IREF PMIR 0 2.5u
XMB PMIR IB1 IB2 VDD pmos_bias_mirror

* zero input from the sensor buffer
VINS VINS 0 0.5
RINP VINS VINP 100
RINN VINS VINN 100

* phases as the clock generator times them, with 100 ps edges
* The sampling edges fall at 50 ns + k*200 ns, so the run starts in phi2 with
* the strobe low.
VSTB LSTB 0 pulse(0 {vdd} 50n 100p 100p 24.9n 200n)
VPHI1 LPHI1 0 pulse(0 {vdd} 100n 100p 100p 49.9n 200n)
VPHI2 LPHI2 0 pulse({vdd} 0 75n 100p 100p 99.9n 200n)

* DAC steering, the fixed pattern one, zero, zero, one
* The loop is open here, so the bits cannot follow the integrators. This pattern's
* running sum averages to zero, which keeps integrator 1's differential output
* centred. A one and a zero in turn leave it a DC step that integrator 2 ramps on
* (0.7 V differential after 6 us, scratch run at tt on the extracted integrator 1,
* 2026-12-21).
VPHI1P LPHI1P 0 pwl(0 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0
+ 700n 0 700.1n {vdd} 750n {vdd} 750.1n 0 800n 0) r=0
VPHI1N LPHI1N 0 pwl(0 0 300n 0 300.1n {vdd} 350n {vdd} 350.1n 0
+ 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0 800n 0) r=0

* pilot and trim mode off
VPIL PILOT 0 0
VTEN TEN 0 0

* gate buffers as in the core
XGSTB STB LSTB VDD 0 sg13g2_buf_2
XGP1 PHI1 LPHI1 VDD 0 sg13g2_buf_4
XGP1B PHI1B PHI1 VDD 0 sg13g2_inv_4
XGP2 PHI2 LPHI2 VDD 0 sg13g2_buf_4
XGP2B PHI2B PHI2 VDD 0 sg13g2_inv_4
XGP1P PHI1P LPHI1P VDD 0 sg13g2_buf_2
XGP1PB PHI1PB PHI1P VDD 0 sg13g2_inv_2
XGP1N PHI1N LPHI1N VDD 0 sg13g2_buf_2
XGP1NB PHI1NB PHI1N VDD 0 sg13g2_inv_2

* both integrators and the comparator, joined as in the core
XI1 VDD 0 VCM IB1 VINP VINN VREFP VREFN PHI1 PHI1B PHI2 PHI2B PHI1P PHI1PB PHI1N PHI1NB
+ PILOT TEN T0 T1 T2 T3 T0B T1B T2B T3B V2P V2N V1P V1N V1P V1N S1P S1N S1P S1N integrator1
XI2 VDD 0 VCM IB2 V1P V1N PHI1 PHI1B PHI2 PHI2B T0 T1 T2 T3 T0B T1B T2B T3B V2P V2N V2P V2N integrator2
XCMP VDD 0 V2P V2N STB CMPQ CMPQB comparator
XBQ CMPQI CMPQ VDD 0 sg13g2_buf_1
XBQB CMPQBI CMPQB VDD 0 sg13g2_buf_1

* time-step guard for the comparator's regeneration, as in the whole-modulator harness
VSTEP STEPGUARD 0 pwl(50n 0 50.1n 1 50.4n 0 50.7n 1 51.0n 0 51.3n 1 51.6n 0 250n 0) r=50n
RSTEP STEPGUARD 0 1meg

* low common-mode start
* The .ic holds these nodes for the operating point only. The sense nodes start at
* 0 V, which leaves the sense capacitors empty with the outputs at 0 V.
.ic v(v1p)=0 v(v1n)=0 v(s1p)=0 v(s1n)=0 v(v2p)=0 v(v2n)=0 v(xi2.s2p)=0 v(xi2.s2n)=0
+ v(xi2.xota.vcm_sense)=0 v(xcmp.qi)=0 v(xcmp.qbi)={vdd}

* OTA1's sense node is XI1.XOTA.VCM_SENSE in the schematic and XI1.XOTA_VCM_SENSE
* in the drawn block's extraction, and an .ic on the name that the netlist lacks
* voids the run. Both names are pulled to 0 V for the first nanosecond instead.
* The missing one becomes a node of its own, which rshunt keeps defined after.
BLOW XI1.XOTA.VCM_SENSE 0 i=v(XI1.XOTA.VCM_SENSE)*(time < 1n ? 1m : 0)
BLOWD XI1.XOTA_VCM_SENSE 0 i=v(XI1.XOTA_VCM_SENSE)*(time < 1n ? 1m : 0)

.option method=trap reltol=1e-3 chgtol=1e-13 rshunt=1e12
.tran 1n {tend} 0 5n
.control
save v(v1p) v(v1n) v(v2p) v(v2n) v(vcm)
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
rusage all
.endc
.end
