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

* CMFB steering device
* It shares the tail with the input pair and takes the current that the loads leave over, so the
* output common mode settles where its gate (the sensed output common mode) equals VCM. It is a
* copy of an input device at the same L and finger width, scaled to the current left over, so
* that the balance holds over corners.
XMC VDD vcm_sense tail VSS sg13_lv_nmos w=9u l=3u ng=1 as=3.1p ad=3.1p ps=19u pd=19u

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

* CMFB sense capacitors, 100 fF
XCMP OUTP vcm_sense cap_cmim w=8.16u l=8.16u
XCMN OUTN vcm_sense cap_cmim w=8.16u l=8.16u

* CMFB switched capacitors, 50 fF, reset to VCM on phi1
XCSP csp_top csp_bot cap_cmim w=5.77u l=5.77u
XCSN csn_top csn_bot cap_cmim w=5.77u l=5.77u

* transmission gates, phi1 to VCM
XS1PTN csp_top PHI1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XS1PTP csp_top PHI1B VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XS1PBN csp_bot PHI1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XS1PBP csp_bot PHI1B VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XS1NTN csn_top PHI1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XS1NTP csn_top PHI1B VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XS1NBN csn_bot PHI1 VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XS1NBP csn_bot PHI1B VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* transmission gates, phi2 across the sense capacitors
XS2PTN csp_top PHI2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XS2PTP csp_top PHI2B OUTP VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XS2PBN csp_bot PHI2 vcm_sense VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XS2PBP csp_bot PHI2B vcm_sense VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XS2NTN csn_top PHI2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XS2NTP csn_top PHI2B OUTN VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u
XS2NBN csn_bot PHI2 vcm_sense VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
XS2NBP csn_bot PHI2B vcm_sense VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.7u pd=2.7u

* wire loads
XCW1 tail VSS cparasitic c=10f
XCW2 gp VSS cparasitic c=5f
XCW3 gn VSS cparasitic c=5f
XCW4 OUTP VSS cparasitic c=10f
XCW5 OUTN VSS cparasitic c=10f
XCW6 vcm_sense VSS cparasitic c=5f
XCW7 IBIAS VSS cparasitic c=10f
XCW8 pbias VSS cparasitic c=5f

.ends ota2
