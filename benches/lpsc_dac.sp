LPSC-DAC switch resistance, leakage and charge per bit

.option method=gear reltol=1e-4
.param cs_side = 36.46u

Vdd vdd 0 {vdd}
Vcm vcm 0 0.5
Vrp vrp 0 0.85
Vrn vrn 0 0.15

* on-resistance: both references on one swept node, 10 mV across each path
* into the LP node, one copy with phi1_pos and phi2 closed, one with phi1_neg
Vsweep ref 0 0.5
Eoff lpref 0 ref 0 1
Voff lpref lpoff 10m
Vmp1 lpoff lpp1 0
Vmn1 lpoff lpn1 0
Vmp2 lpoff lpp2 0
Vmn2 lpoff lpn2 0
Xr1 vdd 0 ref ref vcm vdd 0 0 vdd vdd 0 lpp1 lpn1 lpsc_dac
Xr2 vdd 0 ref ref vcm 0 vdd vdd 0 vdd 0 lpp2 lpn2 lpsc_dac

* leakage: phi2 open, C_s held at a reference, LP nodes held at VCM
Vlp1 lkp1 0 0.5
Vln1 lkn1 0 0.5
Vlp2 lkp2 0 0.5
Vln2 lkn2 0 0.5
Xl1 vdd 0 vrp vrn vcm vdd 0 0 vdd 0 vdd lkp1 lkn1 lpsc_dac
Xl2 vdd 0 vrp vrn vcm 0 vdd vdd 0 0 vdd lkp2 lkn2 lpsc_dac

* clocked run: bits alternate, phi1 50 to 100 ns, phi2 125 to 225 ns
Vs1p s1p 0 pulse(0 {vdd} 50n 0.3n 0.3n 50n 400n)
Vs1n s1n 0 pulse(0 {vdd} 250n 0.3n 0.3n 50n 400n)
Vs2 s2 0 pulse(0 {vdd} 125n 0.3n 0.3n 100n 200n)
Xb1p phi1p s1p vdd 0 sg13g2_buf_4
Xi1p phi1pb s1p vdd 0 sg13g2_inv_4
Xb1n phi1n s1n vdd 0 sg13g2_buf_4
Xi1n phi1nb s1n vdd 0 sg13g2_inv_4
Xb2 phi2 s2 vdd 0 sg13g2_buf_4
Xi2 phi2b s2 vdd 0 sg13g2_inv_4
Xt vdd 0 vrp vrn vcm phi1p phi1pb phi1n phi1nb phi2 phi2b lpp lpn lpsc_dac

* LP nodes held near VCM through 200 ohm, so each packet decays within 5 ns
Rhp lpp hp 200
Rhn lpn hn 200
Vhp hp 0 0.5
Vhn hn 0 0.5

* a 2.0 pF cap_cmim, ramped 1 V in 100 ns, gives the corner's ideal C_s
Vcr cr 0 pwl(0 0 100n 1)
Xcr cr 0 cap_cmim w={cs_side} l={cs_side}

.control
save all
dc vsweep 0.15 0.85 0.01
let r1 = (v(ref) - v(xr1.topp))/abs(i(vmp1))
let r3 = (v(xr1.topp) - v(lpp1))/abs(i(vmp1))
let r4 = (v(ref) - v(xr1.topn))/abs(i(vmn1))
let r6 = (v(xr1.topn) - v(lpn1))/abs(i(vmn1))
let r2 = (v(ref) - v(xr2.topp))/abs(i(vmp2))
let r5 = (v(ref) - v(xr2.topn))/abs(i(vmn2))
let rall = vecmax(r1)
let rall = 0.5*(rall + vecmax(r2) + abs(rall - vecmax(r2)))
let rall = 0.5*(rall + vecmax(r3) + abs(rall - vecmax(r3)))
let rall = 0.5*(rall + vecmax(r4) + abs(rall - vecmax(r4)))
let rall = 0.5*(rall + vecmax(r5) + abs(rall - vecmax(r5)))
let rall = 0.5*(rall + vecmax(r6) + abs(rall - vecmax(r6)))
let ron_max_kohm = rall/1e3
echo "ron_max_kohm = $&ron_max_kohm"
let leak = abs(i(vlp1)[0])
let leak = 0.5*(leak + abs(i(vln1)[0]) + abs(leak - abs(i(vln1)[0])))
let leak = 0.5*(leak + abs(i(vlp2)[0]) + abs(leak - abs(i(vlp2)[0])))
let leak = 0.5*(leak + abs(i(vln2)[0]) + abs(leak - abs(i(vln2)[0])))
let leak_na = leak*1e9
echo "leak_na = $&leak_na"

save i(vhp) i(vhn) i(vcr) v(lpp) v(lpn)
tran 0.1n 2.5u 0 0.5n
let idiff = i(vhp) - i(vhn)
meas tran qp1 integ idiff from=500n to=700n
meas tran qn1 integ idiff from=700n to=900n
meas tran qp2 integ idiff from=900n to=1100n
meas tran qn2 integ idiff from=1100n to=1300n
meas tran qp3 integ idiff from=1300n to=1500n
meas tran qn3 integ idiff from=1500n to=1700n
meas tran qp4 integ idiff from=1700n to=1900n
meas tran qn4 integ idiff from=1900n to=2100n
let qplus = (qp1 + qp2 + qp3 + qp4)/4
let qminus = (qn1 + qn2 + qn3 + qn4)/4
let q_bit_pc = (qplus - qminus)/2*1e12
let q_offset_fc = (qplus + qminus)/2*1e15
meas tran icr avg i(vcr) from=20n to=80n
let cs_pf = abs(icr)*1e-7*1e12
let q_ratio = q_bit_pc/(cs_pf*0.7)
echo "q_bit_pc = $&q_bit_pc"
echo "q_offset_fc = $&q_offset_fc"
echo "cs_pf = $&cs_pf"
echo "q_ratio = $&q_ratio"
.endc
.end
