idle: power absorbed at every pin of the channel, code 0, CATH and ANOD low, DISCH high
.param iref = 3.673u

Vdd vdd 0 {vdd}
Vlow vlow 0 {vlow}
* the reference is fed from a supply of its own, so that VDD's current is the channel's alone
Vsupply supply 0 {vdd}
Irefn supply irefn {iref}
Irefp irefp 0 {iref}
Vmid vmid 0 {vdd/2}
Vel vmidel 0 {vdd/2}
Rel out mid 30k
Cel mid vmidel 100n
Vc0 code0 0 0
Vc1 code1 0 0
Vc2 code2 0 0
Vc3 code3 0 0
Vcath cath 0 0
Vanod anod 0 0
Vdisch disch 0 {vlow}
Xdut vdd 0 vlow irefn irefp code0 code1 code2 code3 cath anod disch out vmid stimchan

.control
op
* each source's current is into its + node from the pin, so a pin absorbs V x -i
let pins = v(vdd) * -i(Vdd) + v(vlow) * -i(Vlow) + v(vmid) * -i(Vmid)
let inputs = v(code0) * -i(Vc0) + v(code1) * -i(Vc1) + v(code2) * -i(Vc2) + v(code3) * -i(Vc3)
let inputs = inputs + v(cath) * -i(Vcath) + v(anod) * -i(Vanod) + v(disch) * -i(Vdisch)
let references = v(irefn) * 3.673e-6 - v(irefp) * 3.673e-6
let power = (pins + inputs + references) * 1e6
let hand = (v(irefn) * 3.673e-6 + (v(vdd) - v(irefp)) * 3.673e-6) * 1e6
let vrefn = v(irefn)
let vrefp = v(irefp)
let excess = power - hand
echo "power_uw = $&power"
echo "hand_uw = $&hand"
echo "excess_uw = $&excess"
echo "irefn_v = $&vrefn"
echo "irefp_v = $&vrefp"
.endc
.end
