cell_shifter: delay both ways and static current of the shifter bank's level shifters
Vdd vdd 0 {vdd}
Vlow vlow 0 {vlow}
Vgood good 0 {vdd}
Vbad bad 0 0
Vmidlow midlow 0 {vlow/2}
Vmiddd middd 0 {vdd/2}

* switching slices: CODE0 and the held-high DISCH; the other inputs stay low
Vin in 0 pwl 0 0 1u 0 1.002u {vlow} 3u {vlow} 3.002u 0
Xdelay in out outb 0 c1 cb1 0 c2 cb2 0 c3 cb3 0 cath5 cathb5 0 anod5 anodb5 in outh outhb
+ good bad vdd vlow 0 shifterbank
Cout out 0 20f
Coutb outb 0 20f
Couth outh 0 20f
Couthb outhb 0 20f

* static current, each state on its own supplies with every input of the bank in that state; the
* shifters share their supplies, so the figure is the whole bank's
Vdd1 vdd1 0 {vdd}
Vlow1 vlow1 0 {vlow}
Xhigh vlow1 h0 hb0 vlow1 h1 hb1 vlow1 h2 hb2 vlow1 h3 hb3 vlow1 h4 hb4 vlow1 h5 hb5 vlow1 h6 hb6
+ good bad vdd1 vlow1 0 shifterbank
Vdd0 vdd0 0 {vdd}
Vlow0 vlow0 0 {vlow}
Xlow 0 l0 lb0 0 l1 lb1 0 l2 lb2 0 l3 lb3 0 l4 lb4 0 l5 lb5 0 l6 lb6
+ good bad vdd0 vlow0 0 shifterbank

.control
op
set numdgt = 16
let static_high_vdd_i = i(vdd1)
let static_high_vlow_i = i(vlow1)
let static_low_vdd_i = i(vdd0)
let static_low_vlow_i = i(vlow0)

* the OUT furthest from its rail of the seven in each state
let high_outs = vector(7)
let low_outs = vector(7)
let index = 0
foreach slice h0 h1 h2 h3 h4 h5 h6
  let high_outs[index] = v($slice)
  let index = index + 1
end
let index = 0
foreach slice l0 l1 l2 l3 l4 l5 l6
  let low_outs[index] = v($slice)
  let index = index + 1
end
let static_out_high_v = vecmin(high_outs)
let static_out_low_v = vecmax(low_outs)
let static_rail_v = v(vdd1)
print static_high_vdd_i static_high_vlow_i static_low_vdd_i static_low_vlow_i
print static_out_high_v static_out_low_v static_rail_v
tran 1n 5u

* delays, from IN at VLOW/2 to OUT at VDD/2
let low_mid = v(midlow)[0]
let dd_mid = v(middd)[0]
meas tran rise_s trig v(in) val=$&low_mid rise=1 targ v(out) val=$&dd_mid rise=1
meas tran fall_s trig v(in) val=$&low_mid fall=1 targ v(out) val=$&dd_mid fall=1
meas tran hi_rise_s trig v(in) val=$&low_mid rise=1 targ v(outh) val=$&dd_mid rise=1
meas tran hi_fall_s trig v(in) val=$&low_mid fall=1 targ v(outh) val=$&dd_mid fall=1
.endc
.end
