cell_shifter: delay both ways and static current of the level shifters
Vdd vdd 0 {vdd}
Vlow vlow 0 {vlow}
Vgood good 0 {vdd}
Vbad bad 0 0
Vin in 0 pwl 0 0 1u 0 1.002u {vlow} 3u {vlow} 3.002u 0
Xlo in out outb good bad vdd vlow 0 shifter
Xhi in outh outhb good bad vdd vlow 0 shifter_hi
Vmidlow midlow 0 {vlow/2}
Vmiddd middd 0 {vdd/2}
Cout out 0 20f
Coutb outb 0 20f
Couth outh 0 20f
Couthb outhb 0 20f

* static current, each state on its own supplies
Vdd1 vdd1 0 {vdd}
Vlow1 vlow1 0 {vlow}
Vdd0 vdd0 0 {vdd}
Vlow0 vlow0 0 {vlow}
Xs1 vlow1 s1 s1b good bad vdd1 vlow1 0 shifter
Xs0 0 s0 s0b good bad vdd0 vlow0 0 shifter

.control
op
set numdgt = 16
let static_high_vdd_i = i(vdd1)
let static_high_vlow_i = i(vlow1)
let static_low_vdd_i = i(vdd0)
let static_low_vlow_i = i(vlow0)
let static_out_high_v = v(s1)
let static_out_low_v = v(s0)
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
