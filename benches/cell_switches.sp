cell_switches: on-resistance and off-leakage of the code, polarity and discharge switches
.param step = 10m
Vdd vdd 0 {vdd}
Vbiasn biasn 0 1.2
Vbiasp biasp 0 {vdd - 1.5}
Vmid mid 0 {vdd/2}

* code switches, on: G a step away from BIAS
Vnon gnon 0 {1.2 + step}
Xnon biasn gnon vdd 0 0 nswitch
Vpon gpon 0 {vdd - 1.5 - step}
Xpon biasp gpon vdd 0 vdd pswitch

* code switches, off: G tied to the rail by the other device, BIAS leaks across
Vnoff gnoff 0 {step}
Xnoff biasn gnoff 0 vdd 0 nswitch
Vpoff gpoff 0 {vdd - step}
Xpoff biasp gpoff 0 vdd vdd pswitch
Vnleak nleak 0 1.2
Xnleak nleak gnleak 0 vdd 0 nswitch
Vgnleak gnleak 0 0
Vpleak pleak 0 {vdd - 1.5}
Xpleak pleak gpleak 0 vdd vdd pswitch
Vgpleak gpleak 0 {vdd}

* polarity switches on, at mid-rail and at the end of the swing
Vnpd1 npd1 0 {vdd/2}
Vnpo1 npo1 0 {vdd/2 + step}
Xnp1 npd1 npo1 vdd 0 npol
Vnpd2 npd2 0 0.5
Vnpo2 npo2 0 {0.5 + step}
Xnp2 npd2 npo2 vdd 0 npol
Vppd1 ppd1 0 {vdd/2}
Vppo1 ppo1 0 {vdd/2 - step}
Xpp1 ppd1 ppo1 0 vdd ppol
Vppd2 ppd2 0 4.5
Vppo2 ppo2 0 {4.5 - step}
Xpp2 ppd2 ppo2 0 vdd ppol

* polarity switches off, OUT at the far rail
Vnpd3 npd3 0 0
Vnpo3 npo3 0 4.5
Xnp3 npd3 npo3 0 0 npol
Vppd3 ppd3 0 {vdd}
Vppo3 ppo3 0 0.5
Xpp3 ppd3 ppo3 vdd vdd ppol

* discharge gate on, OUT at 0.5 V, VDD/2 and 4.5 V against VMID
Vta1 ta1 0 0.5
Xt1 ta1 mid vdd 0 vdd 0 tgate
Vta2 ta2 0 {vdd/2 + step}
Xt2 ta2 mid vdd 0 vdd 0 tgate
Vta3 ta3 0 4.5
Xt3 ta3 mid vdd 0 vdd 0 tgate

* discharge gate off
Vta4 ta4 0 0.5
Xt4 ta4 mid 0 vdd vdd 0 tgate
Vta5 ta5 0 4.5
Xt5 ta5 mid 0 vdd vdd 0 tgate

.control
op
set numdgt = 16

* each closed switch: the voltage across it and the current through it, both in the sense of the drop
let nswitch_on_v = v(gnon) - v(biasn)
let nswitch_on_i = -i(vnon)
let nswitch_tie_v = v(gnoff)
let nswitch_tie_i = -i(vnoff)
let pswitch_on_v = v(biasp) - v(gpon)
let pswitch_on_i = i(vpon)
let pswitch_tie_v = v(vdd) - v(gpoff)
let pswitch_tie_i = i(vpoff)
print nswitch_on_v nswitch_on_i nswitch_tie_v nswitch_tie_i
print pswitch_on_v pswitch_on_i pswitch_tie_v pswitch_tie_i
let npol_mid_v = v(npo1) - v(npd1)
let npol_mid_i = -i(vnpo1)
let npol_low_v = v(npo2) - v(npd2)
let npol_low_i = -i(vnpo2)
let ppol_mid_v = v(ppd1) - v(ppo1)
let ppol_mid_i = i(vppo1)
let ppol_high_v = v(ppd2) - v(ppo2)
let ppol_high_i = i(vppo2)
print npol_mid_v npol_mid_i npol_low_v npol_low_i
print ppol_mid_v ppol_mid_i ppol_high_v ppol_high_i
let tgate_low_v = v(mid) - v(ta1)
let tgate_low_i = i(vta1)
let tgate_mid_v = v(ta2) - v(mid)
let tgate_mid_i = -i(vta2)
let tgate_high_v = v(ta3) - v(mid)
let tgate_high_i = -i(vta3)
print tgate_low_v tgate_low_i tgate_mid_v tgate_mid_i tgate_high_v tgate_high_i

* each open switch: the current of the source on its BIAS side (code switches) or on OUT or A
let nswitch_leak_i = i(vnleak)
let pswitch_leak_i = i(vpleak)
let npol_leak_i = i(vnpo3)
let ppol_leak_i = i(vppo3)
let tgate_leak_low_i = i(vta4)
let tgate_leak_high_i = i(vta5)
print nswitch_leak_i pswitch_leak_i npol_leak_i ppol_leak_i tgate_leak_low_i tgate_leak_high_i
.endc
.end
