Lucimo startup: whole modulator from a supply ramp, both CMFB loops
* The supply ramps in 2 us and reset is released 1.08 us after it is up. Each
* settling time runs from the start of the ramp until the OTA's output common
* mode stays within 10 mV of VCM to the end of the run.

.param xin=0
.param code=6
.param tramp=2u
* Reset ends 80 ns past a multiple of 200 ns, as in the other decks, so the
* sampling edges fall under the harness's step guard. Released at 3 us, it met
* a clock edge, and the edges fell 100 ns away from the guard.
.param trst={tramp + 1.08u}
.param tend=25u
.include benches/lucimo_harness.sp

* supply ramp with its bond wire resistance
VSUP VSUPPLY 0 pwl(0 0 {tramp} {vdd})
RSUP VSUPPLY VDD 0.5
CDEC VDD 0 1n
VTE TENDN 0 {tend}
RTE TENDN 0 1meg

* chgtol puts a floor of reltol*chgtol = 0.1 fC (1 mV on 100 fF) under each
* capacitor's truncation-error tolerance. With the default of 1e-14 the ff_hot
* run cost 18 % more CPU and both output common modes kept the same envelope
* within 2 mV. cm1 stayed at 10.63 us, while cm2, whose ripple grazes the 10 mV
* window there, moved from 24.81 to 12.03 us with the bitstream.
* A 20 ns maximum step put OTA1's output common mode at ss_cold 3 mV higher
* than 5 ns does, enough to move cm1 from 10 to 25 us, so the step stays short.
.option method=trap reltol=1e-3 chgtol=1e-13
.tran 1n {tend} 0 5n uic
.control
* XSPICE would force trtol to 1 and triple the time points; the default serves
set xtrtol=7
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(vcm) v(tendn)
run
let t_end = v(tendn)[0]
let err1 = abs((v(xdut.v1p) + v(xdut.v1n))/2 - v(vcm)) - 0.01
let err2 = abs((v(xdut.v2p) + v(xdut.v2n))/2 - v(vcm)) - 0.01
* settled means below 10 mV from the last crossing to the end
let last1 = err1[length(err1) - 1]
let last2 = err2[length(err2) - 1]
meas tran tcross1 when err1=0 cross=last
meas tran tcross2 when err2=0 cross=last
let cm1_settle_us = tcross1*1e6
let cm2_settle_us = tcross2*1e6
* still outside at the end: the run length is only a lower bound, and fails the row
if last1 > 0
  let cm1_settle_us = 1e6*t_end
end
if last2 > 0
  let cm2_settle_us = 1e6*t_end
end
echo "cm1_settle_us = $&cm1_settle_us"
echo "cm2_settle_us = $&cm2_settle_us"
wrdata startup.data v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.endc
.end
