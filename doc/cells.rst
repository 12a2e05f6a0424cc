Channel cells
=============

The small circuits of the channel (the level shifters, the VLOW-good detector, the interlock and the
switches) are described in sikra/prims/cells.py as cells of transistors, and the channel places them as
three grouped cells: `shifterbank` (the seven level shifters), `switchrow` (the eight code switches, the two
polarity switches, the discharge gate and the interlock) and `vlowgood` (the detector). `sikra build cells`
(`make cells`) draws each grouped cell as build/gds/CELL.gds and writes its netlist as
build/netlist/CELL.spice. Every transistor is a 5 V device (nfet_g5v0d10v5 or pfet_g5v0d10v5), the 1.8 V
inverter of the shifter included. Every NMOS body is VSS. Every PMOS body is VDD, except the shifter's
input inverter, whose n-well is on VLOW. Sizes below are W / L in um, and a folded device is written as
one instance for each finger.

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
and GOOD = not A and drive the gates of the seven shifters. The threshold holds with VDD at its level. When
VDD and VLOW rise together, the latch releases at a lower VLOW, because the stack outweighs PA sooner while
VDD is still low, so VDD must be up before VLOW rises.

PB is kept weaker than PA so that A rises ahead of B while VDD ramps with VLOW at 0 V, and the latch comes
up in the BAD state. With PB at 0.42 / 1 the latch came up in the GOOD state at ff and 85 C on the 1 ms VDD
ramp of the startup testbench, and PB was lengthened to 8 um for that reason.

The detector re-arms when VLOW falls while VDD stays up. LK (48 / 0.5 in six fingers of 8 um, gate on
VDD) is an off-state PMOS that leaks into A. With VLOW at 0 V its leakage outweighs that of the NMOS stack,
so A rises, the latch returns to the BAD state and the shifters are forced safe again. Two devices in
series leak far less than one, and the 8 um fingers of LK sit in a model bin that leaks several times more
per um than 4 um fingers, which is why both are drawn that way. A first version with a single 1.5 / 1 NV
and a 2 / 0.5 LK never re-armed, and 4 um fingers of LK did not re-arm at sf or at ss 85 C. The re-arm
takes 0.6 ms to 51 ms after VLOW reaches 0 V, and the project's own row detector_rearm holds it at tt, ss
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
     - high while VLOW is below the threshold and from the start of the VDD ramp; the threshold holds with
       VDD at its level, and when VDD and VLOW rise together the latch releases at a lower VLOW, so VDD
       must be up before VLOW rises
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

Grouped cells
-------------

A grouped cell is written as slices side by side. Each slice is one of the small cells above, or two of
them, with its ports tied to the group's nets and its inner nets and transistors renamed with the part's
name as a prefix (code0_MN1, code0_X1). The netlist is the flat list of every slice's transistors, so it
holds exactly the devices of the parts it replaces. The ports take the channel's net names.

.. list-table::
   :header-rows: 1

   * - cell
     - slices, left to right
     - ports
   * - `shifterbank`
     - code0 to code3 (shifter), cath (shifter), anod (shifter), disch (shifter_hi)
     - CODE0 C0 CB0 ... CODE3 C3 CB3, CATH CATH5 CATHB5, ANOD ANOD5 ANODB5, DISCH DISCH5 DISCHB5 (each
       shifter's IN, OUT and OUTB), GOOD, BAD, VDD, VLOW, VSS
   * - `switchrow`
     - code0 to code3 (nswitch and pswitch of one bit), polarity (npol and ppol), discharge (tgate),
       interlock
     - IREFN, IREFP (the BIAS of every nswitch and pswitch), GN0 to GN3, GP0 to GP3 (the branch gates), C0
       CB0 ... C3 CB3, CATH5 CATHB5 ANOD5 ANODB5 (the interlock's inputs), DISCH5 DISCHB5, DN, DP, OUT, VMID,
       VDD, VSS
   * - `vlowgood`
     - one
     - VLOW, GOOD, BAD, VDD, VSS

NG and PG, the interlock's outputs, drive npol and ppol inside the switch row and are not ports.
`switchrow(bits)` and `shifterbank(bits)` give the cells of a 3- or 5-bit channel, named switchrow3,
shifterbank5 and so on.

Layout
------

The layout builder, sikra.cell_layout, puts every transistor in a band by its well and tap: the NMOS in
the substrate, and the PMOS in one n-well for each body net. A VLOW well stands below the NMOS band and a
VDD well above it, so the two wells never meet and the NMOS band keeps them far more than the 2.0 um of
nwell.8 apart. Each band has one closed tap ring: a p+ ring on VSS round the NMOS band, and an n+ ring on
the well's net inside each n-well. The devices come from Magic's device generators, one cell for each size.
Each slice takes the width of its widest row, and its devices in every band are centred in that width, so
a slice stands across all the bands under the rings that serve every slice. A band holds one row of
devices or more (the shifter's pull-downs stand in two rows). Within a row the diffusions are aligned at
the top, so every gate contact stands at one height, and devices stand 0.3 um apart at their diffusion or
metal, 0.5 um beside an upright device. A device marked upright is drawn turned a quarter left, with its
source at the bottom, its drain at the top and its gate contact along its left side. The detector's PA
and PB stand that way beside the leaker LK, which keeps its six 8 um fingers.

Sources and drains are reached on horizontal met2 tracks over the devices, each net's segment joined to
its columns by via1, and a column is drawn longer downward in met1 where its track lies below the
diffusion. Gates are reached on met2 tracks over the gate contacts, the lowest on the gate line itself and
the others by a met1 stub upward. Tracks of one zone share a row where their spans do not overlap, and a
net takes the lowest row that every one of its terminals reaches. A net with tracks in two zones or more,
and every port, has a vertical met3 column that drops a via2 onto each of its tracks. The columns stand
0.65 um apart where their zones meet or neighbour each other, and a column is drawn at least 0.8 um long,
for the least met3 area. A cell whose columns find no room over its devices is drawn wider. Each band's
rail runs on a track across the band to both sides of its ring, and a rail with no terminal in its band
still gets a track in the band's first row, so that the ring reaches its port. Every port is labelled on
its met3 column.

The area and the extracted wiring capacitance of each grouped cell (figures CELL.area_um2 and
CELL.wiring_fF) are from `signoff run signoff/tiles.toml -j 3` at commit 0257b62. The extraction holds no
wire resistance, because signoff extracts it only for configurations with parasitics = "rc". The budgets
are the plan's. Drawn apart, each in rings of its own, the channel's 21 small parts took 2302.9 um2 in all
(doc/stimchan.rst gives them by part), against 1297.8 um2 for the three grouped cells, and a shifter
carried 27.5 fF of wiring.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
     - budget
     - wiring capacitance
   * - shifterbank
     - 33.69 x 17.65 um
     - 594.6 um2
     - 600 um2
     - 154.8 fF
   * - switchrow
     - 27.61 x 15.83 um
     - 437.1 um2
     - 420 um2, missed by 4 %
     - 111.7 fF
   * - vlowgood
     - 13.86 x 19.20 um
     - 266.1 um2
     - 320 um2
     - 56.2 fF

The 3- and 5-bit cells were built at commit 4022abf and passed drc and lvs in a configuration that lists
them, outside CI: switchrow3 390.2 um2, switchrow5 483.9 um2, shifterbank3 516.3 um2 and shifterbank5
673.0 um2.

Testbenches
-----------

Each testbench is an ngspice deck under benches/ that prints as "name = number". The cell_shifter,
cell_switches and cell_vlowgood decks print currents and levels, and the figures below are worked out of
them by `python3 -m sikra.measure shifter`, `switches` and `detector`, which signoff runs after each deck.
The shifter measure fails when a held OUT is not within 10% of its rail, and the switch measure fails
when a closed switch carries current against its drop. Where a condition needs a part of its own, the deck
instances the grouped cell once for it, and ties every port of the other parts to a level at which they
stand open with no voltage across them.

.. list-table::
   :header-rows: 1

   * - testbench
     - cells
     - figures
   * - cell_shifter
     - shifterbank
     - delay_rise_ns and delay_fall_ns (IN at VLOW/2 to OUT at VDD/2, 2 ns input edges, 20 fF on each
       output) of the CODE0 slice, the same with prefix ``hi_`` for the DISCH slice (shifter_hi), the other
       inputs low; and static_high_na and static_low_na, the VDD and VLOW current of a whole bank with all
       seven inputs high or low, each bank on its own supplies, with the worst of its seven outputs held
       within 10 % of its rail
   * - cell_switches
     - switchrow
     - on-resistance from a 10 mV step at the working point, tie-down resistance of the code switches, and
       leakage across each open switch in pA, each current read on the side that only the part under test
       touches (D, VMID or G); twelve switch rows, one for the code switches and one for each condition of
       the switches on OUT
   * - cell_interlock
     - switchrow
     - idle_ok, cathodic_ok, anodic_ok and both_open_ok (1 when NG and PG, read inside the row, are within
       10% of the expected rails), truth_ok (1 when all four are 1), and the NG and PG levels of each case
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
     - vlowgood, shifterbank
     - four banks, each with a detector of its own, set by bench switches to OUT high and OUT low while VDD
       ramps over 1 ms with VLOW at 0 V, released at 0.5 ms or 1.5 ms; in each bank the CODE0 slice takes
       the plain shifter's case and the DISCH slice the held-high one's, so the eight cases of the separate
       cells stand. For each case, NAME_taken (OUT within 10% of its rail just before release), NAME_safe
       (shifter OUT low, shifter_hi OUT high, at 2.9 ms) and NAME_follows (OUT low with IN low after VLOW
       ramps to {vlow} from 3 ms to 13 ms), and startup_all_ok as the product of all 24

The detector's testbenches and startup set gmin to 1e-15 S. The default of 1 pS leaks more from node A
than the devices do at 0 C and 37 C and would re-arm the latch on its own. cell_switches sets it too,
because 1 pS alone puts 2.5 pA across an open switch at 2.5 V, more than most of the leakage it measures.
cell_shifter keeps the default, so its static figures hold about 40 % of gmin current at tt. The detector
benches load GOOD and BAD with 50 fF and 25 fF, the load assumed for seven shifters, which was not compared
with the drawn bank's wiring.

Sign-off rows
-------------

The project's own rows in signoff/tiles.toml gate the cells in every `signoff run` of the tile set, and
so in CI (`make signoff`), at tt, ss and ff. The figures below are from `signoff run signoff/tiles.toml -j
3` at commit 0257b62, on the extracted netlists. tile_compliance_n and tile_compliance_p hold the DAC
tiles behind switches of the npol and ppol sizes. The shifter rows judge the whole bank against the 10 nA
that held one shifter before, so they bound every shifter of it.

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
     - 0.831 nA (ss, bank of seven)
     - met
   * - shifter_static_low
     - cell_shifter.static_low_na
     - at most 10 nA
     - 0.697 nA (ss, bank of seven)
     - met
   * - detector_power
     - cell_vlowgood.power_good_uw
     - at most 1 uW
     - 5.0e-4 uW (ss)
     - met
   * - detector_threshold
     - cell_vlowgood.rising_threshold_v
     - 1.0 V to 1.5 V
     - 1.288 V to 1.315 V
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

Every figure in this section is from the extracted netlists of the drawn grouped cells (signoff 1.6c), at
commit 0257b62. The runs were:

.. list-table::
   :header-rows: 1

   * - run
     - command
   * - corners
     - the spec check of `signoff run signoff/tiles.toml -j 3`
   * - crossings
     - `signoff sim benches/crossings.toml cell_shifter cell_switches cell_interlock cell_vlowgood
       cell_vlowgood_rearm startup --corner slow_cold,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives,fs,sf
       -j 4 --out build/signoff/cells_crossings`
   * - mismatch
     - `signoff sim benches/crossings.toml cell_shifter --corner fs,sf --samples 30 -j 4 --out
       build/signoff/cells_mismatch`

In each table below, tt, ss and ff are from the corners run and the other rows from the crossings run. The
crossing "slow devices, fast passives" gave exactly the figures of ss, and "fast devices, slow passives"
those of ff, so neither has a row of its own. No cell contains a resistor or capacitor device, and the
res and cap settings of a corner do not scale the extracted wiring capacitance.

Level shifters, delays in ns of the CODE0 slice (shifter) and the DISCH slice (shifter_hi), and static
current in nA of the bank of seven. The held-high slice is 0.003 to 0.04 ns slower than the plain one in
every delay. Drawn apart, shifter_hi was 0.01 to 0.05 ns faster, and a lone shifter drew 0.043 nA and
0.030 nA at tt.

.. list-table::
   :header-rows: 1

   * - corner
     - delay rising
     - delay falling
     - shifter_hi rising, falling
     - static, OUT high
     - static, OUT low
   * - tt
     - 2.75
     - 1.74
     - 2.78, 1.74
     - 0.282
     - 0.226
   * - ss
     - 4.06
     - 2.72
     - 4.10, 2.73
     - 0.831
     - 0.697
   * - ff
     - 2.06
     - 1.27
     - 2.08, 1.28
     - 0.169
     - 0.132
   * - slow and cold
     - 3.77
     - 2.82
     - 3.81, 2.84
     - 0.116
     - 0.090
   * - fast and hot at low supply
     - 3.08
     - 2.01
     - 3.11, 2.01
     - 5.38
     - 4.36
   * - fs
     - 4.15
     - 3.12
     - 4.20, 3.12
     - 0.114
     - 0.088
   * - sf
     - 2.76
     - 2.19
     - 2.79, 2.22
     - 0.285
     - 0.211

Level shifters with mismatch, from the mismatch run (30 samples in each of the kit's fs_mm and sf_mm
sections, drawn by signoff for `--samples`). In every sample all seven outputs of each bank were held
within 10 % of their rails in both static states, so every shifter flipped both ways, and both slices
timed switched in both directions.

.. list-table::
   :header-rows: 1

   * - section
     - delay rising, shifter
     - delay falling, shifter
     - delay rising, shifter_hi
     - delay falling, shifter_hi
   * - fs_mm
     - 3.89 to 4.33 ns
     - 2.98 to 3.34 ns
     - 3.97 to 4.40 ns
     - 2.88 to 3.26 ns
   * - sf_mm
     - 2.66 to 2.83 ns
     - 2.10 to 2.29 ns
     - 2.71 to 2.87 ns
     - 2.05 to 2.32 ns

VLOW-good detector. BAD was within 0.3 mV of VDD at VDD = 2 V and within 4 uV of 5 V after the ramp at
every corner and crossing, and rearmed was 1 at every corner and crossing.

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
     - 19.3 ms
   * - ss
     - 1.288 V
     - 1.001 V
     - 0.100 nA
     - 0.040 nA
     - 5.0e-4 uW
     - 63 uA
     - 10.4 ms
   * - ff
     - 1.315 V
     - 0.998 V
     - 0.100 nA
     - 0.0052 nA
     - 5.0e-4 uW
     - 100 uA
     - 14.0 ms
   * - slow and cold
     - 1.346 V
     - 1.012 V
     - 0.052 nA
     - 0.00054 nA
     - 2.6e-4 uW
     - 74 uA
     - 51.1 ms
   * - fast and hot at low supply
     - 1.261 V
     - 1.000 V
     - 0.55 nA
     - 0.38 nA
     - 0.0027 uW
     - 86 uA
     - 0.62 ms
   * - fs
     - 1.420 V
     - 0.892 V
     - 0.069 nA
     - 0.00032 nA
     - 3.5e-4 uW
     - 86 uA
     - 40.1 ms
   * - sf
     - 1.242 V
     - 0.940 V
     - 0.089 nA
     - 0.020 nA
     - 4.5e-4 uW
     - 85 uA
     - 17.7 ms

At fs and sf, BAD is not yet at VDD when VDD is 1 V, and it follows VDD from 2 V. The startup testbench
releases its early cases at VDD = 2.5 V, so the start-up states are unaffected. The detector drawn apart
re-armed in 0.85 ms to 68.2 ms.

Switches, resistance in Ohm and leakage in pA, from the corners and crossings runs. nswitch is measured at
G = 1.2 V, pswitch at VDD - 1.5 V, npol and ppol at OUT = 2.5 V and at the end of each swing (0.5 V and
4.5 V), and the open polarity switches with OUT at the far end (4.5 V for npol, 0.5 V for ppol). The
discharge gate is 475 to 1002 Ohm over OUT from 0.5 V to 4.5 V. The discharge gate's leakage of 0.0025 pA
at most crossings is the floor that gmin sets, 1e-15 S at 2.5 V.

.. list-table::
   :header-rows: 1

   * - corner
     - nswitch on, tie, leak
     - pswitch on, tie, leak
     - npol 2.5 V, 0.5 V, leak
     - ppol 2.5 V, 4.5 V, leak
     - tgate 0.5 V, 2.5 V, 4.5 V, leak
   * - tt
     - 1108, 902, 3.5
     - 2006, 1346, 0.010
     - 435, 241, 29
     - 700, 296, 0.20
     - 870, 581, 850, 0.0009
   * - ss
     - 1367, 1083, 18.6
     - 2374, 1558, 0.19
     - 558, 289, 163
     - 837, 346, 3.0
     - 1002, 727, 995, 0.50
   * - ff
     - 932, 778, 0.83
     - 1716, 1177, 0.0008
     - 351, 208, 6.5
     - 588, 257, 0.020
     - 773, 475, 737, 0.0025
   * - slow and cold
     - 1031, 841, 0.080
     - 1931, 1280, 0.00006
     - 408, 223, 0.66
     - 706, 281, 0.0009
     - 865, 559, 847, 0.0025
   * - fast and hot at low supply
     - 1220, 989, 114
     - 2102, 1426, 1.7
     - 476, 266, 977
     - 703, 316, 33
     - 890, 616, 865, 0.51
   * - fs
     - 1019, 831, 0.027
     - 1737, 1195, 0.0020
     - 411, 222, 0.22
     - 585, 261, 0.044
     - 824, 527, 787, 0.0025
   * - sf
     - 944, 787, 2.5
     - 1912, 1261, 0.00004
     - 351, 209, 19
     - 714, 277, 0.0003
     - 810, 504, 792, 0.0025

The on-resistances are those of the cells drawn apart to the figure given, as the devices are the same
and no wire resistance is extracted. The leakages are lower than those given for the cells drawn apart
(4.7, 1.5, 40, 20 and 8.7 pA at tt), because those were read where the simulator's default gmin of 1 pS
added its own current.

In the corners and crossings runs the interlock gave all four cases right (truth_ok = 1) at tt, ss, ff and
at every crossing. startup_all_ok was 1 at tt, ss, ff and at every crossing, so every forced state was
taken, held safe by the detector with VLOW at 0 V, and followed IN once VLOW was up.

Not run
-------

No extraction with wire resistance was made. The shifter's switching testbench was run with mismatch at fs
and sf only, and the other testbenches without mismatch. The VLOW level at which a shifter flips was not
measured by a testbench, only the delay at the corner's VLOW. The VDD at which BAD starts to follow the
ramp at fs and sf was not measured between 1 V and 2 V. benches/cells_sim.toml was not run, because its
corners are those of the corners run. The grouped cells were not run on their schematic netlists, so the
comparison of extracted and schematic figures made on the cells drawn apart (shifter delays 17 to 39 %
longer extracted, with 27.5 fF of wiring on a shifter) was not repeated.
