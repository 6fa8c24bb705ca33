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
.subckt rg_tee IN OUT VCM VSS
XA IN MID VSS resistor_1m
XB MID OUT VSS resistor_1m                $ its noise current is a tenth of R1's
XS MID VCM VSS rppd w=1u l=33.81u b=9     $ 89.9 kOhm: 2 M + 1 M x 1 M / 89.9 k = 13.1 MOhm
XW MID VSS cparasitic c=60f
.ends rg_tee

.subckt integrator1 VDD VSS VCM IBIAS VINP VINN VREFP VREFN
+ PHI1 PHI1B PHI2 PHI2B PHI1P PHI1PB PHI1N PHI1NB PILOT TRIM_EN
+ T0 T1 T2 T3 T0B T1B T2B T3B V2P V2N V1P V1N O1P O1N S1P S1N PBP PBN

* input low-pass filter, R0 then C_lp,in then R1
XR0P VINP AP VSS resistor_100k              $ R_in = R0 + R1 = R + T_s/C_s
XR0N VINN AN VSS resistor_100k
XCLINA AP AN cap_cmim w=46u l=46u            $ 4 x 3.18 pF = 12.7 pF: (R0 || R1) C_lp,in,se = tau_c
XCLINB AP AN cap_cmim w=46u l=46u
XCLINC AN AP cap_cmim w=46u l=46u            $ half the units reversed so both lines see the same plate parasitics
XCLIND AN AP cap_cmim w=46u l=46u
XR1P AP S1P VSS resistor_100k               $ R1 = R for the least noise ("Low-Pass Filtering SC-DAC for Reduced Jitter and Slewing Requirements on CTSDMs", IV.A)
XR1N AN S1N VSS resistor_100k

* LPSC-DAC; its P output feeds the N summing node so that a one subtracts
XDAC VDD VSS VREFP VREFN VCM PHI1P PHI1PB PHI1N PHI1NB PHI2 PHI2B LPP LPN lpsc_dac
XRP LPP S1N VSS resistor_100k               $ R = 100 kOhm, tau = R C_lp,se = 2.55 us
XRN LPN S1P VSS resistor_100k

* resonator feedback from integrator 2, cross-coupled for negative feedback
XRGP V2P S1N VCM VSS rg_tee
XRGN V2N S1P VCM VSS rg_tee

* OTA1, summing nodes on the inverting side of each half
* Its outputs O1P and O1N reach the network V1P and V1N only through the
* parent, so the loop-gain bench can break the loop there.
XOTA VDD VSS S1N S1P O1P O1N VCM IBIAS PHI1 PHI1B PHI2 PHI2B ota1

* trimmed C1 and the compensating-zero resistor Rz
XC1P S1P XP VDD VSS T0 T1 T2 T3 T0B T1B T2B T3B trim_bank cnom=8p      $ 8 pF nominal: 6.56 pF fixed from A to B, 4 bits of 224 fF
XC1N S1N XN VDD VSS T0 T1 T2 T3 T0B T1B T2B T3B trim_bank cnom=8p
XRZP XP V1P VSS resistor_rz
XRZN XN V1N VSS resistor_rz

* trim-mode pilot bridge
* Its outputs PBP and PBN reach the summing nodes through the parent, so the
* bridge bench can read its current.
XPB VDD VSS VCM PILOT TRIM_EN PHI1 PHI1B PHI2 PHI2B T0 T1 T2 T3 T0B T1B T2B T3B PBP PBN pilot_bridge

* estimated wire loads
XWS1P S1P VSS cparasitic c=30f
XWS1N S1N VSS cparasitic c=30f
XWLPP LPP VSS cparasitic c=40f
XWLPN LPN VSS cparasitic c=40f
XWAP AP VSS cparasitic c=40f
XWAN AN VSS cparasitic c=40f
XWXP XP VSS cparasitic c=20f
XWXN XN VSS cparasitic c=20f
XWV1P V1P VSS cparasitic c=40f
XWV1N V1N VSS cparasitic c=40f
.ends integrator1
