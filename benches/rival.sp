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
* both outputs step 50 mV either side of VDD/2; each op is a new plot, so the first currents are kept as variables
alter Vsn dc = -0.05
alter Vsp dc = -0.05
op
let current = -i(Vn)
set in_low = $&current
let current = i(Vp)
set ip_low = $&current
alter Vsn dc = 0.05
alter Vsp dc = 0.05
op
let in_high = -i(Vn)
let ip_high = i(Vp)
let in_low = $in_low
let ip_low = $ip_low
let rn = 0.1 / (in_high - in_low) / 1e6
let rp = 0.1 / (ip_low - ip_high) / 1e6
let in_mid = (in_low + in_high) / 2 * 1e6
let ip_mid = (ip_low + ip_high) / 2 * 1e6
echo "scct_n_mohm = $&rn"
echo "scct_p_mohm = $&rp"
echo "scct_n_ua = $&in_mid"
echo "scct_p_ua = $&ip_mid"
.endc
.end
