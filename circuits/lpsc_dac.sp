* LPSC-DAC: switched C_s per side into the C_lp low-pass node

* Every switch is the same transmission gate, sized for 2.5 kOhm at mid-rail
* at ss, 1.08 V, -40 C (L = 0.4 um gives the lowest threshold there). The
* bottom plate of each C_s sits on VCM, so its substrate parasitic is never
* switched. The top plate's wiring, switch junctions and charge injection add
* about 167 fF to every packet, so C_s is drawn at 1.833 pF and each side
* delivers the charge of 2.0 pF at tt (R C_s f_s = 1 with the 100 kOhm unit).

* C_s with its top plate's wiring as drawn in integrator 1 (Magic's
* extraction, make layout pex of 2026-12-22): 78 fF, about a third of it to
* the LP line, and all of it samples the reference with C_s. The noise bench's
* R_eq replica is this subcircuit too.
.subckt lpsc_cs TOP BOT VSS
XC TOP BOT cap_cmim w=34.9u l=34.9u     $ 1.833 pF, 2.0 pF with wiring and switches
XW TOP VSS cparasitic c=78f
.ends lpsc_cs

.subckt lpsc_dac VDD VSS VREFP VREFN VCM PHI1P PHI1PB PHI1N PHI1NB PHI2 PHI2B LPP LPN

* P side: phi1_pos to VREFP, phi1_neg to VREFN, phi2 to LPP
XN1 TOPP PHI1P VREFP VSS sg13_lv_nmos w=8u l=0.4u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
XP1 TOPP PHI1PB VREFP VDD sg13_lv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
XN2 TOPP PHI1N VREFN VSS sg13_lv_nmos w=8u l=0.4u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
XP2 TOPP PHI1NB VREFN VDD sg13_lv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
XN3 LPP PHI2 TOPP VSS sg13_lv_nmos w=8u l=0.4u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
XP3 LPP PHI2B TOPP VDD sg13_lv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u

* N side: phi1_pos to VREFN, phi1_neg to VREFP, phi2 to LPN
XN4 TOPN PHI1P VREFN VSS sg13_lv_nmos w=8u l=0.4u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
XP4 TOPN PHI1PB VREFN VDD sg13_lv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
XN5 TOPN PHI1N VREFP VSS sg13_lv_nmos w=8u l=0.4u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
XP5 TOPN PHI1NB VREFP VDD sg13_lv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u
XN6 LPN PHI2 TOPN VSS sg13_lv_nmos w=8u l=0.4u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.1u
XP6 LPN PHI2B TOPN VDD sg13_lv_pmos w=16u l=0.4u ng=4 ad=3.04p as=4.24p pd=17.5u ps=26.1u

* C_s, top plate switched, bottom plate on VCM
XCSP TOPP VCM VSS lpsc_cs
XCSN TOPN VCM VSS lpsc_cs

* C_lp, 12.7 pF as four 3.175 pF units, top plates split between the lines
XCL1 LPP LPN cap_cmim w=45.95u l=45.95u
XCL2 LPN LPP cap_cmim w=45.95u l=45.95u
XCL3 LPP LPN cap_cmim w=45.95u l=45.95u
XCL4 LPN LPP cap_cmim w=45.95u l=45.95u

* wire loads as drawn in integrator 1 (Magic's extraction, make layout pex of
* 2026-12-22), couplings included; the top plates' are in lpsc_cs. The LP
* lines carry the input's wiring too.
XCW3 LPP VSS cparasitic c=261f
XCW4 LPN VSS cparasitic c=264f
.ends lpsc_dac
