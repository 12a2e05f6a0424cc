idle: power absorbed at every pin of the channel, code 0, CATH and ANOD low, DISCH high
.param iref = 3.673u
* electrode
.param rel = 30k
.param cel = 100n

Vdd vdd 0 {vdd}
Vlow vlow 0 {vlow}
* the reference is fed from a supply of its own, so that VDD's current is the channel's alone
Vsupply supply 0 {vdd}
Irefn supply irefn {iref}
Irefp irefp 0 {iref}
Vmid vmid 0 {vdd/2}
Vel vmidel 0 {vdd/2}
Rel out mid {rel}
Cel mid vmidel {cel}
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
set numdgt = 16

* every pin's level, and the current into the + node of its source, so a pin absorbs V x -I
let vdd_v = v(vdd)
let vlow_v = v(vlow)
let vmid_v = v(vmid)
let code0_v = v(code0)
let code1_v = v(code1)
let code2_v = v(code2)
let code3_v = v(code3)
let cath_v = v(cath)
let anod_v = v(anod)
let disch_v = v(disch)
let irefn_v = v(irefn)
let irefp_v = v(irefp)
print vdd_v vlow_v vmid_v code0_v code1_v code2_v code3_v cath_v anod_v disch_v irefn_v irefp_v
let vdd_i = i(Vdd)
let vlow_i = i(Vlow)
let vmid_i = i(Vmid)
let code0_i = i(Vc0)
let code1_i = i(Vc1)
let code2_i = i(Vc2)
let code3_i = i(Vc3)
let cath_i = i(Vcath)
let anod_i = i(Vanod)
let disch_i = i(Vdisch)
print vdd_i vlow_i vmid_i code0_i code1_i code2_i code3_i cath_i anod_i disch_i

* the references as the deck sets them, into IREFN and out of IREFP
let irefn = @irefn[dc]
let irefp = @irefp[dc]
print irefn irefp
.endc
.end
