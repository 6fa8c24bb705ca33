* Coded integrating capacitor: fixed 0.82 cnom plus a 4-bit binary bank

* One unit is 0.028 cnom; bit k is 2^k unit capacitors with one switched
* plate node and one switch pair sized for the bit. An off bit shorts its
* switched plate to A, so it leaves only switch junctions on A. Tying it to
* VCM instead would hang the whole bit on OTA1's summing node and cost phase
* margin on slow dies. The on switch scales with the bit to hold Ron*C near
* 2 ns in both banks; the off switch only holds the plate at DC, so it is
* minimum size to keep its channel capacitance off A. The code and its
* complement come from the core, whose one set of inverters serves all six banks.
.subckt trim_bank_bit A B U VDD VSS EN ENB wn=2u
.param wp = {2*wn}

* on: switched plate to B
XN1 U EN B VSS sg13_lv_nmos w={wn} l=0.4u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XP1 U ENB B VDD sg13_lv_pmos w={wp} l=0.4u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}

* off: switched plate to A
XN2 U ENB A VSS sg13_lv_nmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XP2 U EN A VDD sg13_lv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends trim_bank_bit

.subckt trim_bank A B VDD VSS T0 T1 T2 T3 T0B T1B T2B T3B cnom=8p
+ wire_u0=2f wire_u1=4f wire_u2=8f wire_u3=16f wire_a=10f wire_b=10f
.param cu = {0.028*cnom}
.param cfix = {0.82*cnom}
.param side = {(-0.16e-15 + sqrt(0.0256e-30 + 6e-15*cu))/3e-15*1e-6}
.param sfix = {(-0.16e-15 + sqrt(0.0256e-30 + 6e-15*cfix))/3e-15*1e-6}
.param wn = {0.25u*cnom/1p}

* fixed part, top plate on the summing node
* It is drawn at the full 0.82 cnom. The switch junctions and wiring on A
* (122 fF at cnom = 8 pF) go to ground, and a virtual ground does not integrate
* them, so they must not be subtracted here.
XCF A B cap_cmim w={sfix} l={sfix}

* bit 0, one unit
XS0 A B U0 VDD VSS T0 T0B trim_bank_bit wn={wn}
XC0 A U0 cap_cmim w={side} l={side}

* bit 1, two units
XS1 A B U1 VDD VSS T1 T1B trim_bank_bit wn={2*wn}
XC1A A U1 cap_cmim w={side} l={side}
XC1B A U1 cap_cmim w={side} l={side}

* bit 2, four units
XS2 A B U2 VDD VSS T2 T2B trim_bank_bit wn={4*wn}
XC2A A U2 cap_cmim w={side} l={side}
XC2B A U2 cap_cmim w={side} l={side}
XC2C A U2 cap_cmim w={side} l={side}
XC2D A U2 cap_cmim w={side} l={side}

* bit 3, eight units
XS3 A B U3 VDD VSS T3 T3B trim_bank_bit wn={8*wn}
XC3A A U3 cap_cmim w={side} l={side}
XC3B A U3 cap_cmim w={side} l={side}
XC3C A U3 cap_cmim w={side} l={side}
XC3D A U3 cap_cmim w={side} l={side}
XC3E A U3 cap_cmim w={side} l={side}
XC3F A U3 cap_cmim w={side} l={side}
XC3G A U3 cap_cmim w={side} l={side}
XC3H A U3 cap_cmim w={side} l={side}

* wire loads
* The defaults are estimates, for integrator 2 and the benches that measure a
* bank alone. Integrator 1 and its pilot bridge pass the drawn block's loads.
XCW0 U0 VSS cparasitic c={wire_u0}
XCW1 U1 VSS cparasitic c={wire_u1}
XCW2 U2 VSS cparasitic c={wire_u2}
XCW3 U3 VSS cparasitic c={wire_u3}
XCWA A VSS cparasitic c={wire_a}
XCWB B VSS cparasitic c={wire_b}
.ends trim_bank
