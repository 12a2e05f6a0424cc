Channel cells
=============

The small cells of the channel (the level shifters, the VLOW-good detector, the interlock and the switches)
are described in sikra/prims/cells.py. `sikra build cells` (`make cells`) draws each one as
build/gds/CELL.gds and writes its netlist as build/netlist/CELL.spice. Every transistor is a 5 V device
(nfet_g5v0d10v5 or pfet_g5v0d10v5), the 1.8 V inverter of the shifter included. Every NMOS body is VSS.
Every PMOS body is VDD, except the shifter's input inverter, whose n-well is on VLOW. Sizes below are
W / L in um, and a folded device is written as one instance for each finger.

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

`vlowgood` is a latch on VDD with no static current in either state. Node A is pulled down by a stack of
two NMOS (NV and NV2, 3 / 1 each, gates on VLOW) against PA (0.42 / 4, gate on B), and node B is the output
of an inverter of PB (0.42 / 8) and NB (0.42 / 1) driven by A. With VLOW low, A is high and B is low (the
BAD state). Once VLOW passes the threshold set by the ratio of the stack to PA, A falls, B rises and PA
turns off, so the stack then holds A low without a contest. Output inverters of 0.42 / 0.5 give BAD = not B
and GOOD = not A and drive the gates of the seven shifters.

PB is kept weaker than PA so that A rises ahead of B while VDD ramps with VLOW at 0 V, and the latch comes
up in the BAD state. With PB at 0.42 / 1 the latch came up in the GOOD state at ff and 85 C on the 1 ms VDD
ramp of the startup testbench, and PB was lengthened to 8 um for that reason.

The detector re-arms when VLOW falls while VDD stays up. LK (48 / 0.5 in six fingers of 8 um, gate on
VDD) is an off-state PMOS that leaks into A. With VLOW at 0 V its leakage outweighs that of the NMOS stack,
so A rises, the latch returns to the BAD state and the shifters are forced safe again. Two devices in
series leak far less than one, and the 8 um fingers of LK sit in a model bin that leaks several times more
per um than 4 um fingers, which is why both are drawn that way. A first version with a single 1.5 / 1 NV
and a 2 / 0.5 LK never re-armed, and 4 um fingers of LK did not re-arm at sf or at ss 85 C. The re-arm
takes 0.8 ms to 68 ms after VLOW reaches 0 V, and the project's own row detector_rearm holds it at tt, ss
and ff. Note also that the contest between the stack and PA below the threshold draws current while VLOW
is rising (the peak current on the ramp in the results below).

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

The code switches only charge branch gates, so their resistance matters little. The resistance of the
discharge gate over the swing of OUT is given in the results below.

Layout
------

`sikra build cells` draws every cell from its description with the layout builder and writes the netlist
from the same description. The devices come from Magic's device generators, one cell for each size, and
stand side by side in one row with their diffusions aligned at the bottom. The NMOS devices share one p+
tap ring on VSS. The PMOS devices take one n-well with its n+ tap ring for each body net. A VLOW well is
placed left of the NMOS ring and the VDD well right of it, so the NMOS ring keeps the two wells the 2.0 um
apart that nwell.8 needs.

Every net runs on a horizontal met3 track. Source and drain columns are reached by a via on the foot of
each column and a met2 stub down to a band of tracks below the row. Gates are reached from a met1 line over
the gate contacts by a met2 stub up to a band of tracks above the row. A gate goes down instead when its
net also has sources or drains and its channel is long enough for the stub to pass between the source and
drain stubs (L of about 0.75 um and longer). A net with tracks in both bands is joined by a met2 connector
left of the rings. Tracks in one band share a row where their spans do not overlap. Every port is labelled
on its met3 track, and each ring reaches its net by a stub from its lower left corner.

The area and the extracted wiring capacitance of each cell (figures CELL.area_um2 and CELL.wiring_fF) are
from the sign-off run below. The extraction holds no wire resistance, because signoff extracts it only for
configurations with parasitics = "rc".

.. list-table::
   :header-rows: 1

   * - cell
     - area
     - wiring capacitance
   * - shifter
     - 155.6 um2
     - 27.5 fF
   * - shifter_hi
     - 155.6 um2
     - 27.3 fF
   * - vlowgood
     - 625.3 um2
     - 101.2 fF
   * - interlock
     - 161.4 um2
     - 31.1 fF
   * - nswitch
     - 28.5 um2
     - 4.3 fF
   * - pswitch
     - 41.9 um2
     - 11.3 fF
   * - npol
     - 30.3 um2
     - 4.5 fF
   * - ppol
     - 53.4 um2
     - 15.7 fF
   * - tgate
     - 61.8 um2
     - 13.5 fF

Testbenches
-----------

Each testbench is an ngspice deck under benches/ that prints as "name = number". The cell_shifter,
cell_switches and cell_vlowgood decks print currents and levels, and the figures below are worked out of
them by `python3 -m sikra.measure shifter`, `switches` and `detector`, which signoff runs after each deck.
The shifter measure fails when a held OUT is not within 10% of its rail, and the switch measure fails
when a closed switch carries current against its drop.

.. list-table::
   :header-rows: 1

   * - testbench
     - cells
     - figures
   * - cell_shifter
     - shifter, shifter_hi
     - delay_rise_ns and delay_fall_ns (IN at VLOW/2 to OUT at VDD/2, 2 ns input edges, 20 fF on each
       output), the same with prefix ``hi_`` for shifter_hi, and static_high_na and static_low_na (VDD and
       VLOW current of a shifter held at each state)
   * - cell_switches
     - nswitch, pswitch, npol, ppol, tgate
     - on-resistance from a 10 mV step at the working point, tie-down resistance of the code switches, and
       leakage across each open switch in pA
   * - cell_interlock
     - interlock
     - idle_ok, cathodic_ok, anodic_ok and both_open_ok (1 when NG and PG are within 10% of the expected
       rails), truth_ok (1 when all four are 1), and the NG and PG levels of each case
   * - cell_vlowgood
     - vlowgood
     - BAD at VDD = 1 V and 2 V on a 100 us ramp with VLOW at 0 V, rising_threshold_v on a 1 V/ms VLOW ramp to
       {vlow}, idd_good_na and power_good_uw at VLOW = {vlow}, idd_bad_na at VLOW = 0 V, idd_peak_ua
   * - cell_vlowgood_rearm
     - vlowgood
     - rising_threshold_v, then good_end_v (GOOD 1 s after a 1 V/ms fall of VLOW to 0 V, VDD held up),
       rearmed (1 when good_end_v is below VDD/2) and, when rearmed is 1, rearm_ms (the time from VLOW
       reaching 0 V to GOOD falling through VDD/2)
   * - startup
     - vlowgood, shifter, shifter_hi
     - eight shifters set by bench switches to OUT high and OUT low while VDD ramps over 1 ms with VLOW at
       0 V, released at 0.5 ms or 1.5 ms. For each case, NAME_taken (OUT within 10% of its rail just before
       release), NAME_safe (shifter OUT low, shifter_hi OUT high, at 2.9 ms) and NAME_follows (OUT low with
       IN low after VLOW ramps to {vlow} from 3 ms to 13 ms), and startup_all_ok as the product of all 24

The detector's testbenches and startup set gmin to 1e-15 S. The default of 1 pS leaks more from node A
than the devices do at 0 C and 37 C and would re-arm the latch on its own.

Sign-off rows
-------------

The project's own rows in signoff/tiles.toml gate the cells in every `signoff run` of the tile set, and
so in CI (`make signoff`), at tt, ss and ff. The figures below are from the sign-off run in `.ci/run` on
a clean clone at the commit that made each DAC's figures take off its own reference, on the extracted
netlists. tile_compliance_n and tile_compliance_p hold the DAC tiles behind switches of the npol and ppol
sizes.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - worst of tt, ss, ff
     - status
   * - interlock_truth
     - cell_interlock.truth_ok
     - at least 1
     - 1
     - met
   * - startup_safe
     - startup.startup_all_ok
     - at least 1
     - 1
     - met
   * - shifter_static_high
     - cell_shifter.static_high_na
     - at most 10 nA
     - 0.125 nA (ss)
     - met
   * - shifter_static_low
     - cell_shifter.static_low_na
     - at most 10 nA
     - 0.093 nA (ss)
     - met
   * - detector_power
     - cell_vlowgood.power_good_uw
     - at most 1 uW
     - 5.0e-4 uW (ss)
     - met
   * - detector_threshold
     - cell_vlowgood.rising_threshold_v
     - 1.0 V to 1.5 V
     - 1.289 V to 1.315 V
     - met
   * - detector_rearm
     - cell_vlowgood_rearm.rearmed
     - at least 1
     - 1 at tt, ss and ff
     - met
   * - tile_compliance_n
     - sweep.n_compliance_pct
     - at most 2 %
     - 1.035 % (ss)
     - met
   * - tile_compliance_p
     - sweep.p_compliance_pct
     - at most 2 %
     - 1.320 % (ss)
     - met
   * - npol_on
     - cell_switches.npol_ron_mid_ohm
     - at most 1000 Ohm
     - 558 Ohm (ss)
     - met
   * - ppol_on
     - cell_switches.ppol_ron_mid_ohm
     - at most 1000 Ohm
     - 837 Ohm (ss)
     - met
   * - tgate_on
     - cell_switches.tgate_ron_mid_ohm
     - at most 1500 Ohm
     - 727 Ohm (ss)
     - met

The crossings and the mismatch runs below are run outside CI. The configurations benches/cells_sim.toml
(tt, ss and ff, copied from the tile limits) and benches/crossings.toml (the six crossings) list the
cells and testbenches for `signoff sim`. signoff refuses an analog configuration without a typical corner,
so crossings.toml also holds tt, which is not run from it.

Results
-------

Every figure in this section is from the extracted netlists of the drawn cells (signoff 1.6c, ngspice 45,
Magic 8.3.629). The cells were built with `make tiles cells`, and the runs were:

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - corners
     - `signoff sim signoff/tiles.toml cell_shifter cell_switches cell_interlock cell_vlowgood
       cell_vlowgood_rearm startup --corner tt,ss,ff -j 3 --out build/signoff/cells_extracted_corners`
   * - crossings
     - `signoff sim benches/crossings.toml cell_shifter cell_switches cell_interlock cell_vlowgood
       cell_vlowgood_rearm startup --corner slow_cold,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives,fs,sf
       -j 3 --out build/signoff/cells_extracted_crossings`
   * - mismatch
     - `signoff sim benches/crossings.toml cell_shifter --corner fs,sf --samples 30 -j 3 --out
       build/signoff/cells_extracted_mismatch`
   * - sign-off
     - `signoff run signoff/tiles.toml -j 3 --out build/signoff/cells_area_run`
   * - detector corners
     - `signoff sim signoff/tiles.toml cell_vlowgood cell_vlowgood_rearm --corner tt,ss,ff -j 6 --out
       build/signoff/vlowgood_corners`
   * - detector crossings
     - `signoff sim benches/crossings.toml cell_vlowgood cell_vlowgood_rearm startup --corner
       slow_cold,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives,fs,sf -j 6 --out
       build/signoff/vlowgood_crossings`

The detector was changed after the corners, crossings and sign-off runs (the NMOS stack and the wider LK
described above). Its figures, those of the startup testbench and the detector's area and sign-off rows
come from the two detector runs and from a second `signoff run signoff/tiles.toml` made after the change.
The other cells were not changed, and their testbenches do not contain the detector.

In each table below, tt, ss and ff are from the corners run and the other rows from the crossings run. The
crossing "slow devices, fast passives" gave exactly the figures of ss, and "fast devices, slow passives"
those of ff, so neither has a row of its own. No cell contains a resistor or capacitor device, and the
res and cap settings of a corner do not scale the extracted wiring capacitance.

Level shifter (shifter), delays in ns and static current in nA, from the corners and crossings runs.
shifter_hi is 0.01 to 0.05 ns faster than shifter in every delay.

.. list-table::
   :header-rows: 1

   * - corner
     - delay rising
     - delay falling
     - static, OUT high
     - static, OUT low
   * - tt
     - 2.77
     - 1.82
     - 0.043
     - 0.030
   * - ss
     - 4.09
     - 2.85
     - 0.125
     - 0.093
   * - ff
     - 2.06
     - 1.35
     - 0.025
     - 0.017
   * - slow and cold
     - 3.80
     - 2.94
     - 0.017
     - 0.012
   * - fast and hot at low supply
     - 3.11
     - 2.08
     - 0.820
     - 0.571
   * - fs
     - 4.17
     - 3.16
     - 0.017
     - 0.012
   * - sf
     - 2.77
     - 2.28
     - 0.044
     - 0.027

Level shifters with mismatch, from the mismatch run (30 samples in each of the kit's fs_mm and sf_mm
sections, drawn by signoff for `--samples`). Every sample of both shifters flipped in both directions and
held its static levels.

.. list-table::
   :header-rows: 1

   * - section
     - delay rising, shifter
     - delay falling, shifter
     - delay rising, shifter_hi
     - delay falling, shifter_hi
   * - fs_mm
     - 3.85 to 4.38 ns
     - 2.92 to 3.29 ns
     - 3.93 to 4.40 ns
     - 2.87 to 3.29 ns
   * - sf_mm
     - 2.66 to 2.86 ns
     - 2.14 to 2.45 ns
     - 2.69 to 2.85 ns
     - 2.12 to 2.45 ns

VLOW-good detector, from the detector runs. BAD was within 0.5 mV of VDD at VDD = 2 V and 5 V after the
ramp at every corner and crossing, and rearmed was 1 at every corner and crossing.

.. list-table::
   :header-rows: 1

   * - corner
     - rising threshold
     - BAD at VDD = 1 V
     - supply current, GOOD at {vlow}
     - supply current, BAD
     - power, GOOD
     - peak current on the ramp
     - re-arm after VLOW reaches 0 V
   * - tt
     - 1.308 V
     - 0.999 V
     - 0.082 nA
     - 0.013 nA
     - 4.1e-4 uW
     - 80 uA
     - 25.5 ms
   * - ss
     - 1.289 V
     - 1.000 V
     - 0.100 nA
     - 0.040 nA
     - 5.0e-4 uW
     - 63 uA
     - 13.6 ms
   * - ff
     - 1.315 V
     - 1.001 V
     - 0.100 nA
     - 0.0052 nA
     - 5.0e-4 uW
     - 100 uA
     - 18.7 ms
   * - slow and cold
     - 1.346 V
     - 0.776 V
     - 0.052 nA
     - 0.00054 nA
     - 2.6e-4 uW
     - 74 uA
     - 68.2 ms
   * - fast and hot at low supply
     - 1.262 V
     - 0.999 V
     - 0.55 nA
     - 0.38 nA
     - 0.0027 uW
     - 86 uA
     - 0.85 ms
   * - fs
     - 1.420 V
     - 0.584 V
     - 0.069 nA
     - 0.00032 nA
     - 3.5e-4 uW
     - 86 uA
     - 53.2 ms
   * - sf
     - 1.242 V
     - 0.918 V
     - 0.089 nA
     - 0.020 nA
     - 4.5e-4 uW
     - 85 uA
     - 23.7 ms

At slow and cold and at fs, BAD is not yet at VDD when VDD is 1 V, and it follows VDD from 2 V. The
startup testbench releases its early cases at VDD = 2.5 V, so the start-up states are unaffected.

Switches, resistance in Ohm and leakage in pA, from the corners and crossings runs. nswitch is measured at
G = 1.2 V, pswitch at VDD - 1.5 V, npol and ppol at OUT = 2.5 V and at the end of each swing (0.5 V and
4.5 V), and the open polarity switches with OUT at the far end (4.5 V for npol, 0.5 V for ppol). The
discharge gate is 475 to 1002 Ohm over OUT from 0.5 V to 4.5 V.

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
     - 1002, 727, 995, 8.2
   * - ff
     - 932, 778, 2.0
     - 1716, 1177, 1.5
     - 351, 208, 16
     - 588, 257, 20
     - 773, 475, 737, 8.8
   * - slow and cold
     - 1031, 841, 1.3
     - 1931, 1280, 1.5
     - 408, 223, 9.7
     - 706, 281, 19
     - 865, 559, 847, 8.7
   * - fast and hot at low supply
     - 1220, 989, 115
     - 2102, 1426, 3.3
     - 476, 266, 1032
     - 703, 316, 58
     - 890, 616, 865, 8.2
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

In the corners and crossings runs the interlock gave all four cases right (truth_ok = 1) at tt, ss, ff and
at every crossing, with NG and PG within 0.3 uV of their rails. startup_all_ok was 1 at tt, ss, ff and at
every crossing, so every forced state was taken, held safe by the detector with VLOW at 0 V, and followed
IN once VLOW was up.

Extracted against schematic
---------------------------

The corners, crossings and mismatch runs were repeated on the schematic netlists, each with `--schematic`
added and its output in build/signoff/cells_schematic_corners, build/signoff/cells_schematic_crossings and
build/signoff/cells_schematic_mismatch. The extracted figures differ from the schematic ones by more than a
few percent only in these places:

.. list-table::
   :header-rows: 1

   * - figure
     - extracted against schematic
     - note
   * - shifter and shifter_hi delays
     - rising 17 to 23 % and falling 19 to 39 % longer at every corner and crossing. The mismatch ranges
       moved by 18 to 46 % (fs_mm 3.25 to 3.53 ns rising and 2.31 to 2.61 ns falling on the schematic).
       shifter_hi was within 0.01 ns of shifter on the schematic.
     - the drawn shifter carries 27.5 fF of wiring capacitance
   * - tgate leakage at ss and at fast and hot at low supply
     - 6 % lower (8.2 pA against 8.7 and 8.8 pA)
     - as above

The on-resistances agree to four figures, because no wire resistance is extracted. The comparison was
made on the first version of the detector and was not repeated after the detector changed, so the
detector has no row in the table.

Not run
-------

No extraction with wire resistance was made. The shifter's switching testbench was run with mismatch at fs
and sf only, and the other testbenches without mismatch. The VLOW level at which a shifter flips was not
measured by a testbench, only the delay at the corner's VLOW. The VDD at which BAD starts to follow the
ramp at slow and cold and at fs was not measured between 1 V and 2 V. benches/cells_sim.toml was not run,
because its corners are those of the corners run. The earlier PB length of 1 um in the detector was not
simulated on a layout. The changed detector was not run on its schematic netlist.
