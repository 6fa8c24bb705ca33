Pilot bridge residue per code against R_in*C1 at 27 C

.option method=gear reltol=1e-4

* The trim is searched at the tester at 27 C and 1.2 V, so the supply is a
* literal 1.2 V whatever the corner. Its row runs it at 27 C (at temp = 27),
* so only the process, resistor and capacitor corners follow the corner.
Vdd vdd 0 1.2
Vcm vcm 0 0.5
Vrefp vrefp 0 0.85
Vrefn vrefn 0 0.15
Vten ten 0 1.2

.include circuits/integrator1.sp
.include circuits/lucimo_core.sp
.include circuits/integrator2.sp

* shared trim code, set from the control block
.param code=0
.include benches/trim_code.sp

* OTA1 bias through the core's PMOS mirror, OTA2's leg unused
Iref pmir 0 2.5u
XMB pmir ib 0 vdd pmos_bias_mirror

* phases through kit buffers: phi1 50 to 100 ns, phi2 125 to 225 ns
* phi2 starts high, so no replica plate floats at the operating point
Vs1 s1 0 pulse(0 1.2 49.85n 0.3n 0.3n 49.7n 200n)
Vs2 s2 0 pulse(1.2 0 24.85n 0.3n 0.3n 99.7n 200n)
Xb1 phi1 s1 vdd 0 sg13g2_buf_4
Xn1 phi1b s1 vdd 0 sg13g2_inv_4
Xb2 phi2 s2 vdd 0 sg13g2_buf_4
Xn2 phi2b s2 vdd 0 sg13g2_inv_4

* pilot low for eight periods, high for nine, low again
* After each pilot edge J and the summing nodes take about five periods to
* settle, and those are left out; the first low stretch also lets the common
* mode settle from the operating point. The low stretches measured (periods
* 6, 7, 22 and 23) are centred on the high one (13 to 16), so a steady drift cancels.
Vpil spil 0 pwl(0 0 1599.85n 0 1600.15n 1.2 3399.85n 1.2 3400.15n 0)
Xbpil pilot spil vdd 0 sg13g2_buf_1

* integrator 1 in trim mode, its DAC idle; the bridge's current is read
* through 0 V sources on its way into the summing nodes
XI1 vdd 0 vcm ib vinp vinn vrefp vrefn phi1 phi1b phi2 phi2b 0 vdd 0 vdd pilot ten
+ t0 t1 t2 t3 t0b t1b t2b t3b vcm vcm v1p v1n v1p v1n s1p s1n bp bn integrator1
Vmp bp s1p 0
Vmn bn s1n 0

* integrator 2's input network, its virtual ground taken at VCM
XL2P v1p vcm 0 integrator2_input
XL2N v1n vcm 0 integrator2_input

* Without the modulator loop the integrator has no DC feedback. An ideal
* differential servo through 1 kH into the input pins sets the operating point
* and is open over the run; 1 F holds the input pins. The 0 V sources in
* front of the pins carry the R_in measurement.
RINP vinps vinpb 100
RINN vinns vinnb 100
CINP vinpb vcm 1
CINN vinnb vcm 1
EFBP fbp vcm v1p v1n 0.5
EFBN fbn vcm v1n v1p 0.5
LFBP fbp vinpb 1e3
LFBN fbn vinnb 1e3
Vrp vinps vinp dc 0 ac 0
Vrn vinns vinn dc 0 ac 0

* The CMFB sense node has no DC path with the switches static; it is tied to
* the output common mode for the operating point and let go at 100 ns.
BCMDC v1p xi1.xota.vcm_sense i=(v(v1p)/2+v(v1n)/2-v(xi1.xota.vcm_sense))*(time<100n ? 1m : 0)

* differential charge into the summing nodes, one volt per coulomb
* We integrate the current on a capacitor because it shares the solver's own
* charge accounting; an average of the sampled current was off by up to 40 nA.
Fqp 0 qd vmp 1
Fqn qd 0 vmn 1
Cq qd 0 1
Rq qd 0 1e15
.ic v(qd)=0

* AC probes on integrator 1's own nets: C1 from XP and XN to the summing
* nodes, and the outputs held
* Each probe reaches its net through 1 F, which is open at DC, so the
* operating point is the block's own. The control block shrinks the six
* capacitors to 1 aF before any transient.
Vpxp pxp vcm dc 0 ac 0
Vpxn pxn vcm dc 0 ac 0
Vps1p ps1p vcm dc 0 ac 0
Vps1n ps1n vcm dc 0 ac 0
Vpv1p pv1p vcm dc 0 ac 0
Vpv1n pv1n vcm dc 0 ac 0
Cpxp pxp xi1.xp 1
Cpxn pxn xi1.xn 1
Cps1p ps1p s1p 1
Cps1n ps1n s1n 1
Cpv1p pv1p v1p 1
Cpv1n pv1n v1n 1

.control
save qd v(s1p) v(s1n) v(v1p) v(v1n) v(vinp) v(vinn)
+ i(vmp) i(vmn) i(vrp) i(vrn) i(vps1p) i(vps1n)

let f = 100e3
let fr = 10
let rinp = vector(1)
let rinn = vector(1)
let rin = vector(1)
let c1p = vector(16)
let c1n = vector(16)
let off_cap = vector(1)
let leak = vector(1)

* R_in = R0 + (R1 || R) at 10 Hz, where C_lp takes a negligible part of the
* current and the idle DAC none
alter @vrp[acmag] = 1
alter @vrn[acmag] = 1
alter @vrn[acphase] = 180
ac lin 1 $&fr $&fr
let rinp[0] = real((v(vinp) - v(s1p))/i(vrp))
let rinn[0] = real((v(vinn) - v(s1n))/i(vrn))
destroy
let rin = (rinp + rinn)/2
alter @vrp[acmag] = 0
alter @vrn[acmag] = 0

* C1 at every code, summing nodes and outputs held
* XP and XN are driven in antiphase, so the coupling from each X to the other
* half's summing node counts as it does in the running integrator.
alter @vpxp[acmag] = 1
alter @vpxn[acmag] = 1
alter @vpxn[acphase] = 180
let code = 0
while code lt 16
  let v0 = 1.2*(code - 2*floor(code/2))
  let v1 = 1.2*(floor(code/2) - 2*floor(code/4))
  let v2 = 1.2*(floor(code/4) - 2*floor(code/8))
  let v3 = 1.2*floor(code/8)
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  ac lin 1 $&f $&f
  let c1p[code] = imag(i(vps1p))/(2*pi*f)
  let c1n[code] = -imag(i(vps1n))/(2*pi*f)
  destroy
  let code = code + 1
end
let c1 = (c1p + c1n)/2
alter @vpxp[acmag] = 0
alter @vpxn[acmag] = 0

* bridge disabled at code 15, its leakage and load on the summing nodes
alter vten dc = 0
op
let leak[0] = (abs(i(vmp)) + abs(i(vmn)) + abs(abs(i(vmp)) - abs(i(vmn))))/2
destroy
alter @vps1p[acmag] = 1
alter @vps1n[acmag] = 1
alter @vps1n[acphase] = 180
ac lin 1 $&f $&f
let offp = -imag(i(vmp))/(2*pi*f)
let offn = imag(i(vmn))/(2*pi*f)
let off_cap[0] = (offp + offn + abs(offp - offn))/2
destroy
alter @vps1p[acmag] = 0
alter @vps1n[acmag] = 0
alter vten dc = 1.2

* probes out of the way of the transients
alter cpxp = 1e-18
alter cpxn = 1e-18
alter cps1p = 1e-18
alter cps1n = 1e-18
alter cpv1p = 1e-18
alter cpv1n = 1e-18

* R_in*C1 relative to 150 kOhm times 8 pF, and its line over the codes
let rc_rel = rin*c1/(150e3*8e-12)
let rc_dev = abs(rc_rel - 1)
let codes = vector(16)
let rc_slope = (mean(codes*rc_rel) - mean(codes)*mean(rc_rel))/(mean(codes*codes) - mean(codes)^2)
let rc_intercept = mean(rc_rel) - rc_slope*mean(codes)
let rc_zero_code = (1 - rc_intercept)/rc_slope

* residue on the codes 0, 3, ..., 15, starting nearest the line's zero
* The residue is close to linear in the code and falls as the code rises, so
* a positive residue sends the next run one grid step up and a negative one
* down, and the search stops once two neighbours bracket the zero. Past code
* 0 or 15 the zero is extrapolated from the end pair. A 2 ns step at reltol
* 3e-3 leaves the residue where 1 ns at 1e-4 puts it, but a 5 ns step does
* not (design failure log, pilot bridge bench on the block's own nets).
option reltol=3e-3
let residue = vector(6)
let span = 0*vector(2)
let first = floor(rc_zero_code/3 + 0.5)
if first lt 0
  let first = 0
end
if first gt 5
  let first = 5
end
let next = first
let lo = first
let hi = first
let runs = 0
let zero_at = -1
while runs lt 6
  let code = 3*next
  let v0 = 1.2*(code - 2*floor(code/2))
  let v1 = 1.2*(floor(code/2) - 2*floor(code/4))
  let v2 = 1.2*(floor(code/4) - 2*floor(code/8))
  let v3 = 1.2*floor(code/8)
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3

  tran 0.5n 4.805u 0 2n
  meas tran q1 find v(qd) at=1201n
  meas tran q2 find v(qd) at=1601n
  meas tran q3 find v(qd) at=2601n
  meas tran q4 find v(qd) at=3401n
  meas tran q5 find v(qd) at=4401n
  meas tran q6 find v(qd) at=4801n
  let residue[next] = ((q4 - q3) - (q2 - q1) - (q6 - q5))/800e-9
  let s1d = v(s1p) - v(s1n)
  let v1d = v(v1p) - v(v1n)
  meas tran s1max max s1d from=1201n to=4801n
  meas tran s1min min s1d from=1201n to=4801n
  meas tran v1max max v1d from=1201n to=4801n
  meas tran v1min min v1d from=1201n to=4801n
  if s1max - s1min gt span[0]
    let span[0] = s1max - s1min
  end
  if v1max - v1min gt span[1]
    let span[1] = v1max - v1min
  end
  destroy
  let runs = runs + 1

  if next lt lo
    let lo = next
  end
  if next gt hi
    let hi = next
  end
  let k = lo
  while k lt hi
    if residue[k]*residue[k+1] le 0
      let zero_at = k
    end
    let k = k + 1
  end
  if zero_at ge 0
    break
  end

  * toward the zero, and out the other side once after a first run at an end
  if runs eq 1
    let up = residue[next] gt 0
  else
    let up = abs(residue[hi]) lt abs(residue[lo])
  end
  if up
    let next = hi + 1
  else
    let next = lo - 1
  end
  if next gt 5
    if runs gt 1
      break
    end
    let next = lo - 1
  end
  if next lt 0
    if runs gt 1
      break
    end
    let next = hi + 1
  end
end

* zero between the bracketing pair, else extrapolated from the end pair nearer it
if zero_at lt 0
  if abs(residue[hi]) lt abs(residue[lo])
    let zero_at = hi - 1
  else
    let zero_at = lo
  end
end
let k = zero_at
let bridge_zero_code = 3*k + 3*residue[k]/(residue[k] - residue[k+1])
let bridge_code = floor(bridge_zero_code + 0.5)
if bridge_code lt 0
  let bridge_code = 0
end
if bridge_code gt 15
  let bridge_code = 15
end

* code of least R_in*C1 error
let best_code = 0
let k = 1
while k lt 16
  if rc_dev[k] lt rc_dev[best_code]
    let best_code = k
  end
  let k = k + 1
end

* R_in*C1 error where the bridge balances, on the line and at the code
let balance_rc_error_pct = 100*(rc_intercept + rc_slope*bridge_zero_code - 1)
let rc_error_pct = 100*rc_dev[bridge_code]
let rc_best_pct = 100*rc_dev[best_code]

let bracket_code_low = 3*zero_at
let bracket_code_high = 3*zero_at + 3
let residue_bracket_low_na = residue[zero_at]*1e9
let residue_bracket_high_na = residue[zero_at + 1]*1e9
let residue_slope_na = (residue[zero_at + 1] - residue[zero_at])/3*1e9
let bridge_transients = runs
let rin_kohm = rin/1e3
let rin_p_kohm = rinp/1e3
let rin_n_kohm = rinn/1e3
let c1_code0_pf = c1[0]*1e12
let c1_code15_pf = c1[15]*1e12
let c1_bridge_code_pf = c1[bridge_code]*1e12
let c1_pn_diff_ff = vecmax(abs(c1p - c1n))*1e15
let s1_span_mv = span[0]*1e3
let v1_span_mv = span[1]*1e3
let bridge_off_cap_ff = off_cap*1e15
let bridge_off_leak_pa = leak*1e12
echo "bridge_code = $&bridge_code"
echo "bridge_zero_code = $&bridge_zero_code"
echo "bridge_transients = $&bridge_transients"
echo "bracket_code_low = $&bracket_code_low"
echo "bracket_code_high = $&bracket_code_high"
echo "residue_bracket_low_na = $&residue_bracket_low_na"
echo "residue_bracket_high_na = $&residue_bracket_high_na"
echo "residue_slope_na = $&residue_slope_na"
echo "best_code = $&best_code"
echo "rc_zero_code = $&rc_zero_code"
echo "balance_rc_error_pct = $&balance_rc_error_pct"
echo "rc_error_pct = $&rc_error_pct"
echo "rc_best_pct = $&rc_best_pct"
echo "rin_kohm = $&rin_kohm"
echo "rin_p_kohm = $&rin_p_kohm"
echo "rin_n_kohm = $&rin_n_kohm"
echo "c1_code0_pf = $&c1_code0_pf"
echo "c1_code15_pf = $&c1_code15_pf"
echo "c1_bridge_code_pf = $&c1_bridge_code_pf"
echo "c1_pn_diff_ff = $&c1_pn_diff_ff"
echo "s1_span_mv = $&s1_span_mv"
echo "v1_span_mv = $&v1_span_mv"
echo "bridge_off_cap_ff = $&bridge_off_cap_ff"
echo "bridge_off_leak_pa = $&bridge_off_leak_pa"

* run cost
rusage all
.endc
.end
