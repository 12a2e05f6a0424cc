compact: the compact DACs at code 15, each behind its drawn polarity switch, OUT from 0.5 V to 4.5 V
.param iref = 3.673u

Vdd vdd 0 {vdd}
Irefn vdd refn {iref}
Irefp refp 0 {iref}
Xndac refn refn refn refn refn dn 0 scct_ndac_compact
Xpdac refp refp refp refp refp dp vdd scct_pdac_compact
* each polarity switch closed in a switch row whose other parts stand open with no voltage across them
Xnrow 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd 0 0 vdd 0 vdd
+ dn outn outn outn vdd 0 switchrow
Xprow 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd vdd 0 0 vdd
+ outp dp outp outp vdd 0 switchrow
Vn outn 0 2.5
Vp outp 0 2.5

.control
set wr_singlescale
set wr_vecnames
set numdgt = 16

op
let iref = @irefn[dc]
print iref

* the current that each DAC sinks or sources, so both sweeps are positive
dc Vn 0.5 4.5 0.05
let ndac = -i(Vn)
wrdata compact_ndac.txt ndac
dc Vp 0.5 4.5 0.05
let pdac = i(Vp)
wrdata compact_pdac.txt pdac
.endc
.end
