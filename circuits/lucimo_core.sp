* Lucimo macro: both integrators, the comparator, the bias mirror, the pin and
* gate buffers, and the phase generator's digital boundary

* PMOS bias mirror, one output for each OTA
.subckt pmos_bias_mirror REF OUT1 OUT2 VDD
XREF REF REF VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOUT1 OUT1 REF VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOUT2 OUT2 REF VDD VDD sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pmos_bias_mirror

.subckt lucimo_core VDD VSS VINP VINN VCM VREFP VREFN IBIAS CLK RST_N
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM_EN DOUT

* bias mirror: 5 uA in, 2.5 uA to each OTA
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ long channel for mirror accuracy
XMB1 NBP IBIAS VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ half of XMB0
XMBP NBP IB1 IB2 VDD pmos_bias_mirror             $ IB1 to OTA1, IB2 to OTA2

* analog core
XI1 VDD VSS VCM IB1 VINP VINN VREFP VREFN PHI1 PHI1B PHI2 PHI2B PHI1P PHI1PB PHI1N PHI1NB
+ PILOT TEN T0 T1 T2 T3 T0B T1B T2B T3B V2P V2N V1P V1N V1P V1N S1P S1N S1P S1N integrator1
XI2 VDD VSS VCM IB2 V1P V1N PHI1 PHI1B PHI2 PHI2B T0 T1 T2 T3 T0B T1B T2B T3B V2P V2N V2P V2N integrator2
XCMP VDD VSS V2P V2N STB CMPQ CMPQB comparator

* input pin buffers
XBCLK CLKI CLK VDD VSS sg13g2_buf_2
XBRST RSTI RST_N VDD VSS sg13g2_buf_1
XBT0 T0 TRIM0 VDD VSS sg13g2_buf_1
XBT1 T1 TRIM1 VDD VSS sg13g2_buf_1
XBT2 T2 TRIM2 VDD VSS sg13g2_buf_1
XBT3 T3 TRIM3 VDD VSS sg13g2_buf_1
XBT0B T0B T0 VDD VSS sg13g2_inv_1            $ code complements for all six banks
XBT1B T1B T1 VDD VSS sg13g2_inv_1
XBT2B T2B T2 VDD VSS sg13g2_inv_1
XBT3B T3B T3 VDD VSS sg13g2_inv_1
XBTEN TEN TRIM_EN VDD VSS sg13g2_buf_1
XBQ CMPQI CMPQ VDD VSS sg13g2_buf_1
XBQB CMPQBI CMPQB VDD VSS sg13g2_buf_1       $ equal load on both latch outputs

* phase generator, co-simulated from rtl/lucimo_clkgen.sv (model clkgen_logic in the bench)
AIN [CLKI RSTI CMPQI TEN] [DCLK DRST DCMP DTEN] lucimo_to_logic
ALOGIC [DCLK DRST DCMP DTEN] [DSTB DPHI1 DPHI1P DPHI1N DPHI2 DPILOT DDOUT] clkgen_logic
AOUT [DSTB DPHI1 DPHI1P DPHI1N DPHI2 DPILOT DDOUT] [LSTB LPHI1 LPHI1P LPHI1N LPHI2 LPILOT LDOUT] lucimo_from_logic
.model lucimo_to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model lucimo_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* gate buffers into the analog blocks
XGSTB STB LSTB VDD VSS sg13g2_buf_2
XGP1 PHI1 LPHI1 VDD VSS sg13g2_buf_4          $ CMFB switches of both OTAs and the bridge
XGP1B PHI1B PHI1 VDD VSS sg13g2_inv_4
XGP2 PHI2 LPHI2 VDD VSS sg13g2_buf_4
XGP2B PHI2B PHI2 VDD VSS sg13g2_inv_4
XGP1P PHI1P LPHI1P VDD VSS sg13g2_buf_2
XGP1PB PHI1PB PHI1P VDD VSS sg13g2_inv_2
XGP1N PHI1N LPHI1N VDD VSS sg13g2_buf_2
XGP1NB PHI1NB PHI1N VDD VSS sg13g2_inv_2
XGPIL PILOT LPILOT VDD VSS sg13g2_buf_1
XGDOUT DOUT LDOUT VDD VSS sg13g2_buf_4        $ drives the pad route

* estimated wire loads
XWV2P V2P VSS cparasitic c=30f
XWV2N V2N VSS cparasitic c=30f
XWPHI1 PHI1 VSS cparasitic c=30f
XWPHI2 PHI2 VSS cparasitic c=30f
XWDOUT DOUT VSS cparasitic c=50f
.ends lucimo_core
