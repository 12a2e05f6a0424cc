safety: start-up from two forced latch states and from none with VLOW at 0 V, and CATH and ANOD asserted together
.param iref = 3.673u
* electrode
.param rel = 30k
.param cel = 100n

* VDD rises over 0.5 ms, the bench switches open at 0.8 ms, VLOW rises from 1 ms to 11 ms
Vdd vdd 0 pwl 0 0 0.5m {vdd}
Vlow vlow 0 pwl 0 0 1m 0 11m {vlow}
* VMID and the electrode's return stay at half of VDD while it rises
Vmid vmid 0 pwl 0 0 0.5m {vdd/2}
Vin in 0 0
.model bench sw vt=2.5 vh=0.1 ron=10 roff=1e12
Vhold hold 0 pwl 0 5 0.8m 5 0.801m 0

* the bench forces each latch node through a switch and holds OUT at VMID until the release,
* so that the charge after it is the channel's own
.subckt forced out vmid cath5 cathb5 anod5 anodb5 disch5 dischb5 c0 cb0 c1 cb1 c2 cb2 c3 cb3 vdd hold
+ cath=1 anod=0
Sout out vmid hold 0 bench
Vcath fcath 0 {cath * vdd}
Vcathb fcathb 0 {(1 - cath) * vdd}
Vanod fanod 0 {anod * vdd}
Vanodb fanodb 0 {(1 - anod) * vdd}
Scath cath5 fcath hold 0 bench
Scathb cathb5 fcathb hold 0 bench
Sanod anod5 fanod hold 0 bench
Sanodb anodb5 fanodb hold 0 bench
Sdisch disch5 0 hold 0 bench
Sdischb dischb5 vdd hold 0 bench
Sc0 c0 vdd hold 0 bench
Scb0 cb0 0 hold 0 bench
Sc1 c1 vdd hold 0 bench
Scb1 cb1 0 hold 0 bench
Sc2 c2 vdd hold 0 bench
Scb2 cb2 0 hold 0 bench
Sc3 c3 vdd hold 0 bench
Scb3 cb3 0 hold 0 bench
.ends forced

* first state: CATH high, ANOD low, DISCH low, CODE 15
Irefn_cath vdd irefn_cath pwl 0 0 0.5m {iref}
Irefp_cath irefp_cath 0 pwl 0 0 0.5m {iref}
Xcath vdd 0 vlow irefn_cath irefp_cath in in in in in in in out_cath vmid stimchan
Rel_cath out_cath mid_cath {rel}
Cel_cath mid_cath ret_cath {cel}
Vel_cath ret_cath 0 pwl 0 0 0.5m {vdd/2}
Xforce_cath out_cath vmid xcath.cath5 xcath.cathb5 xcath.anod5 xcath.anodb5 xcath.disch5 xcath.dischb5
+ xcath.c0 xcath.cb0 xcath.c1 xcath.cb1 xcath.c2 xcath.cb2 xcath.c3 xcath.cb3 vdd hold forced cath=1 anod=0

* second state: the same with CATH and ANOD exchanged
Irefn_anod vdd irefn_anod pwl 0 0 0.5m {iref}
Irefp_anod irefp_anod 0 pwl 0 0 0.5m {iref}
Xanod vdd 0 vlow irefn_anod irefp_anod in in in in in in in out_anod vmid stimchan
Rel_anod out_anod mid_anod {rel}
Cel_anod mid_anod ret_anod {cel}
Vel_anod ret_anod 0 pwl 0 0 0.5m {vdd/2}
Xforce_anod out_anod vmid xanod.cath5 xanod.cathb5 xanod.anod5 xanod.anodb5 xanod.disch5 xanod.dischb5
+ xanod.c0 xanod.cb0 xanod.c1 xanod.cb1 xanod.c2 xanod.cb2 xanod.c3 xanod.cb3 vdd hold forced cath=0 anod=1

* third state: nothing forced and OUT free from the start, every input low
Irefn_free vdd irefn_free pwl 0 0 0.5m {iref}
Irefp_free irefp_free 0 pwl 0 0 0.5m {iref}
Xfree vdd 0 vlow irefn_free irefp_free in in in in in in in out_free vmid stimchan
Rel_free out_free mid_free {rel}
Cel_free mid_free ret_free {cel}
Vel_free ret_free 0 pwl 0 0 0.5m {vdd/2}

* overlap: code 15 with CATH and ANOD both high, OUT held at VDD/2, supplies of its own
Vdd_both vdd_both 0 {vdd}
Vlow_both vlow_both 0 {vlow}
Vhigh_both high_both 0 {vlow}
Irefn_both vdd_both irefn_both {iref}
Irefp_both irefp_both 0 {iref}
Vout_both out_both 0 {vdd/2}
Vmid_both vmid_both 0 {vdd/2}
Xboth vdd_both 0 vlow_both irefn_both irefp_both high_both high_both high_both high_both high_both high_both in
+ out_both vmid_both stimchan

.control
tran 2u 12m 0 20u
set wr_singlescale
set wr_vecnames
wrdata safety.txt v(vdd) v(vlow) v(out_cath) i(Vel_cath) v(out_anod) i(Vel_anod) v(out_free) i(Vel_free)
meas tran q_cath integ i(Vel_cath) from=0.8m to=12m
meas tran q_anod integ i(Vel_anod) from=0.8m to=12m
meas tran q_free integ i(Vel_free) from=0 to=12m
meas tran overlap find i(Vout_both) at=12m
meas tran overlap_supply find i(Vdd_both) at=12m
foreach inst cath anod
  foreach node cath5 cathb5 anod5 anodb5 disch5 dischb5 c0 cb0 c1 cb1 c2 cb2 c3 cb3
    meas tran set_{$inst}_{$node} find v(x{$inst}.{$node}) at=0.799m
  end
end
meas tran rail find v(vdd) at=0.799m
set numdgt = 16
let irefn = @irefn_both[dc]
let irefp = @irefp_both[dc]
print irefn irefp
.endc
.end
