startup: level shifters forced into each state while VDD rises with VLOW at 0 V, then held by the detector
* gmin far below the real leakage, as in the detector's own testbench
.option gmin=1e-15
Vdd vdd 0 pwl 0 0 1m {vdd}
Vlow vlow 0 pwl 0 0 3m 0 13m {vlow}

* bench switches set each latch and open at 0.5 ms (VDD at half) or 1.5 ms (VDD up)
.model hold sw vt=2.5 vh=0.1 ron=100 roff=1e12
Vearly early 0 pwl 0 5 0.5m 5 0.501m 0
Vlate late 0 pwl 0 5 1.5m 5 1.501m 0

* A bank and its own detector, as in the channel, for each forced level and release. The CODE0 slice
* takes the plain shifter's case and the DISCH slice the held-high one's; the other inputs stay low.
Xdet_high_early vlow good_high_early bad_high_early vdd 0 vlowgood
Xbank_high_early 0 out_lo_high_early outb_lo_high_early
+ 0 c1_high_early cb1_high_early 0 c2_high_early cb2_high_early 0 c3_high_early cb3_high_early
+ 0 cath5_high_early cathb5_high_early 0 anod5_high_early anodb5_high_early
+ 0 out_hi_high_early outb_hi_high_early
+ good_high_early bad_high_early vdd vlow 0 shifterbank
Slo_high_early out_lo_high_early vdd early 0 hold
Clo_high_early out_lo_high_early 0 20f
Shi_high_early out_hi_high_early vdd early 0 hold
Chi_high_early out_hi_high_early 0 20f

Xdet_high_late vlow good_high_late bad_high_late vdd 0 vlowgood
Xbank_high_late 0 out_lo_high_late outb_lo_high_late
+ 0 c1_high_late cb1_high_late 0 c2_high_late cb2_high_late 0 c3_high_late cb3_high_late
+ 0 cath5_high_late cathb5_high_late 0 anod5_high_late anodb5_high_late
+ 0 out_hi_high_late outb_hi_high_late
+ good_high_late bad_high_late vdd vlow 0 shifterbank
Slo_high_late out_lo_high_late vdd late 0 hold
Clo_high_late out_lo_high_late 0 20f
Shi_high_late out_hi_high_late vdd late 0 hold
Chi_high_late out_hi_high_late 0 20f

Xdet_low_early vlow good_low_early bad_low_early vdd 0 vlowgood
Xbank_low_early 0 out_lo_low_early outb_lo_low_early
+ 0 c1_low_early cb1_low_early 0 c2_low_early cb2_low_early 0 c3_low_early cb3_low_early
+ 0 cath5_low_early cathb5_low_early 0 anod5_low_early anodb5_low_early
+ 0 out_hi_low_early outb_hi_low_early
+ good_low_early bad_low_early vdd vlow 0 shifterbank
Slo_low_early out_lo_low_early 0 early 0 hold
Clo_low_early out_lo_low_early 0 20f
Shi_low_early out_hi_low_early 0 early 0 hold
Chi_low_early out_hi_low_early 0 20f

Xdet_low_late vlow good_low_late bad_low_late vdd 0 vlowgood
Xbank_low_late 0 out_lo_low_late outb_lo_low_late
+ 0 c1_low_late cb1_low_late 0 c2_low_late cb2_low_late 0 c3_low_late cb3_low_late
+ 0 cath5_low_late cathb5_low_late 0 anod5_low_late anodb5_low_late
+ 0 out_hi_low_late outb_hi_low_late
+ good_low_late bad_low_late vdd vlow 0 shifterbank
Slo_low_late out_lo_low_late 0 late 0 hold
Clo_low_late out_lo_low_late 0 20f
Shi_low_late out_hi_low_late 0 late 0 hold
Chi_low_late out_hi_low_late 0 20f

.control
tran 2u 14m

* a state is taken when OUT is within 10% of its rail just before the release
meas tran lo_high_early_set find v(out_lo_high_early) at=0.499m
meas tran lo_high_early_rail find v(vdd) at=0.499m
let lo_high_early_taken = lo_high_early_set gt 0.9 * lo_high_early_rail
meas tran lo_low_early_set find v(out_lo_low_early) at=0.499m
meas tran lo_low_early_rail find v(vdd) at=0.499m
let lo_low_early_taken = lo_low_early_set lt 0.1 * lo_low_early_rail
meas tran hi_low_early_set find v(out_hi_low_early) at=0.499m
meas tran hi_low_early_rail find v(vdd) at=0.499m
let hi_low_early_taken = hi_low_early_set lt 0.1 * hi_low_early_rail
meas tran hi_high_early_set find v(out_hi_high_early) at=0.499m
meas tran hi_high_early_rail find v(vdd) at=0.499m
let hi_high_early_taken = hi_high_early_set gt 0.9 * hi_high_early_rail
meas tran lo_high_late_set find v(out_lo_high_late) at=1.499m
meas tran lo_high_late_rail find v(vdd) at=1.499m
let lo_high_late_taken = lo_high_late_set gt 0.9 * lo_high_late_rail
meas tran lo_low_late_set find v(out_lo_low_late) at=1.499m
meas tran lo_low_late_rail find v(vdd) at=1.499m
let lo_low_late_taken = lo_low_late_set lt 0.1 * lo_low_late_rail
meas tran hi_low_late_set find v(out_hi_low_late) at=1.499m
meas tran hi_low_late_rail find v(vdd) at=1.499m
let hi_low_late_taken = hi_low_late_set lt 0.1 * hi_low_late_rail
meas tran hi_high_late_set find v(out_hi_high_late) at=1.499m
meas tran hi_high_late_rail find v(vdd) at=1.499m
let hi_high_late_taken = hi_high_late_set gt 0.9 * hi_high_late_rail

* held safe with VLOW at 0 V, then following IN (low) once VLOW is up
meas tran vdd_end find v(vdd) at=2.9m
meas tran lo_high_early_held find v(out_lo_high_early) at=2.9m
meas tran lo_high_early_end find v(out_lo_high_early) at=14m
let lo_high_early_safe = lo_high_early_held lt 0.1 * vdd_end
let lo_high_early_follows = lo_high_early_end lt 0.1 * vdd_end
meas tran lo_low_early_held find v(out_lo_low_early) at=2.9m
meas tran lo_low_early_end find v(out_lo_low_early) at=14m
let lo_low_early_safe = lo_low_early_held lt 0.1 * vdd_end
let lo_low_early_follows = lo_low_early_end lt 0.1 * vdd_end
meas tran hi_low_early_held find v(out_hi_low_early) at=2.9m
meas tran hi_low_early_end find v(out_hi_low_early) at=14m
let hi_low_early_safe = hi_low_early_held gt 0.9 * vdd_end
let hi_low_early_follows = hi_low_early_end lt 0.1 * vdd_end
meas tran hi_high_early_held find v(out_hi_high_early) at=2.9m
meas tran hi_high_early_end find v(out_hi_high_early) at=14m
let hi_high_early_safe = hi_high_early_held gt 0.9 * vdd_end
let hi_high_early_follows = hi_high_early_end lt 0.1 * vdd_end
meas tran lo_high_late_held find v(out_lo_high_late) at=2.9m
meas tran lo_high_late_end find v(out_lo_high_late) at=14m
let lo_high_late_safe = lo_high_late_held lt 0.1 * vdd_end
let lo_high_late_follows = lo_high_late_end lt 0.1 * vdd_end
meas tran lo_low_late_held find v(out_lo_low_late) at=2.9m
meas tran lo_low_late_end find v(out_lo_low_late) at=14m
let lo_low_late_safe = lo_low_late_held lt 0.1 * vdd_end
let lo_low_late_follows = lo_low_late_end lt 0.1 * vdd_end
meas tran hi_low_late_held find v(out_hi_low_late) at=2.9m
meas tran hi_low_late_end find v(out_hi_low_late) at=14m
let hi_low_late_safe = hi_low_late_held gt 0.9 * vdd_end
let hi_low_late_follows = hi_low_late_end lt 0.1 * vdd_end
meas tran hi_high_late_held find v(out_hi_high_late) at=2.9m
meas tran hi_high_late_end find v(out_hi_high_late) at=14m
let hi_high_late_safe = hi_high_late_held gt 0.9 * vdd_end
let hi_high_late_follows = hi_high_late_end lt 0.1 * vdd_end

echo "lo_high_early_taken = $&lo_high_early_taken"
echo "lo_high_early_safe = $&lo_high_early_safe"
echo "lo_high_early_follows = $&lo_high_early_follows"
echo "lo_low_early_taken = $&lo_low_early_taken"
echo "lo_low_early_safe = $&lo_low_early_safe"
echo "lo_low_early_follows = $&lo_low_early_follows"
echo "hi_low_early_taken = $&hi_low_early_taken"
echo "hi_low_early_safe = $&hi_low_early_safe"
echo "hi_low_early_follows = $&hi_low_early_follows"
echo "hi_high_early_taken = $&hi_high_early_taken"
echo "hi_high_early_safe = $&hi_high_early_safe"
echo "hi_high_early_follows = $&hi_high_early_follows"
echo "lo_high_late_taken = $&lo_high_late_taken"
echo "lo_high_late_safe = $&lo_high_late_safe"
echo "lo_high_late_follows = $&lo_high_late_follows"
echo "lo_low_late_taken = $&lo_low_late_taken"
echo "lo_low_late_safe = $&lo_low_late_safe"
echo "lo_low_late_follows = $&lo_low_late_follows"
echo "hi_low_late_taken = $&hi_low_late_taken"
echo "hi_low_late_safe = $&hi_low_late_safe"
echo "hi_low_late_follows = $&hi_low_late_follows"
echo "hi_high_late_taken = $&hi_high_late_taken"
echo "hi_high_late_safe = $&hi_high_late_safe"
echo "hi_high_late_follows = $&hi_high_late_follows"
let every_case = lo_high_early_taken * lo_high_early_safe * lo_high_early_follows * lo_low_early_taken * lo_low_early_safe * lo_low_early_follows * hi_low_early_taken * hi_low_early_safe * hi_low_early_follows * hi_high_early_taken * hi_high_early_safe * hi_high_early_follows * lo_high_late_taken * lo_high_late_safe * lo_high_late_follows * lo_low_late_taken * lo_low_late_safe * lo_low_late_follows * hi_low_late_taken * hi_low_late_safe * hi_low_late_follows * hi_high_late_taken * hi_high_late_safe * hi_high_late_follows
echo "startup_all_ok = $&every_case"
.endc
.end
