cell_vlowgood_rearm: whether the VLOW-good detector re-arms after VLOW falls while VDD stays up
* the default gmin of 1 pS outweighs the real leakage of node A at 0 C and 37 C and
* would re-arm the latch on its own, so it is set far below the leakage.
.option gmin=1e-15
Vdd vdd 0 pwl 0 0 100u {vdd}
Vlow vlow 0 pwl 0 0 0.2m 0 2.2m {vlow} 3.2m {vlow} 5.2m 0 1.0052 0
X1 vlow good bad vdd 0 vlowgood
Cgood good 0 50f
Cbad bad 0 25f
Vmid mid 0 {vdd/2}

.control
tran 5u 1.0052
let dd_mid = v(mid)[0]
meas tran rising_threshold_v find v(vlow) when v(good)=$&dd_mid rise=1

* VLOW falls at 1 V/ms to 0 V and stays there for 1 s; a re-armed detector ends with GOOD low
meas tran good_end_v find v(good) at=1.005
let rearmed = good_end_v lt dd_mid
echo "rearmed = $&rearmed"
echo "good_end_v = $&good_end_v"
if rearmed
  meas tran rearm_at when v(good)=$&dd_mid fall=1
  let rearm = (rearm_at - 5.2e-3) * 1e3
  echo "rearm_ms = $&rearm"
end
.endc
.end
