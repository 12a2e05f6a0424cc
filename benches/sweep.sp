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
set wr_singlescale
set wr_vecnames

* the current that each DAC sinks or sources, so both sweeps are positive
dc Vn 0.5 4.5 0.05
let ndac = -i(Vn)
wrdata sweep_ndac.txt ndac
dc Vp 0.5 4.5 0.05
let pdac = i(Vp)
wrdata sweep_pdac.txt pdac
.endc
.end
