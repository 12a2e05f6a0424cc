cell_switches: on-resistance and off-leakage of the code, polarity and discharge switches of the switch row
* the default gmin of 1 pS across each junction outweighs the leakage of the open switches (it alone
* gave 2.5 pA on VMID at tt), so it is set far below it.
.option gmin=1e-15
.param step = 10m
Vdd vdd 0 {vdd}

* One switch row for each condition of the switches on OUT, and one for the code switches. A current is
* read on the side away from OUT or BIAS (D, VMID or G), which no other part touches. The parts not under
* test stand open, and those on OUT have no voltage across them.

* code switches: bit 0 on with G a step away from BIAS, bit 1 tied down with G a step off the rail,
* bit 2 open with G held on the rail while BIAS leaks across, bit 3 open
Vbiasn biasn 0 1.2
Vbiasp biasp 0 {vdd - 1.5}
Vnon gnon 0 {1.2 + step}
Vpon gpon 0 {vdd - 1.5 - step}
Vnoff gnoff 0 {step}
Vpoff gpoff 0 {vdd - step}
Vgnleak gnleak 0 0
Vgpleak gpleak 0 {vdd}
Xcode biasn biasp gnon gnoff gnleak 0 gpon gpoff gpleak vdd
+ vdd 0 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 0 0 0 vdd 0 switchrow

* polarity switches on, at mid-rail and at the end of the swing
Vnpd1 npd1 0 {vdd/2}
Vnpo1 npo1 0 {vdd/2 + step}
Xnpol_mid 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd 0 0 vdd 0 vdd
+ npd1 npo1 npo1 npo1 vdd 0 switchrow
Vnpd2 npd2 0 0.5
Vnpo2 npo2 0 {0.5 + step}
Xnpol_low 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd 0 0 vdd 0 vdd
+ npd2 npo2 npo2 npo2 vdd 0 switchrow
Vppd1 ppd1 0 {vdd/2}
Vppo1 ppo1 0 {vdd/2 - step}
Xppol_mid 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd vdd 0 0 vdd
+ ppo1 ppd1 ppo1 ppo1 vdd 0 switchrow
Vppd2 ppd2 0 4.5
Vppo2 ppo2 0 {4.5 - step}
Xppol_high 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd vdd 0 0 vdd
+ ppo2 ppd2 ppo2 ppo2 vdd 0 switchrow

* polarity switches open, OUT at the far end of the swing and D on its rail
Vnpd3 npd3 0 0
Vnpo3 npo3 0 4.5
Xnpol_open 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ npd3 npo3 npo3 npo3 vdd 0 switchrow
Vppd3 ppd3 0 {vdd}
Vppo3 ppo3 0 0.5
Xppol_open 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ ppo3 ppd3 ppo3 ppo3 vdd 0 switchrow

* discharge gate on, OUT at 0.5 V, VDD/2 and 4.5 V against VMID
Vta1 ta1 0 0.5
Vmid1 mid1 0 {vdd/2}
Xtgate_low 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd vdd 0
+ ta1 ta1 ta1 mid1 vdd 0 switchrow
Vta2 ta2 0 {vdd/2 + step}
Vmid2 mid2 0 {vdd/2}
Xtgate_mid 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd vdd 0
+ ta2 ta2 ta2 mid2 vdd 0 switchrow
Vta3 ta3 0 4.5
Vmid3 mid3 0 {vdd/2}
Xtgate_high 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd vdd 0
+ ta3 ta3 ta3 mid3 vdd 0 switchrow

* discharge gate open
Vta4 ta4 0 0.5
Vmid4 mid4 0 {vdd/2}
Xtgate_open_low 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ ta4 ta4 ta4 mid4 vdd 0 switchrow
Vta5 ta5 0 4.5
Vmid5 mid5 0 {vdd/2}
Xtgate_open_high 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ ta5 ta5 ta5 mid5 vdd 0 switchrow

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
let npol_mid_i = i(vnpd1)
let npol_low_v = v(npo2) - v(npd2)
let npol_low_i = i(vnpd2)
let ppol_mid_v = v(ppd1) - v(ppo1)
let ppol_mid_i = -i(vppd1)
let ppol_high_v = v(ppd2) - v(ppo2)
let ppol_high_i = -i(vppd2)
print npol_mid_v npol_mid_i npol_low_v npol_low_i
print ppol_mid_v ppol_mid_i ppol_high_v ppol_high_i
let tgate_low_v = v(mid1) - v(ta1)
let tgate_low_i = -i(vmid1)
let tgate_mid_v = v(ta2) - v(mid2)
let tgate_mid_i = i(vmid2)
let tgate_high_v = v(ta3) - v(mid3)
let tgate_high_i = i(vmid3)
print tgate_low_v tgate_low_i tgate_mid_v tgate_mid_i tgate_high_v tgate_high_i

* each open switch: the current of the source on its far side, G for the code switches
let nswitch_leak_i = i(vgnleak)
let pswitch_leak_i = i(vgpleak)
let npol_leak_i = i(vnpd3)
let ppol_leak_i = i(vppd3)
let tgate_leak_low_i = i(vmid4)
let tgate_leak_high_i = i(vmid5)
print nswitch_leak_i pswitch_leak_i npol_leak_i ppol_leak_i tgate_leak_low_i tgate_leak_high_i
.endc
.end
