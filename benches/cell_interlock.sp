cell_interlock: truth table of the polarity switch gates
Vdd vdd 0 {vdd}

* one copy for each input combination, named by CATH then ANOD
X00 0 vdd 0 vdd ng00 pg00 vdd 0 interlock
X10 vdd 0 0 vdd ng10 pg10 vdd 0 interlock
X01 0 vdd vdd 0 ng01 pg01 vdd 0 interlock
X11 vdd 0 vdd 0 ng11 pg11 vdd 0 interlock

.control
op
let high = 0.9 * v(vdd)
let low = 0.1 * v(vdd)

* NG high only for CATH alone, PG low only for ANOD alone
let idle = v(ng00) lt low and v(pg00) gt high
let cathodic = v(ng10) gt high and v(pg10) gt high
let anodic = v(ng01) lt low and v(pg01) lt low
let both = v(ng11) lt low and v(pg11) gt high
echo "idle_ok = $&idle"
echo "cathodic_ok = $&cathodic"
echo "anodic_ok = $&anodic"
echo "both_open_ok = $&both"
let truth = idle and cathodic and anodic and both
echo "truth_ok = $&truth"

* gate levels
let ng_idle = v(ng00)
let pg_idle = v(pg00)
let ng_cathodic = v(ng10)
let pg_cathodic = v(pg10)
let ng_anodic = v(ng01)
let pg_anodic = v(pg01)
let ng_both = v(ng11)
let pg_both = v(pg11)
echo "ng_idle_v = $&ng_idle"
echo "pg_idle_v = $&pg_idle"
echo "ng_cathodic_v = $&ng_cathodic"
echo "pg_cathodic_v = $&pg_cathodic"
echo "ng_anodic_v = $&ng_anodic"
echo "pg_anodic_v = $&pg_anodic"
echo "ng_both_v = $&ng_both"
echo "pg_both_v = $&pg_both"
.endc
.end
