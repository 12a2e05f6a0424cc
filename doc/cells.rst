Channel cells
=============

The small cells of the channel (the level shifters, the VLOW-good detector, the interlock and the switches)
are described in sikra/prims/cells.py and netlisted with `sikra build cells --netlist-only`, which writes
build/netlist/CELL.spice. Every transistor is a 5 V device (nfet_g5v0d10v5 or pfet_g5v0d10v5), the 1.8 V
inverter of the shifter included. Every NMOS body is VSS. Every PMOS body is VDD, except the shifter's input
inverter, whose n-well is on VLOW. Sizes below are W / L in um, and a folded device is written as one
instance for each finger.

Level shifters
--------------

`shifter` translates a 1.8 V input to 5 V and gives both senses. An inverter on VLOW (MPI 1 / 0.5,
MNI 0.5 / 0.5) makes INB. IN pulls OUTB down through MN1 and INB pulls OUT down through MN2 (each 2 / 0.5),
under the cross-coupled loads MP1 and MP2 (0.42 / 1). OUT follows IN and no static current flows in either
state. Each pull-down has a leg switch in series (MG1 and MG2, 1 / 0.5) with its gate on GOOD, and the
forcing device MF (0.5 / 0.5, gate on BAD) pulls OUT to VSS. While the detector forces the latch, GOOD is
low and the legs are open, so the input's own pull-down cannot fight MF.

The pull-down is the input device, driven at VLOW, in series with a leg switch driven at 5 V. MN at
2 / 0.5 is about ten times the load in W/L, which leaves margin at VLOW = 1.62 V and 0 C in the fs section
(slow 5 V NMOS, fast PMOS). `shifter_hi` is the same cell with MF on OUTB, so OUT is held high while BAD is
high (for DISCH).

.. list-table::
   :header-rows: 1

   * - port
     - level
     - use
   * - IN
     - 1.8 V logic
     - input
   * - OUT
     - 5 V
     - follows IN
   * - OUTB
     - 5 V
     - complement of OUT
   * - GOOD
     - 5 V
     - from `vlowgood`, closes the input legs
   * - BAD
     - 5 V
     - from `vlowgood`, forces the latch
   * - VDD, VLOW, VSS
     - 5 V, 1.8 V, 0 V
     - supplies

VLOW-good detector
------------------

`vlowgood` is a latch on VDD with no static current in either state. Node A is pulled down by NV
(1.5 / 1, gate on VLOW) against PA (0.42 / 4, gate on B), and node B is the output of an inverter of PB
(0.42 / 8) and NB (0.42 / 1) driven by A. With VLOW low, A is high and B is low (the BAD state). Once VLOW
passes the threshold set by the ratio of NV to PA, A falls, B rises and PA turns off, so NV then holds A
low without a contest. Output inverters of 0.42 / 0.5 give BAD = not B and GOOD = not A and drive the gates
of the seven shifters.

PB is kept weaker than PA so that A rises ahead of B while VDD ramps with VLOW at 0 V, and the latch comes
up in the BAD state. With PB at 0.42 / 1, the latch came up in the GOOD state at ff and 85 C on the 1 ms VDD
ramp of the startup testbench, which then failed at the fast and hot crossing, and the PB length was
raised to 8 um for that reason. That run was the crossings command of the Results section with
`--out build/signoff/crossings_cells`, before the change. LK (2 / 0.5, gate on VDD) is an off-state
leaker meant to lift A and re-arm the latch after VLOW falls. Its leakage is comparable to that of NV, so
the latch re-arms only at fs 0 C (after 472 ms at 0 V) and not within 1 s at any other corner or crossing.
The detector therefore does not re-arm while VDD stays up, and a brown-out of VLOW is not detected. Note
also that the contest between NV and PA below the threshold draws current while VLOW is rising, 63 to
100 uA at the peak of a 1 V/ms ramp.

.. list-table::
   :header-rows: 1

   * - port
     - level
     - use
   * - VLOW
     - 1.8 V
     - sensed supply
   * - GOOD
     - 5 V
     - high once VLOW is above the threshold
   * - BAD
     - 5 V
     - high while VLOW is below the threshold and from the start of the VDD ramp
   * - VDD, VSS
     - 5 V, 0 V
     - supplies

Interlock
---------

`interlock` gives the gates of the polarity switches. NG is a NAND of CATH and ANODB followed by an
inverter, so NG is high only for CATH high and ANOD low. PG is a NAND of ANOD and CATHB, so PG is low only
for ANOD high and CATH low. With CATH and ANOD both high, NG is low and PG is high and both switches are
open. Every NMOS is 0.5 / 0.5 and every PMOS is 1 / 0.5, because the loads are single switch gates.

.. list-table::
   :header-rows: 1

   * - port
     - level
     - use
   * - CATH, CATHB
     - 5 V
     - CATH shifter OUT and OUTB
   * - ANOD, ANODB
     - 5 V
     - ANOD shifter OUT and OUTB
   * - NG
     - 5 V
     - gate of `npol`
   * - PG
     - 5 V
     - gate of `ppol`, active low
   * - VDD, VSS
     - 5 V, 0 V
     - supplies

Switches
--------

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - devices
     - operation
   * - `nswitch`
     - BIAS G EN ENB VSS
     - MS NMOS 2 / 0.5 from G to BIAS, gate EN. MZ NMOS 2 / 0.5 from G to VSS, gate ENB.
     - EN high connects the NDAC branch gate G to BIAS (about 1.2 V), EN low ties it to VSS.
   * - `pswitch`
     - BIAS G EN ENB VDD
     - MS PMOS 4 / 0.5 from G to BIAS, gate ENB. MZ PMOS 4 / 0.5 from G to VDD, gate EN.
     - EN high connects the PDAC branch gate G to BIAS (about VDD - 1.5 V), EN low ties it to VDD.
   * - `npol`
     - D OUT G VSS
     - NMOS 8 / 0.5 in two fingers of 4 um, drain OUT, source D.
     - NMOS polarity switch between the NDAC and OUT.
   * - `ppol`
     - D OUT G VDD
     - PMOS 20 / 0.5 in four fingers of 5 um, drain OUT, source D.
     - PMOS polarity switch between the PDAC and OUT.
   * - `tgate`
     - A B EN ENB VDD VSS
     - NMOS 4 / 0.5, gate EN. PMOS 8 / 0.5 in two fingers, gate ENB.
     - Discharge gate between OUT (A) and VMID (B), closed while EN is high.

The code switches only charge branch gates, so their resistance matters little. The discharge gate is
0.48 to 1.0 kOhm over OUT from 0.5 V to 4.5 V, below the 0.96 to 1.49 kOhm first estimated, which lowers
the share of the residual that a sample taken with DISCH closed would lose.

Testbenches
-----------

Each testbench is an ngspice deck under benches/ that prints its figures as "name = number".

.. list-table::
   :header-rows: 1

   * - testbench
     - cells
     - figures
   * - cell_shifter
     - shifter, shifter_hi
     - delay_rise_ns and delay_fall_ns (IN at VLOW/2 to OUT at VDD/2, 2 ns input edges, 20 fF on each
       output), the same with prefix hi_ for shifter_hi, and static_high_na and static_low_na (VDD and
       VLOW current of a shifter held at each state)
   * - cell_switches
     - nswitch, pswitch, npol, ppol, tgate
     - on-resistance from a 10 mV step at the working point, tie-down resistance of the code switches, and
       leakage across each open switch in pA
   * - cell_interlock
     - interlock
     - idle_ok, cathodic_ok, anodic_ok and both_open_ok (1 when NG and PG are within 10% of the expected
       rails), and the NG and PG levels of each case
   * - cell_vlowgood
     - vlowgood
     - BAD at VDD = 1 V and 2 V on a 100 us ramp with VLOW at 0 V, rising_threshold_v on a 1 V/ms VLOW ramp to
       {vlow}, idd_good_na and power_good_uw at VLOW = {vlow}, idd_bad_na at VLOW = 0 V, idd_peak_ua
   * - cell_vlowgood_rearm
     - vlowgood
     - falling_threshold_v, hysteresis_v and rearm_after_vlow_zero_ms, with VLOW held at 0 V for 1 s after
       a 1 V/ms fall
   * - startup
     - vlowgood, shifter, shifter_hi
     - eight shifters set by bench switches to OUT high and OUT low while VDD ramps over 1 ms with VLOW at
       0 V, released at 0.5 ms or 1.5 ms. For each case, NAME_taken (OUT within 10% of its rail just before
       release), NAME_safe (shifter OUT low, shifter_hi OUT high, at 2.9 ms) and NAME_follows (OUT low with
       IN low after VLOW ramps to {vlow} from 3 ms to 13 ms), and startup_all_ok as the product of all 24

The detector's testbenches and startup set gmin to 1e-15 S. The default of 1 pS leaks more from node A
than the devices do at 0 C and 37 C. In runs with the default gmin, made before PB was lengthened, the
latch re-armed 0.87 to 2.1 ms after VLOW reached 0 V, which the devices alone do not do.

The configurations benches/cells_sim.toml (tt, ss and ff, copied from the tile limits) and
benches/crossings.toml (the six crossings) list these cells and testbenches. signoff refuses an analog
configuration without a typical corner, so crossings.toml also holds tt, which is not run from it. The
crossing "slow devices, fast passives" gives the same figures as ss, and "fast devices, slow passives" the
same as ff, because no cell contains a resistor or capacitor.

Results
-------

All figures are from the schematic netlists, because no cell has a layout yet. The corners were run with::

   .venv/bin/python -m sikra build cells --netlist-only
   signoff sim benches/cells_sim.toml cell_shifter cell_switches cell_interlock cell_vlowgood cell_vlowgood_rearm startup --corner tt,ss,ff --schematic -j 3 --out build/signoff/cells_corners

and the crossings with::

   signoff sim benches/crossings.toml cell_shifter cell_switches cell_interlock cell_vlowgood cell_vlowgood_rearm startup --corner slow_cold,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives,fs,sf --schematic -j 3 --out build/signoff/cells_crossings

Level shifter (shifter), delays in ns and static current in nA. The shifter_hi figures agree within 0.01 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - delay rising
     - delay falling
     - static, OUT high
     - static, OUT low
   * - tt
     - 2.31
     - 1.45
     - 0.043
     - 0.030
   * - ss
     - 3.33
     - 2.12
     - 0.125
     - 0.093
   * - ff
     - 1.76
     - 1.13
     - 0.025
     - 0.018
   * - slow and cold
     - 3.11
     - 2.15
     - 0.017
     - 0.012
   * - fast and hot at low supply
     - 2.58
     - 1.63
     - 0.820
     - 0.571
   * - fs
     - 3.41
     - 2.40
     - 0.017
     - 0.012
   * - sf
     - 2.33
     - 1.64
     - 0.044
     - 0.027

With mismatch, 30 samples each at fs and sf (the kit's fs_mm and sf_mm sections, drawn by signoff for
`--samples`), every sample of both shifters flipped in both directions. The run was::

   signoff sim benches/crossings.toml cell_shifter --corner fs,sf --samples 30 --schematic -j 3 --out build/signoff/cells_mismatch

.. list-table::
   :header-rows: 1

   * - section
     - delay rising, shifter
     - delay falling, shifter
     - delay rising, shifter_hi
     - delay falling, shifter_hi
   * - fs_mm
     - 3.25 to 3.53 ns
     - 2.31 to 2.61 ns
     - 3.18 to 3.55 ns
     - 2.23 to 2.57 ns
   * - sf_mm
     - 2.26 to 2.38 ns
     - 1.61 to 1.72 ns
     - 2.25 to 2.41 ns
     - 1.60 to 1.68 ns

VLOW-good detector. BAD was 0.74 V or more at VDD = 1 V and within 1 mV of 2 V at VDD = 2 V at every corner
and crossing, and 5 V after the ramp.

.. list-table::
   :header-rows: 1

   * - corner
     - rising threshold
     - supply current, GOOD at {vlow}
     - supply current, BAD
     - power, GOOD
     - peak current on the ramp
     - re-arm
   * - tt
     - 1.287 V
     - 0.013 nA
     - 0.013 nA
     - 6.7e-5 uW
     - 80 uA
     - none in 1 s
   * - ss
     - 1.269 V
     - 0.043 nA
     - 0.045 nA
     - 2.1e-4 uW
     - 63 uA
     - none in 1 s
   * - ff
     - 1.292 V
     - 0.0055 nA
     - 0.0053 nA
     - 2.8e-5 uW
     - 100 uA
     - none in 1 s
   * - slow and cold
     - 1.336 V
     - 0.00086 nA
     - 0.00056 nA
     - 4.3e-6 uW
     - 74 uA
     - none in 1 s
   * - fast and hot at low supply
     - 1.228 V
     - 0.39 nA
     - 0.39 nA
     - 0.0019 uW
     - 86 uA
     - none in 1 s
   * - fs
     - 1.410 V
     - 0.0006 nA
     - 0.0003 nA
     - 3.0e-6 uW
     - 86 uA
     - 472 ms after VLOW reached 0 V
   * - sf
     - 1.219 V
     - 0.021 nA
     - 0.020 nA
     - 1.0e-4 uW
     - 86 uA
     - none in 1 s

The falling threshold is 0 V wherever the latch re-arms, so the hysteresis equals the rising threshold
(1.410 V at fs). cell_vlowgood_rearm fails at every other corner and crossing, because the fall of GOOD
that it measures never comes.

Switches, resistance in Ohm and leakage in pA. nswitch is measured at G = 1.2 V, pswitch at VDD - 1.5 V,
npol and ppol at OUT = 2.5 V and at the end of each swing (0.5 V and 4.5 V), and the open polarity
switches with OUT at the far end (4.5 V for npol, 0.5 V for ppol).

.. list-table::
   :header-rows: 1

   * - corner
     - nswitch on, tie, leak
     - pswitch on, tie, leak
     - npol 2.5 V, 0.5 V, leak
     - ppol 2.5 V, 4.5 V, leak
     - tgate 0.5 V, 2.5 V, 4.5 V, leak
   * - tt
     - 1108, 902, 4.7
     - 2006, 1346, 1.5
     - 435, 241, 40
     - 700, 296, 20
     - 870, 581, 850, 8.7
   * - ss
     - 1367, 1083, 20
     - 2374, 1558, 1.7
     - 558, 289, 179
     - 837, 346, 23
     - 1002, 727, 995, 8.7
   * - ff
     - 932, 778, 2.0
     - 1716, 1177, 1.5
     - 351, 208, 16
     - 588, 257, 20
     - 773, 475, 737, 8.8
   * - slow and cold
     - 1031, 841, 1.3
     - 1931, 1280, 1.5
     - 408, 223, 9.8
     - 706, 281, 19
     - 865, 559, 847, 8.7
   * - fast and hot at low supply
     - 1220, 989, 115
     - 2102, 1426, 3.2
     - 476, 266, 1032
     - 703, 316, 58
     - 890, 616, 865, 8.8
   * - fs
     - 1019, 831, 1.2
     - 1737, 1195, 1.5
     - 411, 222, 9.3
     - 585, 261, 20
     - 824, 527, 787, 8.7
   * - sf
     - 944, 787, 3.7
     - 1912, 1261, 1.5
     - 351, 209, 29
     - 714, 277, 20
     - 810, 504, 792, 8.7

The interlock gave all four cases right (each figure 1) at tt, ss, ff and at every crossing, with NG and PG
within 0.3 uV of their rails. startup_all_ok was 1 at tt, ss, ff and at every crossing, so every forced
state was taken, held safe by the detector with VLOW at 0 V, and followed IN once VLOW was up.

Not run
-------

No cell has a layout yet, so every figure is from the schematic and none from an extracted netlist. The
shifter's switching testbench was run with mismatch at fs and sf only, and the other testbenches without
mismatch. The VLOW level at which a shifter flips was not measured by a testbench, only the delay at the
corner's VLOW.
