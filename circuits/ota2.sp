* ota2: fully differential two-stage Miller OTA with switched-capacitor CMFB

.subckt ota2 VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B

* bias, 2.5 uA per 5u/2u NMOS unit
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=4u ng=2 as=2.6p ad=1.5p ps=14u pd=10.6u
XMR pbias IBIAS VSS VSS sg13_lv_nmos w=10u l=4u ng=2 as=2.6p ad=1.5p ps=14u pd=10.6u
XMPR pbias pbias VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XMT tail IBIAS VSS VSS sg13_lv_nmos w=30u l=4u ng=6 as=5.4p ad=4.6p ps=37u pd=32u

* input pair
XM1P gp INP tail VSS sg13_lv_nmos w=15u l=3u ng=2 as=3.9p ad=2p ps=24u pd=16u
XM1N gn INN tail VSS sg13_lv_nmos w=15u l=3u ng=2 as=3.9p ad=2p ps=24u pd=16u

* CMFB steering
* XMC takes tail current in proportion to the sensed output common mode. XMI, driven by
* the error amplifier, injects the rest into the tail, so the amplifier integrates the
* common-mode error to zero against VCM at every corner.
XMC VDD vcm_sense tail VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XMI tail cmfb VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u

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
XML1P gp pbias VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u
XML1N gn pbias VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.4p ad=1.4p ps=8.7u pd=8.7u

* second stage, 7.5 uA per side, no cascode to keep the output swing
XM6P OUTP gp VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=3.1p ad=1.6p ps=19u pd=13u
XM6N OUTN gn VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=3.1p ad=1.6p ps=19u pd=13u
XM7P OUTP IBIAS VSS VSS sg13_lv_nmos w=30u l=4u ng=6 as=5.4p ad=4.6p ps=37u pd=32u
XM7N OUTN IBIAS VSS VSS sg13_lv_nmos w=30u l=4u ng=6 as=5.4p ad=4.6p ps=37u pd=32u

* Miller compensation, Rc above 1/gm6 puts the zero in the left half plane
XRCP gp ccp VSS rppd w=1u l=77u b=0
XRCN gn ccn VSS rppd w=1u l=77u b=0
XCCP ccp OUTP cap_cmim w=23u l=23u
XCCN ccn OUTN cap_cmim w=23u l=23u

* CMFB sense capacitors, 300 fF
* The gate loads on vcm_sense take a share of the sensed common mode. With 200 fF that share
* let the outputs wander at ss_cold while the loop held vcm_sense.
XCMP OUTP vcm_sense cap_cmim w=14.14u l=14.14u
XCMN OUTN vcm_sense cap_cmim w=14.14u l=14.14u

* CMFB switched capacitors, 100 fF, reset to VCM on phi1
* Both share one bottom plate, so the differential charge that moves when their top plates
* meet the outputs circulates between them and never crosses a bottom-plate gate. With a
* bottom plate each, that charge crossed two slow gates whose conductance at ss, 1.08 V and
* -40 C depends on the plate voltage, and part of the output swing reached vcm_sense as
* common mode.
XCSP csp_top cs_bot cap_cmim w=8.16u l=8.16u
XCSN csn_top cs_bot cap_cmim w=8.16u l=8.16u

* transmission gates, phi1 to VCM
* The top-plate gates are ten times minimum. At ss, 1.08 V and -40 C a minimum gate near
* mid-rail is 0.4 to 1.3 MOhm, so the capacitor would not reset within the phase.
* The shared bottom-plate gate is twice minimum, as the two minimum gates it replaces. The
* charge it injects on opening reaches vcm_sense in the next phi2, so it is kept small. At
* ten times minimum for each capacitor it moved the output common mode by 2 to 12 mV.
XS1PTN csp_top PHI1 VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.7u pd=3.7u
XS1PTP csp_top PHI1B VCM VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.7u pd=6.7u
XS1NTN csn_top PHI1 VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.7u pd=3.7u
XS1NTP csn_top PHI1B VCM VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.7u pd=6.7u
XS1BN cs_bot PHI1 VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XS1BP cs_bot PHI1B VCM VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u

* transmission gates, phi2 across the sense capacitors
* sized as for phi1
XS2PTN csp_top PHI2 OUTP VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.7u pd=3.7u
XS2PTP csp_top PHI2B OUTP VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.7u pd=6.7u
XS2NTN csn_top PHI2 OUTN VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.7u pd=3.7u
XS2NTP csn_top PHI2B OUTN VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.7u pd=6.7u
XS2BN cs_bot PHI2 vcm_sense VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.3u pd=1.3u
XS2BP cs_bot PHI2B vcm_sense VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u

* wire loads
XCW1 tail VSS cparasitic c=10f
XCW2 gp VSS cparasitic c=5f
XCW3 gn VSS cparasitic c=5f
XCW4 OUTP VSS cparasitic c=10f
XCW5 OUTN VSS cparasitic c=10f
XCW6 vcm_sense VSS cparasitic c=5f
XCW7 IBIAS VSS cparasitic c=10f
XCW8 pbias VSS cparasitic c=5f
XCW9 cmfb VSS cparasitic c=5f
XCW10 etail VSS cparasitic c=2f
XCW11 csp_top VSS cparasitic c=2f
XCW12 csn_top VSS cparasitic c=2f
XCW13 cs_bot VSS cparasitic c=4f

.ends ota2
