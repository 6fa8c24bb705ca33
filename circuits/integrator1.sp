* Lucimo integrator 1: input low-pass filter, LPSC-DAC, OTA1 with its trimmed
* feedback network, the resonator resistors from integrator 2 and the pilot bridge

* 100 kOhm unit: R0, R1 and the DAC's R
.subckt resistor_100k A B VSS
XR A B VSS rppd w=1u l=37.76u b=9
.ends resistor_100k

* 1 MOhm arm of the Rg tee
.subckt resistor_1m A B VSS
XR A B VSS rppd w=1u l=37.64u b=99
.ends resistor_1m

* compensating-zero resistor Rz, one half
.subckt resistor_rz A B VSS
XR A B VSS rppd w=1u l=36.30u b=11        $ Rz = 115.6 kOhm: tau_c = 0.925 us solves the loop with the 125 ns delay
.ends resistor_rz

* resonator feedback Rg from integrator 2, one half
* Rg = 13.1 MOhm would take 50 000 squares, so it is a T: 1 M + 1 M with 89.9 k to VCM.
.subckt rg_tee IN OUT VCM VSS wire_mid=60f
XA IN MID VSS resistor_1m
XB MID OUT VSS resistor_1m                $ its noise current is a tenth of R1's
XS MID VCM VSS rppd w=1u l=33.81u b=9     $ 89.9 kOhm: 2 M + 1 M x 1 M / 89.9 k = 13.1 MOhm
XW MID VSS cparasitic c={wire_mid}
.ends rg_tee

.subckt integrator1 VDD VSS VCM IBIAS VINP VINN VREFP VREFN
+ PHI1 PHI1B PHI2 PHI2B PHI1P PHI1PB PHI1N PHI1NB PILOT TRIM_EN
+ T0 T1 T2 T3 T0B T1B T2B T3B V2P V2N V1P V1N O1P O1N S1P S1N PBP PBN

* input prefilter
* R0 is two halves of two 100 kOhm units in parallel, with C_pre between the
* midpoints. C_s samples the LP node at every phi2, and R0 with C_lp alone
* would pass input near f_s to it only 44 dB down. C_pre's pole near 500 kHz
* takes that to about 64 dB and moves the band's gain by under 0.05 dB.
XR0AP1 VINP MP VSS resistor_100k           $ R0 = R_eq at nominal
XR0AP2 VINP MP VSS resistor_100k
XR0BP1 MP LPN VSS resistor_100k
XR0BP2 MP LPN VSS resistor_100k
XR0AN1 VINN MN VSS resistor_100k
XR0AN2 VINN MN VSS resistor_100k
XR0BN1 MN LPP VSS resistor_100k
XR0BN2 MN LPP VSS resistor_100k
XCPREA MP MN cap_cmim w=45.95u l=45.95u       $ 2 x 3.175 pF = 6.35 pF
XCPREB MN MP cap_cmim w=45.95u l=45.95u

* input and LPSC-DAC on one low-pass node
* R0 brings the input to the LP node, where C_s delivers its charge, so the two
* meet through R0 and R_eq = T_s/C_s alone and the DC gain is 1/(R0 C_s f_s).
* The loop holds the LP node at the summing nodes' DC level, and R1 and R carry
* only what is left over, filtered by C_lp. The DAC's P output meets the N input
* so that a one subtracts.
XCLINA LPN LPP cap_cmim w=46u l=46u          $ with the DAC's four units, 25.4 pF between the lines
XCLINB LPN LPP cap_cmim w=46u l=46u
XCLINC LPP LPN cap_cmim w=46u l=46u          $ half the units reversed so both lines see the same plate parasitics
XCLIND LPP LPN cap_cmim w=46u l=46u
XR1P LPN S1P VSS resistor_100k              $ R1 || R = 50 kOhm: input and DAC reach s1 as through 2R
XR1N LPP S1N VSS resistor_100k
XDAC VDD VSS VREFP VREFN VCM PHI1P PHI1PB PHI1N PHI1NB PHI2 PHI2B LPP LPN lpsc_dac
XRP LPP S1N VSS resistor_100k
XRN LPN S1P VSS resistor_100k

* resonator feedback from integrator 2, cross-coupled for negative feedback
XRGP V2P S1N VCM VSS rg_tee wire_mid=60f
XRGN V2N S1P VCM VSS rg_tee wire_mid=72f

* OTA1, summing nodes on the inverting side of each half
* Its outputs O1P and O1N reach the network V1P and V1N only through the
* parent, so the loop-gain bench can break the loop there.
XOTA VDD VSS S1N S1P O1P O1N VCM IBIAS PHI1 PHI1B PHI2 PHI2B ota1

* trimmed C1 and the compensating-zero resistor Rz
* C1 is 8 pF nominal: 6.56 pF fixed from A to B and 4 bits of 224 fF.
* The banks' unit nets take their drawn loads here. A and B are S1P and XP
* (S1N and XN), whose loads are written with the others below.
XC1P S1P XP VDD VSS T0 T1 T2 T3 T0B T1B T2B T3B trim_bank cnom=8p
+ wire_u0=107f wire_u1=137f wire_u2=176f wire_u3=228f wire_a=0 wire_b=0
XC1N S1N XN VDD VSS T0 T1 T2 T3 T0B T1B T2B T3B trim_bank cnom=8p
+ wire_u0=122f wire_u1=152f wire_u2=190f wire_u3=230f wire_a=0 wire_b=0
XRZP XP V1P VSS resistor_rz
XRZN XN V1N VSS resistor_rz

* trim-mode pilot bridge
* Its outputs PBP and PBN reach the summing nodes through the parent, so the
* bridge bench can read its current.
XPB VDD VSS VCM PILOT TRIM_EN PHI1 PHI1B PHI2 PHI2B T0 T1 T2 T3 T0B T1B T2B T3B PBP PBN pilot_bridge

* wire loads as drawn
* Each load is the net's total wiring capacitance, couplings included and taken
* to VSS, in Magic's extraction of the drawn block (make layout pex of
* 2026-12-22). The leaf blocks carry their own nets' loads, the LP lines' among
* the DAC's and O1P and O1N's among OTA1's. The supplies carry none, and the
* wiring inside the resistor chains has no net here and is left out.
XWS1P S1P VSS cparasitic c=413f
XWS1N S1N VSS cparasitic c=423f
XWXP XP VSS cparasitic c=197f
XWXN XN VSS cparasitic c=216f
XWMP MP VSS cparasitic c=82f
XWMN MN VSS cparasitic c=90f
XWV1P V1P VSS cparasitic c=2f
XWV1N V1N VSS cparasitic c=2f
XWV2P V2P VSS cparasitic c=1f
XWV2N V2N VSS cparasitic c=1f
XWINP VINP VSS cparasitic c=4f
XWINN VINN VSS cparasitic c=4f
XWVCM VCM VSS cparasitic c=394f
XWREFP VREFP VSS cparasitic c=37f
XWREFN VREFN VSS cparasitic c=36f

* phases, pilot and code lines
XWPHI1 PHI1 VSS cparasitic c=106f
XWPHI1B PHI1B VSS cparasitic c=15f
XWPHI2 PHI2 VSS cparasitic c=182f
XWPHI2B PHI2B VSS cparasitic c=154f
XWPHI1P PHI1P VSS cparasitic c=11f
XWPHI1PB PHI1PB VSS cparasitic c=12f
XWPHI1N PHI1N VSS cparasitic c=10f
XWPHI1NB PHI1NB VSS cparasitic c=11f
XWPILOT PILOT VSS cparasitic c=172f
XWTEN TRIM_EN VSS cparasitic c=49f
XWT0 T0 VSS cparasitic c=137f
XWT1 T1 VSS cparasitic c=142f
XWT2 T2 VSS cparasitic c=144f
XWT3 T3 VSS cparasitic c=146f
XWT0B T0B VSS cparasitic c=142f
XWT1B T1B VSS cparasitic c=144f
XWT2B T2B VSS cparasitic c=146f
XWT3B T3B VSS cparasitic c=144f
.ends integrator1
