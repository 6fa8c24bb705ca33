Lucimo trim_mode: whole modulator in trim mode over the pilot's low half and its rising edge
* The logic raises the pilot 128 periods after reset and lowers it 128 later.
* The two sides of the bridge run in antiphase, so the high half and the falling
* edge mirror the low half and the rising edge, and the run stops 20 periods
* after the rising edge.

.param xin=0
.param code=6
.param fs=5e6
.param tfirst=100.5n
.param tstart={tfirst + 10/fs}
.param window=138
.param tstop={tstart + window/fs + 150n}

.param trst=80n
.include benches/lucimo_harness.sp
.param trim_en=1

* supply with its bond wire resistance
VSUP VSUPPLY 0 {vdd}
RSUP VSUPPLY VDD 0.5
CDEC VDD 0 1n

VTS TSN 0 {tstart}
RTS TSN 0 1meg
VWIN WINN 0 {window}
RWIN WINN 0 1meg

.include benches/balanced_start.sp

* rshunt (1 TOhm, 0.5 pA at VCM) lets the operating point converge at ss_cold.
.option method=trap reltol=1e-3 chgtol=1e-13 rshunt=1e12
.tran 1n {tstop} 0 5n
.control
* XSPICE would force trtol to 1 and triple the time points; the default serves
set xtrtol=7
save v(dout) v(vcm) v(tsn) v(winn) v(vsupply) v(xdut.pilot) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(xdut.s1p) v(xdut.s1n)
run

* the window from the sampling edge at tstart; DOUT is read mid-bit
let t_start = v(tsn)[0]
let t_end = t_start + v(winn)[0]*200e-9
let t_bits = t_start + 100e-9
let t_bits_end = t_end + 100e-9
let v1d = abs(v(xdut.v1p) - v(xdut.v1n))
let v1p = abs(v(xdut.v1p) - v(vcm))
let v1n = abs(v(xdut.v1n) - v(vcm))
let v2d = abs(v(xdut.v2p) - v(xdut.v2n))
let s1p = abs(v(xdut.s1p) - v(vcm))
let s1n = abs(v(xdut.s1n) - v(vcm))
meas tran v1d_pk max v1d from=$&t_start to=$&t_end
meas tran v1p_pk max v1p from=$&t_start to=$&t_end
meas tran v1n_pk max v1n from=$&t_start to=$&t_end
meas tran v2d_pk max v2d from=$&t_start to=$&t_end
meas tran s1p_pk max s1p from=$&t_start to=$&t_end
meas tran s1n_pk max s1n from=$&t_start to=$&t_end
meas tran dout_avg avg v(dout) from=$&t_bits to=$&t_bits_end
meas tran pilot_avg avg v(xdut.pilot) from=$&t_start to=$&t_end

let vsup = v(vsupply)[0]
let ones_density = dout_avg/vsup
let pilot_high_fraction = pilot_avg/vsup
let v1_peak_diff_mv = v1d_pk*1e3
let v1p_peak_mv = v1p_pk*1e3
let v1n_peak_mv = v1n_pk*1e3
let v2_peak_diff_mv = v2d_pk*1e3
let s1_peak_mv = s1p_pk*1e3
if s1n_pk gt s1p_pk
  let s1_peak_mv = s1n_pk*1e3
end
echo "ones_density = $&ones_density"
echo "pilot_high_fraction = $&pilot_high_fraction"
echo "v1_peak_diff_mv = $&v1_peak_diff_mv"
echo "v1p_peak_mv = $&v1p_peak_mv"
echo "v1n_peak_mv = $&v1n_peak_mv"
echo "s1_peak_mv = $&s1_peak_mv"
echo "v2_peak_diff_mv = $&v2_peak_diff_mv"
rusage all
.endc
.end
