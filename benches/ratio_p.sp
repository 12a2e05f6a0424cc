ratio_p: 1:8 PMOS SCCT mirror, eight-unit branch against eight times the reference
.param iref = 3.673u

Vdd vdd 0 {vdd}
Iref ref 0 {iref}
Vout0 out0 0 {vdd/2}
Vout1 out1 0 {vdd/2}
Xdut ref out0 out1 vdd scct_p_1to8

.control
op
set numdgt = 16
let iout = i(Vout1)
let iref = @iref[dc]
let ref_v = v(ref)
print iout iref ref_v
.endc
.end
