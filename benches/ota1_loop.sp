Lucimo ota1_loop: OTA1 loop gain in integrator 1 with its loads
* The probe sits between OTA1's outputs (O1P, O1N) and the integrator's network
* (V1P, V1N). The trim code is the one this corner's process trims to at 27 C,
* so a slow die runs with most units off. The switches are static in .ac: CMFB
* and DAC held in phi2, pilot bridge off.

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
VVRP VREFP 0 0.85
VVRN VREFN 0 0.15
IREF PMIR 0 2.5u
XMB PMIR IB 0 VDD pmos_bias_mirror

* static phases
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

* integrator 1; OTA2's outputs drive Rg and are taken at VCM
XI1 VDD 0 VCM IB VINP VINN VREFP VREFN PHI1 PHI1B PHI2 PHI2B PHI1P PHI1PB PHI1N PHI1NB
+ PILOT TEN T0 T1 T2 T3 T0B T1B T2B T3B VCM VCM V1P V1N O1P O1N S1P S1N S1P S1N integrator1
XPROBE O1P O1N V1P V1N loop_probe

* next stage: integrator 2's input network into OTA2's virtual ground
XL2P V1P VCM 0 integrator2_input
XL2N V1N VCM 0 integrator2_input

* The sense node is XI1.XOTA.VCM_SENSE in the schematic and XI1.XOTA_VCM_SENSE
* in the drawn block's extraction. Both are tied: the name that the netlist
* lacks becomes a node of its own, which its tie holds at the output common
* mode. Rename them here when OTA1's CMFB changes.
XTIE O1P O1N XI1.XOTA.VCM_SENSE cm_tie
XTIED O1P O1N XI1.XOTA_VCM_SENSE cm_tie

* input from the sensor buffer, 100 Ohm to AC ground
RINP VINP VINPB 100
RINN VINN VINNB 100
CINP VINPB VCM 1
CINN VINNB VCM 1

* Without the modulator loop the integrator has no DC feedback. An ideal servo
* through 1 kH into the input pins closes it at DC and is open at the crossover.
EFBP FBP VCM V1P V1N 0.5
EFBN FBN VCM V1N V1P 0.5
LFBP FBP VINPB 1e3
LFBN FBN VINNB 1e3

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
let vo1 = (v(o1p) - v(o1n))/2
let ix1 = (i(v.xprobe.vpos) - i(v.xprobe.vneg))/2
alter v.xprobe.vpos ac=0
alter v.xprobe.vneg ac=0
alter i.xprobe.ipos ac=1
alter i.xprobe.ineg ac=-1
ac dec 40 10 1g
let vo2 = (v(o1p) - v(o1n))/2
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
