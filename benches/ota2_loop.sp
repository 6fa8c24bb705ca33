Lucimo ota2_loop: OTA2 loop gain in integrator 2 with its loads
* The probe sits between OTA2's outputs (O2P, O2N) and V2P, V2N, where C2, the
* comparator and the Rg tees into integrator 1 hang. The trim code is the one
* this corner's process trims to at 27 C. The switches are static in .ac, CMFB
* held in phi2, comparator in reset.

.param code=6
.include circuits/integrator1.sp
.include circuits/lucimo_core.sp
.include circuits/integrator2.sp
.include benches/loop_probe.sp
.include benches/trim_code.sp

* supply, references, bias
VSUP VDD 0 {vdd}
VVCM VCMS 0 0.5
RVCM VCMS VCM 10
IREF PMIR 0 2.5u
XMB PMIR 0 IB VDD pmos_bias_mirror

* static phases
VPHI1 PHI1 0 0
VPHI1B PHI1B 0 {vdd}
VPHI2 PHI2 0 {vdd}
VPHI2B PHI2B 0 0
VSTB STB 0 0

* integrator 2
XI2 VDD 0 VCM IB V1P V1N PHI1 PHI1B PHI2 PHI2B T0 T1 T2 T3 T0B T1B T2B T3B V2P V2N O2P O2N integrator2
XPROBE O2P O2N V2P V2N loop_probe

* next stages: the comparator, and the Rg tees into integrator 1's virtual ground
XCMP VDD 0 V2P V2N STB CMPQ CMPQB comparator
XRGP V2P VCM VCM 0 rg_tee
XRGN V2N VCM VCM 0 rg_tee

* Rename the sense node here when OTA2's CMFB changes.
XTIE O2P O2N XI2.XOTA.VCM_SENSE cm_tie

* OTA1 drives the input, about 1 kOhm closed loop at the crossover, to AC ground
RV1P V1P V1PB 1k
RV1N V1N V1NB 1k
CV1P V1PB VCM 1
CV1N V1NB VCM 1

* Without the modulator loop the integrator has no DC feedback. An ideal servo
* through 1 kH into its inputs closes it at DC and is open at the crossover.
EFBP FBP VCM V2P V2N 0.5
EFBN FBN VCM V2N V2P 0.5
LFBP FBP V1PB 1e3
LFBN FBN V1NB 1e3

* process replicas for the 27 C trim code
XRREP RREP 0 0 resistor_100k
VRREP RREP 0 dc 0 ac 1
XCREP CREP 0 cap_cmim w=46u l=46u
VCREP CREP 0 dc 0 ac 1

.control
* trim code at 27 C: R*C of the replicas against their typical values
let corner_temp = $temp
option temp=27
ac lin 1 100k 100k
let rc_rel = (1/abs(real(i(vrrep)))/100.013e3)*(abs(imag(i(vcrep)))/(2*pi*100e3)/3.18136e-12)
let trim = floor((1/rc_rel - 0.82)/0.028 + 0.5)
if trim < 0
  let trim = 0
end
if trim > 15
  let trim = 15
end
alterparam code = $&trim
reset
option temp = $&corner_temp
echo "code = $&trim"

* voltage injection, then current injection
ac dec 40 10 1g
let vo1 = (v(o2p) - v(o2n))/2
let ix1 = (i(v.xprobe.vpos) - i(v.xprobe.vneg))/2
alter v.xprobe.vpos ac=0
alter v.xprobe.vneg ac=0
alter i.xprobe.ipos ac=1
alter i.xprobe.ineg ac=-1
ac dec 40 10 1g
let vo2 = (v(o2p) - v(o2n))/2
let ix2 = (i(v.xprobe.vpos) - i(v.xprobe.vneg))/2

* Tian's double injection; ac1 is the 27 C replica run, ac2 the first injection
let tian = 2*(ac2.vo1*ix2 - ac2.ix1*vo2) + ac2.vo1 - ix2
let loop = 1/tian - 1
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let closed_db = db(loop/(1 + loop))
meas ac ugf find frequency when loop_db=0 fall=last
meas ac phase_ugf find loop_deg at=ugf
meas ac clbw find frequency when closed_db=-3 fall=last
let pm_deg = 180 + phase_ugf
let ugf_mhz = ugf/1e6
let clbw_mhz = clbw/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "clbw_mhz = $&clbw_mhz"
.endc
.end
