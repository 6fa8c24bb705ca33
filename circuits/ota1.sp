* ota1: fully differential two-stage Miller OTA with switched-capacitor CMFB

.subckt ota1 VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B

* bias, 2.5 uA per 5u/2u NMOS unit
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=4u ng=2 as=2.6p ad=1.5p ps=14u pd=10.6u
XMR pbias IBIAS VSS VSS sg13_lv_nmos w=10u l=4u ng=2 as=2.6p ad=1.5p ps=14u pd=10.6u
XMPR pbias pbias VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XMT tail IBIAS VSS VSS sg13_lv_nmos w=110u l=4u ng=22 as=19p ad=17p ps=130u pd=120u
XMPC ncasc pbias VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.7p ad=0.7p ps=4.7u pd=4.7u
XMNC ncasc ncasc VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* input pair, 100 um2 each for offset and flicker noise
* The area is held at its minimum because the gate capacitance loads the integrator's
* summing node, whose pole sets the phase margin.
XM1P gp INP tail VSS sg13_lv_nmos w=50u l=2u ng=5 as=10.2p ad=10.2p ps=62u pd=62u
XM1N gn INN tail VSS sg13_lv_nmos w=50u l=2u ng=5 as=10.2p ad=10.2p ps=62u pd=62u

* CMFB steering
* XMC takes tail current in proportion to the sensed output common mode. XMI, driven by
* the error amplifier, injects the rest into the tail, so the amplifier integrates the
* common-mode error to zero against VCM at every corner.
XMC VDD vcm_sense tail VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.7p ps=21.4u pd=10.7u
XMI tail cmfb VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.7p ad=2.7p ps=16.7u pd=16.7u

* CMFB error amplifier, 0.25 uA
* The cascodes hold both input devices at the same drain voltage, which the bare pair's
* output conductance would otherwise turn into a few millivolts of offset.
XMET etail IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XMEA eda vcm_sense etail VSS sg13_lv_nmos w=3u l=8u ng=1 as=1p ad=1p ps=6.7u pd=6.7u
XMEB edb VCM etail VSS sg13_lv_nmos w=3u l=8u ng=1 as=1p ad=1p ps=6.7u pd=6.7u
XMEAC cmfb ea eda VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XMEBC ea ea edb VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XMEP ea ea VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XMEQ cmfb ea VDD VDD sg13_lv_pmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XCI cmfb VDD cap_cmim w=10u l=10u

* start-up
* With both outputs near ground the summing nodes follow them down and starve the input
* pair and XMC. su then rises and XSUP/XSUN pull gp and gn down, which turns the second
* stage on. Either output above 0.1 V (ff_hot) to 0.3 V (ss_cold) holds su at ground.
XSUL su pbias VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSDP su OUTP VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSDN su OUTN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
XSUP gp su VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XSUN gn su VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u

* first-stage loads, long channel for low flicker noise and gm
XML1P gp pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=4 as=3.4p ad=2.8p ps=22u pd=19u
XML1N gn pbias VDD VDD sg13_lv_pmos w=16u l=4u ng=4 as=3.4p ad=2.8p ps=22u pd=19u

* second stage, 20 uA per side
* M6 is short to keep its gate capacitance off gp, which raises the high-frequency poles
* of the compensation. Longer channels gain A0 but cost margin at ss_cold.
XM6P OUTP gp VDD VDD sg13_lv_pmos w=34u l=0.42u ng=8 as=7.23p ad=5.78p ps=45.9u pd=36.7u
XM6N OUTN gn VDD VDD sg13_lv_pmos w=34u l=0.42u ng=8 as=7.23p ad=5.78p ps=45.9u pd=36.7u
XM8P OUTP ncasc sinkp VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=7.6p ad=6.8p ps=50u pd=44u
XM7P sinkp IBIAS VSS VSS sg13_lv_nmos w=80u l=4u ng=16 as=14p ad=13p ps=96u pd=88u
XM8N OUTN ncasc sinkn VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=7.6p ad=6.8p ps=50u pd=44u
XM7N sinkn IBIAS VSS VSS sg13_lv_nmos w=80u l=4u ng=16 as=14p ad=13p ps=96u pd=88u

* Miller compensation with nulling resistor
* Rc is about ten times 1/gm6. Its zero, near 1.8 MHz, leads the pole near 3 MHz that Rz
* and the summing-node capacitance form in the feedback path. With Rc near 1/gm6 that pole
* left integrator 1 with about 35 degrees of margin.
XRCP gp ccp VSS rppd w=1u l=24u b=4
XRCN gn ccn VSS rppd w=1u l=24u b=4
XCCP ccp OUTP cap_cmim w=44.7u l=44.7u
XCCN ccn OUTN cap_cmim w=44.7u l=44.7u

* CMFB sense capacitors, 300 fF
XCMP OUTP vcm_sense cap_cmim w=14.14u l=14.14u
XCMN OUTN vcm_sense cap_cmim w=14.14u l=14.14u

* CMFB switched capacitors, 200 fF, reset to VCM on phi1
XCSP csp_top csp_bot cap_cmim w=11.55u l=11.55u
XCSN csn_top csn_bot cap_cmim w=11.55u l=11.55u

* transmission gates, phi1 to VCM
* The top-plate gates are ten times minimum. At ss, 1.08 V and -40 C a minimum gate near
* mid-rail is 0.4 to 1.3 MOhm, so the capacitor would not reset within the phase, and the
* gate's conductance, which differs between the two outputs as they swing apart, turns the
* differential signal into a common-mode error of over 10 mV in the running modulator.
* The bottom-plate gates stay minimum. The charge they inject on opening reaches vcm_sense
* in the next phi2, and at ten times minimum it moves the output common mode by 2 to 12 mV.
XS1PTN csp_top PHI1 VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.7u pd=3.7u
XS1PTP csp_top PHI1B VCM VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.7u pd=6.7u
XS1PBN csp_bot PHI1 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=1u pd=1u
XS1PBP csp_bot PHI1B VCM VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XS1NTN csn_top PHI1 VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.7u pd=3.7u
XS1NTP csn_top PHI1B VCM VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.7u pd=6.7u
XS1NBN csn_bot PHI1 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=1u pd=1u
XS1NBP csn_bot PHI1B VCM VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* transmission gates, phi2 across the sense capacitors
* ten times minimum on the output side and minimum on vcm_sense, as for phi1
XS2PTN csp_top PHI2 OUTP VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.7u pd=3.7u
XS2PTP csp_top PHI2B OUTP VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.7u pd=6.7u
XS2PBN csp_bot PHI2 vcm_sense VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=1u pd=1u
XS2PBP csp_bot PHI2B vcm_sense VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XS2NTN csn_top PHI2 OUTN VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.7u pd=3.7u
XS2NTP csn_top PHI2B OUTN VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.7u pd=6.7u
XS2NBN csn_bot PHI2 vcm_sense VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=1u pd=1u
XS2NBP csn_bot PHI2B vcm_sense VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u

* wire loads as drawn in integrator 1 (Magic's extraction, make layout pex of
* 2026-12-21), couplings included and taken to VSS
XCW1 tail VSS cparasitic c=138f
XCW2 gp VSS cparasitic c=129f
XCW3 gn VSS cparasitic c=129f
XCW4 OUTP VSS cparasitic c=180f
XCW5 OUTN VSS cparasitic c=179f
XCW6 vcm_sense VSS cparasitic c=164f
XCW7 IBIAS VSS cparasitic c=247f
XCW8 pbias VSS cparasitic c=123f
XCW9 cmfb VSS cparasitic c=121f
XCW10 etail VSS cparasitic c=18f
XCW11 csp_top VSS cparasitic c=77f
XCW12 csp_bot VSS cparasitic c=76f
XCW13 csn_top VSS cparasitic c=77f
XCW14 csn_bot VSS cparasitic c=76f
XCW15 ccp VSS cparasitic c=89f
XCW16 ccn VSS cparasitic c=89f
XCW17 ncasc VSS cparasitic c=98f
XCW18 sinkp VSS cparasitic c=34f
XCW19 sinkn VSS cparasitic c=36f
XCW20 su VSS cparasitic c=97f
XCW21 ea VSS cparasitic c=95f
XCW22 eda VSS cparasitic c=14f
XCW23 edb VSS cparasitic c=15f

.ends ota1
