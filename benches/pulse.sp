pulse: one biphasic pulse into the electrode returning to VDD/2, cathodic first on xcf and anodic first on xaf
.param iref = 3.673u
* electrode
.param rel = 30k
.param cel = 100n
.param code = 15
* preset = 0 steps CODE from 0 at the first edge, so the branch gates charge inside the phase
.param preset = 1
.param bit0 = {code - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2) - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4) - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8) - 2 * floor(code / 16)}

Vdd vdd 0 {vdd}
Vlow vlow 0 {vlow}
Vmid vmid 0 {vdd/2}
Vc0 code0 0 pwl 0 {preset * bit0 * vlow} 10u {preset * bit0 * vlow} 10.1u {bit0 * vlow}
Vc1 code1 0 pwl 0 {preset * bit1 * vlow} 10u {preset * bit1 * vlow} 10.1u {bit1 * vlow}
Vc2 code2 0 pwl 0 {preset * bit2 * vlow} 10u {preset * bit2 * vlow} 10.1u {bit2 * vlow}
Vc3 code3 0 pwl 0 {preset * bit3 * vlow} 10u {preset * bit3 * vlow} 10.1u {bit3 * vlow}

* DISCH holds OUT at VMID for the operating point and opens at 5 us; the first phase runs
* from 10 us to 510 us, the interphase to 610 us and the second phase to 1110 us
Vdisch disch 0 pwl 0 {vlow} 5u {vlow} 5.1u 0
Vfirst first 0 pwl 0 0 10u 0 10.1u {vlow} 510u {vlow} 510.1u 0
Vsecond second 0 pwl 0 0 610u 0 610.1u {vlow} 1110u {vlow} 1110.1u 0

* cathodic first
Irefn_cf vdd irefn_cf {iref}
Irefp_cf irefp_cf 0 {iref}
Xcf vdd 0 vlow irefn_cf irefp_cf code0 code1 code2 code3 first second disch out_cf vmid stimchan
Rel_cf out_cf mid_cf {rel}
Cel_cf mid_cf ret_cf {cel}
Vel_cf ret_cf 0 {vdd/2}

* anodic first
Irefn_af vdd irefn_af {iref}
Irefp_af irefp_af 0 {iref}
Xaf vdd 0 vlow irefn_af irefp_af code0 code1 code2 code3 second first disch out_af vmid stimchan
Rel_af out_af mid_af {rel}
Cel_af mid_af ret_af {cel}
Vel_af ret_af 0 {vdd/2}

.control
tran 0.5u 1.2m 0 2u

* i(Vel) is the current into the electrode; each phase's window reaches the middle of the interphase
set wr_singlescale
set wr_vecnames
wrdata pulse.txt v(out_cf) i(Vel_cf) v(out_af) i(Vel_af)
meas tran q1_cf integ i(Vel_cf) from=0 to=560u
meas tran q2_cf integ i(Vel_cf) from=560u to=1.2m
meas tran q1_af integ i(Vel_af) from=0 to=560u
meas tran q2_af integ i(Vel_af) from=560u to=1.2m

* OUT and VMID just before the first phase ends
meas tran out_end_cf find v(out_cf) at=509u
meas tran out_end_af find v(out_af) at=509u
meas tran vmid_end find v(vmid) at=509u
.endc
.end
