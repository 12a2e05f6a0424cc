compliance: output current at code 15 against OUT from 0.5 V to 4.5 V, in each polarity
.param iref = 3.673u

Vdd vdd 0 {vdd}
Vlow vlow 0 {vlow}
Irefn vdd irefn {iref}
Irefp irefp 0 {iref}
Vmid vmid 0 {vdd/2}
Vout out 0 {vdd/2}
Vc0 code0 0 {vlow}
Vc1 code1 0 {vlow}
Vc2 code2 0 {vlow}
Vc3 code3 0 {vlow}
Vcath cath 0 {vlow}
Vanod anod 0 0
Vdisch disch 0 0
Xdut vdd 0 vlow irefn irefp code0 code1 code2 code3 cath anod disch out vmid stimchan

.control
op
let level = v(vlow)
set high = $&level
set wr_singlescale
set wr_vecnames

* the current out of OUT in each polarity, so both sweeps are positive
dc Vout 0.5 4.5 0.05
let cathodic = -i(Vout)
wrdata compliance_cathodic.txt cathodic

alter Vcath dc = 0
alter Vanod dc = $high
dc Vout 0.5 4.5 0.05
let anodic = i(Vout)
wrdata compliance_anodic.txt anodic
.endc
.end
