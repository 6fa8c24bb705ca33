* DC-balanced start: R0's midpoints and the LP node at their balanced voltages,
* half the input and VCM. Until reset is
* released, bench servos hold each integrator's differential output at zero and
* tie each CMFB sense node to its output common mode; they are off from 60 ns.
* An .ic on the OTA outputs or sense nodes instead leaves the first stages and
* the CMFB amplifiers unbalanced, and both OTAs slew to a rail at the first step.
.ic v(xdut.xi1.mp)={0.5 + 0.125*xin} v(xdut.xi1.mn)={0.5 - 0.125*xin}
+ v(xdut.xi1.lpp)=0.5 v(xdut.xi1.lpn)=0.5
BSV1P 0 xdut.s1p i=20u*(v(xdut.v1p) - v(xdut.v1n))*(time < 60n ? 1 : 0)
BSV1N xdut.s1n 0 i=20u*(v(xdut.v1p) - v(xdut.v1n))*(time < 60n ? 1 : 0)
BSV2P 0 xdut.xi2.s2p i=20u*(v(xdut.v2p) - v(xdut.v2n))*(time < 60n ? 1 : 0)
BSV2N xdut.xi2.s2n 0 i=20u*(v(xdut.v2p) - v(xdut.v2n))*(time < 60n ? 1 : 0)
BCM1 xdut.v1p xdut.xi1.xota_vcm_sense i=(v(xdut.v1p)/2 + v(xdut.v1n)/2 - v(xdut.xi1.xota_vcm_sense))*(time < 60n ? 1m : 0)
BCM2 xdut.v2p xdut.xi2.xota.vcm_sense i=(v(xdut.v2p)/2 + v(xdut.v2n)/2 - v(xdut.xi2.xota.vcm_sense))*(time < 60n ? 1m : 0)

* Integrator 1 is the drawn block's extraction, a flat netlist in which OTA1's
* nets are xota_NAME; integrator 2 is the schematic.
* The CMFB switched capacitors float while reset holds every phase low, and
* the latch regenerates, so the operating point needs them named.
.ic v(xdut.xi1.xota_csp_top)=0.5 v(xdut.xi1.xota_csp_bot)=0.5
+ v(xdut.xi1.xota_csn_top)=0.5 v(xdut.xi1.xota_csn_bot)=0.5
+ v(xdut.xi2.xota.csp_top)=0.5 v(xdut.xi2.xota.csn_top)=0.5 v(xdut.xi2.xota.cs_bot)=0.5
+ v(xdut.xcmp.qi)=0 v(xdut.xcmp.qbi)={vdd}
