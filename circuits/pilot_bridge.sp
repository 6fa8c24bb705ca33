* Trim pilot bridge: rppd resistor against a switched replica of the C1 bank

* Each side divides its pilot line to a drive D some 15 mV above or 11 mV
* below VCM. R_p runs from D into the bridge node J for the whole period, and
* the replica, charged to V_D - VCM in phi1, shares its charge with J at the
* start of phi2. J holds C_J and passes the difference on through R_J, so the
* summing node sees a smooth residue (V_D - VCM)*(1/R_p - C_rep*f_s)/2 that
* changes sign at balance, whatever the swing.
* The replica must not dump into the summing node directly: OTA1 is still
* ringing from the packet when phi2 ends, and the charge the replica keeps then
* moved the balance by 9%. The two sides run in antiphase because OTA1 does not
* hold the summing nodes' common mode. The switches are NMOS alone, which pass
* VCM well at the tester's 1.2 V, so PHI1B and PHI2B are not used.
.subckt pilot_bridge VDD VSS VCM PILOT TRIM_EN PHI1 PHI1B PHI2 PHI2B T0 T1 T2 T3 T0B T1B T2B T3B OUTP OUTN

* pilot complement
XIPP PB PILOT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIPN PB PILOT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* drives, 80 kOhm from the pilot line against 2 kOhm to VCM
* 2 kOhm lets the replica settle to 1e-4 in phi1. The enable device sits at the
* D end, where it passes both pilot levels, and with TRIM_EN low it leaves D on VCM.
XRAP PILOT PAP VSS rppd w=1u l=37.69u b=7
XMDP PAP TRIM_EN DP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRBP DP VCM VSS rppd w=1u l=7.47u b=0
XRAN PB PAN VSS rppd w=1u l=37.69u b=7
XMDN PAN TRIM_EN DN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRBN DN VCM VSS rppd w=1u l=7.47u b=0

* P side: R_p, and the replica with plate X to D in phi1 and VCM in phi2, plate Y to VCM in phi1 and J in phi2
* The replica is the coded bank at cnom = 1 pF, an eighth of C1, switched on
* both plates so its strays drop out. R_p is the 1 um rppd of R_in, drawn at
* 205 kOhm: the switches and the node J make the bridge balance near
* R_p*C_rep*f_s = 1.02, which puts the balance where R_in*C1*f_s is 0.995 of nominal.
XRPP DP JP VSS rppd w=1u l=38.69u b=19
XREPP YP XP VDD VSS T0 T1 T2 T3 T0B T1B T2B T3B trim_bank cnom=1p
+ wire_u0=61f wire_u1=72f wire_u2=87f wire_u3=132f wire_a=0 wire_b=0
XS1P XP PHI1 DP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2P XP PHI2 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3P YP PHI1 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4P YP PHI2 JP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bridge node J: R_J into the summing node, through the enable switch
XRJP JP KP VSS rppd w=1u l=37.76u b=9
XENP OUTP TRIM_EN KP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* N side, the same on the complement
XRPN DN JN VSS rppd w=1u l=38.69u b=19
XREPN YN XN VDD VSS T0 T1 T2 T3 T0B T1B T2B T3B trim_bank cnom=1p
+ wire_u0=60f wire_u1=72f wire_u2=87f wire_u3=128f wire_a=0 wire_b=0
XS1N XN PHI1 DN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2N XN PHI2 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3N YN PHI1 VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4N YN PHI2 JN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRJN JN KN VSS rppd w=1u l=37.76u b=9
XENN OUTN TRIM_EN KN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* C_J, 1 pF between the lines, so 2 pF per side for the differential residue
XCJA JP JN cap_cmim w=25.76u l=25.76u

* wire loads as drawn in integrator 1 (Magic's extraction, make layout pex of
* 2026-12-21), couplings included and taken to VSS
* The replicas' X and Y plates carry theirs here and their unit nets in the bank
* instances above. The drawn bridge's balance depends on which replica net each
* coupling reaches, which a load to VSS cannot show, so the extracted block
* stays the reference for it.
XCW1 DP VSS cparasitic c=129f
XCW2 DN VSS cparasitic c=138f
XCW3 JP VSS cparasitic c=162f
XCW4 JN VSS cparasitic c=168f
XCW5 OUTP VSS cparasitic c=12f
XCW6 OUTN VSS cparasitic c=12f
XCW7 PB VSS cparasitic c=161f
XCW8 PAP VSS cparasitic c=120f
XCW9 PAN VSS cparasitic c=130f
XCW10 KP VSS cparasitic c=128f
XCW11 KN VSS cparasitic c=107f
XCW12 XP VSS cparasitic c=122f
XCW13 XN VSS cparasitic c=101f
XCW14 YP VSS cparasitic c=192f
XCW15 YN VSS cparasitic c=186f
.ends pilot_bridge
