Comparator decision time, sign and supply current

.option method=gear reltol=1e-4

* supplies, the comparator on its own source for the current figure
Vdut vdut 0 {vdd}
Vlog vlog 0 {vdd}

* strobe through kit buffers, high for 25 ns of every 200 ns
Vstb stb 0 pulse(0 {vdd} 200n 0.3n 0.3n 25n 200n)
Xbs1 stb1 stb vlog 0 sg13g2_buf_1
Xbs2 clk stb1 vlog 0 sg13g2_buf_2

* differential input about 0.5 V, one value per strobe, changed mid-reset
* strobes 1 to 15: -10m +1m -10m +100u -10m +10u +10m -1m +10m -100u +10m -10u +0.6 -0.6 +1m
Vinp sp 0 pwl(0n 0.495 300n 0.495 305n 0.5005 500n 0.5005 505n 0.495 700n 0.495 705n 0.50005 900n 0.50005 905n 0.495
+ 1100n 0.495 1105n 0.500005 1300n 0.500005 1305n 0.505 1500n 0.505 1505n 0.4995 1700n 0.4995 1705n 0.505 1900n 0.505
+ 1905n 0.49995 2100n 0.49995 2105n 0.505 2300n 0.505 2305n 0.499995 2500n 0.499995 2505n 0.8 2700n 0.8 2705n 0.2
+ 2900n 0.2 2905n 0.5005)
Vinn sn 0 pwl(0n 0.505 300n 0.505 305n 0.4995 500n 0.4995 505n 0.505 700n 0.505 705n 0.49995 900n 0.49995 905n 0.505
+ 1100n 0.505 1105n 0.499995 1300n 0.499995 1305n 0.495 1500n 0.495 1505n 0.5005 1700n 0.5005 1705n 0.495 1900n 0.495
+ 1905n 0.50005 2100n 0.50005 2105n 0.495 2300n 0.495 2305n 0.500005 2500n 0.500005 2505n 0.2 2700n 0.2 2705n 0.8
+ 2900n 0.8 2905n 0.4995)

* OTA2 output seen by the comparator: a few hundred ohms and its feedback capacitance
Rsp sp inp 300
Rsn sn inn 300
Csp inp 0 2p
Csn inn 0 2p

Xdut vdut 0 inp inn clk q qb comparator

* next stage on each output
Xlq lq q vlog 0 sg13g2_buf_1
Xlqb lqb qb vlog 0 sg13g2_buf_1

.control
save v(vdut) v(clk) v(q) v(qb) v(inp) v(inn) v(sp) v(sn) i(vdut)
tran 20p 3.2u 0 50p
let half = 0.5*v(vdut)[0]

* decision times, each strobe after one of opposite sign
meas tran clk1 when v(clk)=$&half rise=1 td=390n
meas tran q1 when v(q)=$&half rise=1 td=390n
let t_1mv_ns = (q1 - clk1)*1e9
echo "t_1mv_ns = $&t_1mv_ns"
meas tran clk2 when v(clk)=$&half rise=1 td=790n
meas tran q2 when v(q)=$&half rise=1 td=790n
let t_100uv_ns = (q2 - clk2)*1e9
echo "t_100uv_ns = $&t_100uv_ns"
meas tran clk3 when v(clk)=$&half rise=1 td=1190n
meas tran q3 when v(q)=$&half rise=1 td=1190n
let t_10uv_ns = (q3 - clk3)*1e9
echo "t_10uv_ns = $&t_10uv_ns"

* sign after the strobe falls and at the end of reset
compose expect values 0 1 0 1 0 1 1 0 1 0 1 0 1 0 1
let errors = 0
let n = 0
while n < 15
  let ta = (n + 1)*200n + 40n
  let tb = (n + 1)*200n + 195n
  meas tran qa find v(q) at=$&ta
  meas tran qba find v(qb) at=$&ta
  meas tran qz find v(q) at=$&tb
  let want = expect[n]
  let bad = abs((qa gt half) - want) + abs((qba gt half) + want - 1) + abs((qz gt half) - want)
  if bad gt 0.5
    let errors = errors + 1
    echo "strobe $&n wrong: q $&qa qb $&qba late q $&qz"
  end
  let n = n + 1
end
let sign_errors = errors
echo "sign_errors = $&sign_errors"

* Q must not dip when a decision repeats (strobe 7 follows strobe 6, both high)
meas tran qmin min v(q) from=1395n to=1450n
let hold_droop_mv = (2*half - qmin)*1e3
echo "hold_droop_mv = $&hold_droop_mv"

* supply current over 15 whole periods
meas tran ivdd avg i(vdut) from=200n to=3.2u
let iavg_ua = -ivdd*1e6
echo "iavg_ua = $&iavg_ua"

* kickback onto the input during the 1 mV strobe
let kick = abs(v(inp) - v(sp) - v(inn) + v(sn))
meas tran kickmax max kick from=395n to=500n
let kick_mv = kickmax*1e3
echo "kick_mv = $&kick_mv"
.endc
.end
