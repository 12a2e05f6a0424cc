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
let step = 0.01
let nswitch_on = step / abs(i(vnon))
let nswitch_tie = step / abs(i(vnoff))
let nswitch_leak = abs(i(vnleak)) * 1e12
let pswitch_on = step / abs(i(vpon))
let pswitch_tie = step / abs(i(vpoff))
let pswitch_leak = abs(i(vpleak)) * 1e12
let npol_mid = step / abs(i(vnpo1))
let npol_low = step / abs(i(vnpo2))
let npol_leak = abs(i(vnpo3)) * 1e12
let ppol_mid = step / abs(i(vppo1))
let ppol_high = step / abs(i(vppo2))
let ppol_leak = abs(i(vppo3)) * 1e12
let tgate_low = (v(mid) - 0.5) / abs(i(vta1))
let tgate_mid = step / abs(i(vta2))
let tgate_high = (4.5 - v(mid)) / abs(i(vta3))
let tgate_leak = max(abs(i(vta4)), abs(i(vta5))) * 1e12
echo "nswitch_ron_ohm = $&nswitch_on"
echo "nswitch_tie_ohm = $&nswitch_tie"
echo "nswitch_leak_pa = $&nswitch_leak"
echo "pswitch_ron_ohm = $&pswitch_on"
echo "pswitch_tie_ohm = $&pswitch_tie"
echo "pswitch_leak_pa = $&pswitch_leak"
echo "npol_ron_mid_ohm = $&npol_mid"
echo "npol_ron_low_ohm = $&npol_low"
echo "npol_leak_pa = $&npol_leak"
echo "ppol_ron_mid_ohm = $&ppol_mid"
echo "ppol_ron_high_ohm = $&ppol_high"
echo "ppol_leak_pa = $&ppol_leak"
echo "tgate_ron_low_ohm = $&tgate_low"
echo "tgate_ron_mid_ohm = $&tgate_mid"
echo "tgate_ron_high_ohm = $&tgate_high"
echo "tgate_leak_pa = $&tgate_leak"
.endc
.end
