cell_vlowgood: power-up state, rising threshold and supply current of the VLOW-good detector
* the default gmin of 1 pS outweighs the real leakage of node A at 0 C and 37 C and
* would re-arm the latch on its own, so it is set far below the leakage.
.option gmin=1e-15
Vdd vdd 0 pwl 0 0 100u {vdd}
Vlow vlow 0 pwl 0 0 0.2m 0 2.2m {vlow} 25m {vlow}
X1 vlow good bad vdd 0 vlowgood

* load of seven shifters on GOOD and BAD
Cgood good 0 50f
Cbad bad 0 25f

* GOOD state held from the start, for the supply current at VLOW = {vlow}
Vdd2 vdd2 0 {vdd}
Vlow2 vlow2 0 {vlow}
X2 vlow2 good2 bad2 vdd2 0 vlowgood

Vmid mid 0 {vdd/2}

.control
tran 1u 25m
let dd_mid = v(mid)[0]

* BAD must follow VDD up while VLOW is 0 V
meas tran bad_at_vdd_1v find v(bad) when v(vdd)=1 rise=1
meas tran bad_at_vdd_2v find v(bad) when v(vdd)=2 rise=1
meas tran bad_after_ramp_v find v(bad) at=0.15m
meas tran good_after_ramp_v find v(good) at=0.15m

* rising threshold on a ramp of about 1 V/ms
meas tran rising_threshold_v find v(vlow) when v(good)=$&dd_mid rise=1
meas tran bad_release_v find v(vlow) when v(bad)=$&dd_mid fall=1

* supply current, GOOD state at VLOW = {vlow} and BAD state at VLOW = 0 V
meas tran idd_good avg i(vdd2) from=20m to=25m
meas tran idd_bad avg i(vdd) from=0.15m to=0.2m
meas tran idd_peak min i(vdd) from=0.2m to=25m
meas tran idd_good_x1 avg i(vdd) from=20m to=25m
set numdgt = 16
let good_rail_v = v(vdd2)[0]
print good_rail_v
.endc
.end
