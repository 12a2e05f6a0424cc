sweep: compliance of each SCCT DAC at code 15 behind its polarity switch, OUT from 0.5 V to 4.5 V
.param iref = 3.673u

Vdd vdd 0 {vdd}
Irefn vdd refn {iref}
Irefp refp 0 {iref}
Xndac refn refn refn refn refn dn dn dn dn 0 scct_ndac
Xpdac refp refp refp refp refp dp dp dp dp vdd scct_pdac
* polarity switches of the channel's starting sizes, gates on the full rail
Xsn outn vdd dn 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
Xsp outp 0 dp vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5
Vn outn 0 2.5
Vp outp 0 2.5

.control
* point 40 of the 50 mV sweep is OUT = 2.5 V
dc Vn 0.5 4.5 0.05
let current = -i(Vn)
let mid = current[40]
let n_pct = vecmax(abs(current / mid - 1)) * 100
let n_ua = mid * 1e6
set n_pct = $&n_pct
set n_ua = $&n_ua
dc Vp 0.5 4.5 0.05
let current = i(Vp)
let mid = current[40]
let p_pct = vecmax(abs(current / mid - 1)) * 100
let p_ua = mid * 1e6
echo "n_compliance_pct = $n_pct"
echo "p_compliance_pct = $&p_pct"
echo "n_full_scale_ua = $n_ua"
echo "p_full_scale_ua = $&p_ua"
.endc
.end
