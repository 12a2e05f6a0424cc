cell_interlock: truth table of the polarity switch gates in the switch row
Vdd vdd 0 {vdd}

* one switch row for each input combination, named by CATH then ANOD; NG and PG are its inner nets
X00 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd
+ 0 0 0 0 vdd 0 switchrow
X10 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd 0 0 vdd 0 vdd
+ 0 0 0 0 vdd 0 switchrow
X01 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd vdd 0 0 vdd
+ 0 0 0 0 vdd 0 switchrow
X11 0 vdd 0 0 0 0 vdd vdd vdd vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd
+ vdd 0 vdd 0 0 vdd
+ 0 0 0 0 vdd 0 switchrow

.control
op
let high = 0.9 * v(vdd)
let low = 0.1 * v(vdd)

* NG high only for CATH alone, PG low only for ANOD alone
let idle = v(x00.ng) lt low and v(x00.pg) gt high
let cathodic = v(x10.ng) gt high and v(x10.pg) gt high
let anodic = v(x01.ng) lt low and v(x01.pg) lt low
let both = v(x11.ng) lt low and v(x11.pg) gt high
echo "idle_ok = $&idle"
echo "cathodic_ok = $&cathodic"
echo "anodic_ok = $&anodic"
echo "both_open_ok = $&both"
let truth = idle and cathodic and anodic and both
echo "truth_ok = $&truth"

* gate levels
let ng_idle = v(x00.ng)
let pg_idle = v(x00.pg)
let ng_cathodic = v(x10.ng)
let pg_cathodic = v(x10.pg)
let ng_anodic = v(x01.ng)
let pg_anodic = v(x01.pg)
let ng_both = v(x11.ng)
let pg_both = v(x11.pg)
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
