Lucimo modulator_dc: whole modulator on transistors with a DC input
* The modulator starts from its DC-balanced voltages, settles 4 periods and is
* read over 24. scripts/dc_error.py takes the bitstream and the loop filter's
* states at every sampling edge, and corrects the triangular-window density by
* the charge that the states still hold.

.param xin=0
.param code=6
.param fs=5e6
.param settle=4
.param periods=24
.param tfirst=100.5n
.param tstart={tfirst + settle/fs}
.param tstop={tstart + periods/fs + 150n}

.param trst=80n
.include benches/lucimo_harness.sp

* supply with its bond wire resistance
VSUP VSUPPLY 0 {vdd}
RSUP VSUPPLY VDD 0.5
CDEC VDD 0 1n
FQSUP 0 QSUP VSUP 1
CQSUP QSUP 0 1n

* replica of the input resistor R0, measured at this corner
XRREP RREP 0 0 resistor_100k
VRREP RREP 0 1

* replica DAC on its own supply and references, LP nodes held at VCM: the charge
* it takes from VREFP per period gives the effective C_s with its switch junctions.
* It is clocked for 12 periods only, so its edges stop costing time points.
XDACREP VDDREP 0 REFPREP REFNREP VCM RP1P RP1PB RP1N RP1NB RP2 RP2B VCM VCM lpsc_dac
VDDREP VDDREP 0 {vdd}
VREFPREP REFPREP 0 0.85
VREFNREP REFNREP 0 0.15
VRP1P RP1P 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.6n 200n 12)
VRP1PB RP1PB 0 pulse({vdd} 0 50n 0.2n 0.2n 49.6n 200n 12)
VRP1N RP1N 0 0
VRP1NB RP1NB 0 {vdd}
VRP2 RP2 0 pulse(0 {vdd} 125n 0.2n 0.2n 99.6n 200n 12)
VRP2B RP2B 0 pulse({vdd} 0 125n 0.2n 0.2n 99.6n 200n 12)

* The charge from VREFP is counted on a bench capacitor, which shares the
* solver's own charge accounting; an average of the sampled current read C_s
* 8% low under gear integration. The supply's charge is counted the same way.
* Both counters start at zero, or the operating point's current through
* rshunt would put them at volts that swamp the count.
FQREP 0 QREP VREFPREP 1
CQREP QREP 0 1p
.ic v(qsup)=0 v(qrep)=0

VXIN XINN 0 {xin}
RXIN XINN 0 1meg
VFS FSN 0 {fs}
RFS FSN 0 1meg
VTS TSN 0 {tstart}
RTS TSN 0 1meg
VPER PERN 0 {periods}
RPER PERN 0 1meg
VCODE CODEN 0 {code}
RCODE CODEN 0 1meg

.include benches/balanced_start.sp

* rshunt (1 TOhm, 0.5 pA at VCM) lets the operating point converge at ss_cold.
* chgtol puts a floor of reltol*chgtol = 0.1 fC (1 mV on 100 fF) under each
* capacitor's truncation-error tolerance. The density rests on charge, which
* the integration conserves at any step, and the default of 1e-14 costs a
* third more iterations.
.option method=trap reltol=1e-3 chgtol=1e-13 rshunt=1e12
.tran 1n {tstop} 0 20n
.control
* XSPICE would force trtol to 1 and triple the time points; the default serves
set xtrtol=7
save v(dout) v(coden) v(qsup) i(vrrep) v(qrep) v(xinn) v(fsn) v(tsn) v(pern) v(vsupply) v(vrefp) v(vrefn)
save v(xdut.xi1.mp) v(xdut.xi1.mn) v(xdut.xi1.lpp) v(xdut.xi1.lpn) v(xdut.s1p) v(xdut.s1n)
save v(xdut.xi1.xp) v(xdut.xi1.xn) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
run
rusage all
let t_start = v(tsn)[0]
let t_window = t_start + v(pern)[0]/v(fsn)[0]
meas tran qsup0 find v(qsup) at=$&t_start
meas tran qsup1 find v(qsup) at=$&t_window
let isup = (qsup1 - qsup0)*1e-9/(t_window - t_start)
meas tran vrefp_v avg v(vrefp) from=$&t_start to=$&t_window
meas tran vrefn_v avg v(vrefn) from=$&t_start to=$&t_window
meas tran irrep avg i(vrrep) from=100n to=900n
meas tran qrep0 find v(qrep) at=200n
meas tran qrep1 find v(qrep) at=2200n
let iqrep = (qrep1 - qrep0)*1e-12/2e-6
let vsup_v = v(vsupply)[0]
let power_uw = abs(isup)*vsup_v*1e6
echo "power_uw = $&power_uw"
let fs_hz = v(fsn)[0]
let r_ohm = 1/abs(irrep)
let cs_f = abs(iqrep)/(fs_hz*(0.85 - 0.5))
let vin_v = 0.5*v(xinn)[0]
echo "vdd = $&vsup_v" > dc_setup.txt
echo "vin_v = $&vin_v" >> dc_setup.txt
echo "vrefp_v = $&vrefp_v" >> dc_setup.txt
echo "vrefn_v = $&vrefn_v" >> dc_setup.txt
echo "r_ohm = $&r_ohm" >> dc_setup.txt
echo "cs_f = $&cs_f" >> dc_setup.txt
echo "fs_hz = $&fs_hz" >> dc_setup.txt
echo "t_start_s = $&t_start" >> dc_setup.txt
let periods = v(pern)[0]
echo "periods = $&periods" >> dc_setup.txt
echo "t_sample_s = 125e-9" >> dc_setup.txt
let code = v(coden)[0]
echo "code = $&code" >> dc_setup.txt
wrdata dout.data v(dout)

* loop filter states, differential, with the signs of the loop study's model
let m = v(xdut.xi1.mp) - v(xdut.xi1.mn)
let lp = v(xdut.xi1.lpn) - v(xdut.xi1.lpp)
let q = v(xdut.s1p) - v(xdut.xi1.xp) - v(xdut.s1n) + v(xdut.xi1.xn)
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
set wr_singlescale
set wr_vecnames
wrdata states.data m lp q v1 v2
.endc
.end
