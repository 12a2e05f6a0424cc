rival: output resistance of each SCCT DAC at code 15, output at VDD/2
.param iref = 3.673u

Vdd vdd 0 {vdd}
Irefn vdd refn {iref}
Irefp refp 0 {iref}
Vn outn stepn {vdd/2}
Vsn stepn 0 0
Vp outp stepp {vdd/2}
Vsp stepp 0 0
Xndac refn refn refn refn refn outn outn outn outn 0 scct_ndac
Xpdac refp refp refp refp refp outp outp outp outp vdd scct_pdac

.control
set numdgt = 16

* both outputs step 50 mV either side of VDD/2; each op is a new plot, so its levels are printed before the next
alter Vsn dc = -0.05
alter Vsp dc = -0.05
op
let in_low = -i(Vn)
let ip_low = i(Vp)
let vn_low = v(outn)
let vp_low = v(outp)
print in_low ip_low vn_low vp_low

alter Vsn dc = 0.05
alter Vsp dc = 0.05
op
let in_high = -i(Vn)
let ip_high = i(Vp)
let vn_high = v(outn)
let vp_high = v(outp)
print in_high ip_high vn_high vp_high
.endc
.end
