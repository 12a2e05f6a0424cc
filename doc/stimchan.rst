stimchan channel
================

`stimchan` is the 4-bit biphasic current-stimulator channel. An NMOS DAC (scct_ndac_compact) sinks current
from the electrode during the cathodic phase and a PMOS DAC (scct_pdac_compact) sources it during the anodic
phase. Both are the compact form of doc/tiles.rst, with every branch's drain joined into DN and DP.
Each DAC holds a diode-connected bias unit fed by its reference pin and output branches of 1, 2, 4 and 8
SCCT units, and each branch is switched by its gate. A code switch connects the gate of branch k to the
bias line when CODE[k] is high and to the rail when it is low. The DAC outputs reach OUT through the
polarity switches, whose gates the interlock drives from CATH and ANOD, so that both stay open while CATH
and ANOD are high together. The discharge gate closes OUT to VMID while DISCH is high. Seven level
shifters take CODE[3:0], CATH, ANOD and DISCH from the 1.8 V side, and the VLOW-good detector forces them
into the safe state (CODE, CATH and ANOD low, DISCH high) until VLOW is valid, provided that VDD is up
before VLOW rises.

The channel is five parts: the two compact DACs, the switch row (the eight code switches, both polarity
switches, the discharge gate and the interlock), the shifter bank (the seven level shifters) and the
detector. doc/tiles.rst describes the DACs and doc/cells.rst the other three, which are grouped cells.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - level
     - use
   * - VDD
     - supply
     - 5.0 V
     - DACs, switches, shifter outputs, detector
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - VLOW
     - supply
     - 1.8 V
     - shifter inputs, sensed by the detector
   * - IREFN
     - input
     - about 1.2 V
     - 3.673 uA into the NDAC bias unit
   * - IREFP
     - input
     - about VDD - 1.4 V
     - 3.673 uA out of the PDAC bias unit
   * - CODE0 ... CODE3
     - input
     - 1.8 V logic
     - amplitude, CODE0 the LSB
   * - CATH
     - input
     - 1.8 V logic
     - cathodic phase, NDAC sinks from OUT
   * - ANOD
     - input
     - 1.8 V logic
     - anodic phase, PDAC sources into OUT
   * - DISCH
     - input
     - 1.8 V logic
     - closes OUT to VMID
   * - OUT
     - output
     - 0.5 V to 4.5 V
     - electrode
   * - VMID
     - input
     - VDD/2
     - electrode return for the discharge gate

Building
--------

`sikra block stimchan --bits 4` (or `sikra.block('stimchan', bits=4).build()` in Python) builds every tile
and cell of the channel, then writes build/gds/stimchan.gds and build/netlist/stimchan.spice. Both views
come from one description of the instances and the nets between their pins. The netlist is a hierarchy
of the tiles' and cells' own subcircuits, and the layout instances the same parts. `--bits` takes 3 to 5
and gives DACs of that many branches (scct_ndac3_compact and so on). A channel of 3 or 5 bits is named stimchan3
or stimchan5 in its GDS, its netlist, its subcircuit and its bench settings file, so it never replaces the
4-bit views that sign-off judges. Six bits are refused (see Area). A refused value stops the command with
an error and exit status 2 before anything is written. The parts are built and the channel is routed in a
scratch folder, and the parts are then written with the channel's views as one set, so a build that fails
leaves every earlier output as it was.

`--iref` and `--load rc:R,C` set the reference current and the electrode that `sikra sim` runs the
benches with. They are written with the views to build/netlist/stimchan.bench.toml and change neither
view. The values take SPICE's prefixes and may end in their unit, and they must lie from 0.1 uA to 100 uA,
100 Ohm to 10 MOhm and 1 nF to 10 uF. The decks hold the specification's 3.673 uA, 30 kOhm and 100 nF as
the parameters iref, rel and cel, which `signoff run` never changes. `--netlist-only` writes the netlist and
the settings and draws nothing.

Layout
------

.. image:: stimchan.png

The picture is drawn from the build by `sikra render build/gds/stimchan.gds doc/stimchan.png`.

The five parts stand in three rows, 2 um apart. From the bottom, the rows are the PDAC; the NDAC with the
switch row at its right; and the detector with the shifter bank at its right, over the switch row. The
switch row so touches both DACs, whose gates, drains and references it switches, and the shifter bank,
with which it shares 14 nets. Every part's bounding box holds its own wells, so 2 um between the parts
keeps the 5 V n-wells of different parts 2.0 um apart (nwell.8). With 1.6 um between them, Magic reported
nwell.8 in a trial build.

The nets are routed by sikra.block_layout on a 0.7 um grid of met3 and met4 over the parts, met3
preferred in x and met4 in y. A grid node is blocked only where its pad would come within spacing of a
part's own metal on that layer. The DACs hold met1 and met2 only, so both layers are free over them. The
grouped cells hold met3 columns, so the routes cross them on met4, and on met3 only where the columns
leave room. A DAC's port is reached by a via2 on its met2 track, and its ring by a via1 and via2 stack,
each with a met3 stub to the grid. A cell's port is reached by a met3 node on its column, or by a via3
with a short met4 link to a node beside it. Nets are routed one at a time as trees, and a net that cannot
be routed is moved to the front and the whole set routed again, up to 12 times. A net left unrouted is an
error, and nothing is written.

The outline is the parts' bounding box enlarged by 1.065 um, the least margin at which an outermost grid
node clears the parts' metal with room for a met4 pin of the least area, and is drawn on the boundary
layer (235/4). Every port is brought to it, so that the block can be placed and routed to from outside
and its LEF pins lie on the outline. A pin is a met3 wire to the left or right edge or a met4 wire to the
top or bottom edge, labelled on that wire. VDD and VSS have a pin on each of the left and right edges.
The router takes the nearest free edge node, so CODE0 to CODE3, CATH, ANOD and DISCH leave at the top
over the shifter bank, OUT, VMID, IREFN and IREFP on the right beside the switch row, and VLOW on the left
beside the detector.

Area
----

The bounding box is 4884.2 um2 (67.41 um x 72.46 um, aspect 1.07) in `signoff run signoff/stimchan.toml
-j 4` at commit ecc6828, against the 6400 um2 limit, so the area row is met. The stretch row of 4000 um2
is missed. The same parts in rings of their own, with routing channels between them, took 7969 um2 at
commit f78b7b9, and 9648 um2 before the compact DACs.

.. list-table::
   :header-rows: 1

   * - part
     - cell
     - area, um2
     - budget, um2
   * - compact PDAC
     - scct_pdac_compact
     - 1753.1
     - 1800
   * - compact NDAC
     - scct_ndac_compact
     - 579.3
     - 600
   * - shifter bank
     - shifterbank
     - 594.6
     - 600
   * - switch row
     - switchrow
     - 437.1
     - 420, missed by 4 %
   * - detector
     - vlowgood
     - 266.1
     - 320
   * - gaps, edge margin and routing
     -
     - 1254.0
     - 1200

The parts' areas are from the tile sign-off (see doc/cells.rst and doc/tiles.rst). The parts take
3630.2 um2. By hand, the widest row is the NDAC and the switch row, 35.67 + 2 + 27.61 = 65.28 um, and
the rows stack to 30.88 + 2 + 16.24 + 2 + 19.20 = 70.33 um, which with 1.065 um all round gives
67.41 um x 72.46 um, the drawn box. tests/test_blocklayout.py holds the drawn area to this hand figure
within 5 %. The routing adds no area of its own, because it runs over the parts, and the 1254 um2 beyond
the parts are the 2 um gaps, the edge margin and the corners that the rows leave empty (the top row is
15.7 um shorter than the middle one, the bottom row 8.5 um).

The floorplan was chosen once with the grouped cells. The switch row shares nets with every other part,
so it stands in the middle row, beside the NDAC, under the shifter bank and over the PDAC, and the
detector, which feeds only the shifter bank, stands beside the bank. The channel was routed with it as built, with 2.3 um and 2.9 um between
the parts, and with edge margins of 0.6 um (4755.0 um2) and 0.8 um, and passed drc and lvs each time.
The margin is kept at the least that the rules give rather than the least that routed. With the old
parts in rings of their own, the new router took the floorplan of commit f78b7b9 from 7969 um2 to
7578 um2.

The 3-bit and 5-bit channels are checked outside CI. At commit 2c7465c they were built with
`sikra block stimchan --bits 3` (and 5) and checked by `signoff run --only drc,lvs -j 2` on a
configuration of kind analog that lists the cells stimchan3 and stimchan5, each with density on, and
includes no limits. Both passed drc and lvs, at 3885.8 um2 and 7294.8 um2 (7269 um2 and 11558 um2 with
the parts in rings of their own). In CI, test_block.py draws and routes the 5-bit channel but runs no
drc or lvs on it. Six bits are refused, because the tile builder cannot draw scct_ndac6_compact. Its
nine met2 tracks do not fit over the upper device's 4 um finger.

Benches
-------

.. list-table::
   :header-rows: 1

   * - bench
     - conditions
     - figures
   * - dac
     - IREFN and IREFP at 3.673 uA, OUT held at VDD/2, every code 0 to 15 with CATH high, then with ANOD
       high
     - the 32 currents and iref, the value of IREFN's source, then from `python3 -m sikra.measure dac 4`:
       full_scale_cathodic and full_scale_anodic (I(15) / (15 x IREF)), dnl_cathodic_lsb and
       dnl_anodic_lsb (worst of codes 1 to 15, endpoint LSB), the code where each falls, and
       code1_cathodic_lsb and code1_anodic_lsb ((I(1) - I(0)) / IREF)
   * - compliance
     - code 15, OUT swept from 0.5 V to 4.5 V in 50 mV steps with CATH high, then with ANOD high
     - both sweeps (compliance_cathodic.txt and compliance_anodic.txt in the run folder), then from
       `python3 -m sikra.measure compliance`: cathodic_pct and anodic_pct, the worst of
       abs(I(V) / I(VDD/2) - 1), and rout_cathodic_mohm and rout_anodic_mohm, abs(V - VDD/2) /
       abs(I(V) - I(VDD/2)) at the worse end of the sweep
   * - idle
     - code 0, CATH and ANOD low, DISCH high, both references flowing from supplies of their own, OUT to
       VMID through 30 kOhm and 100 nF
     - every pin's level and source current, and irefn and irefp, the values of the two reference
       sources, then from `python3 -m sikra.measure idle`: power_uw, the sum of V x I into every pin;
       hand_uw, V(IREFN) x IREFN + (VDD - V(IREFP)) x IREFP; excess_uw, their difference
   * - pulse
     - two channels at {code} (1 and 15), each into 30 kOhm and 100 nF returning to VDD/2, one cathodic
       first and one anodic first, with CODE set before the first edge, or stepped from 0 at it when
       {preset} is 0; DISCH holds OUT at VMID until 5 us, the first phase runs from 10 us to
       510 us, the interphase to 610 us and the second phase to 1110 us, and the run stops at 1.2 ms
     - the charge into the electrode from 0 to 560 us and from 560 us to 1.2 ms, so each window takes in
       both edges of its phase (q1_cf, q2_cf, q1_af, q2_af), OUT and the electrode current in pulse.txt,
       then from `python3 -m sikra.measure pulse`: charge_error_cathodic_first_pct and
       charge_error_anodic_first_pct, Q(anodic) / Q(cathodic) - 1, cathodic_charge_nc, the first
       phase of the cathodic-first pulse, and out_least_v and out_greatest_v, the least and greatest
       V(OUT) of both channels over the whole run
   * - safety
     - VDD rises from 0 V to 5 V over 0.5 ms, with VMID and the electrode return at VDD/2 throughout and
       the references rising with VDD. Every input is low. Two channels start from forced states, CATH
       high, ANOD and DISCH low, CODE = 15, and the same with CATH and ANOD exchanged. Both latch nodes of
       each shifter are set through 10 Ohm bench switches, and OUT is held at VMID by another, until all
       open at 0.8 ms. A third channel starts with nothing forced and OUT free. VLOW rises from 0 V at
       1 ms to {vlow} at 11 ms, and the run stops at 12 ms. A fourth channel with supplies of its own
       holds code 15 with CATH and ANOD high and OUT at VDD/2.
     - each forced node 1 us before the release, the charge into each forced channel's electrode from
       the release to 12 ms and into the free channel's from 0 to 12 ms, then from
       `python3 -m sikra.measure safety`: startup_charge_cath_nc, startup_charge_anod_nc and
       startup_charge_free_nc, startup_charge_nc, the one of the three largest in magnitude,
       overlap_current_ua, abs(I(OUT)) of the fourth channel at 12 ms, and overlap_supply_ua, the fourth
       channel's current from VDD less the two references

The safety measure fails, and prints no figure, when a forced node is not within 10% of its rail at the
release, or when the channel's netlist lacks one of the forced nets. A bench switch on a net that the
netlist does not hold would otherwise force a node of its own and count as taken. The switch on OUT keeps
the charge that the forced states drive before the release out of the electrode, so that the charge
counted after it is the channel's own. A forced cathodic state sinks current until the release, and
without the switch that charge flows back through the discharge gate once the detector closes it. Run
that way once on the schematic netlist at tt, the bench counted 26.3 nC and -25.3 nC after the release.
The forced channels count from the release, after VDD is up, so the free channel is the one that sees
the VDD ramp itself, with the detector holding the shifters from the first millivolts of VDD.

Besides the specification's rows, the project's own rows dac_code1_cathodic and dac_code1_anodic hold
the code-1 step to one LSB within 5% (DR-5), and idle_against_hand holds the idle power to the hand
calculation within -0.5 uW to 1 uW, which catches a factor of 2 or a sign error in the pin sum.
overlap_supply holds overlap_supply_ua between -0.5 uA and 1 uA. The locked overlap_current row reads
only abs(I(OUT)), where the PDAC's and the NDAC's currents nearly cancel, so a channel whose interlock
does nothing still meets it (0.073 to 0.086 uA), while its VDD current shows the 55 uA that flows from
VDD to VSS. pulse_charge_against_hand holds the cathodic charge of a full-scale phase to 15 x 3.673 uA x 500 us =
27.55 nC within 5%, signed as charge into the electrode (-28.92 nC to -26.17 nC), so a factor of 2 or a
swapped phase fails it.

Simulation
----------

`sikra sim stimchan --corners tt,ss,ff --mc 40 --seed 7` runs every bench of signoff/stimchan.toml
outside sign-off, one `signoff sim` call for each bench at the given corners, samples and seed, on the
extracted channel (or on the netlist with `--schematic`). Each call gets the reference and the electrode of
build/netlist/stimchan.bench.toml, or those given to `sikra sim`, as `--at iref=... --at rel=... --at
cel=...`, each only to the decks that hold that parameter. The settings are printed first, then each
row's figure at each corner beside its limit and the row's status. With `--mc` above 0 a second table
gives, for each row and each run with samples that the row takes, the unit, the limit, the mean, sigma and
extremes over the samples, the count of samples outside the limit and what signoff judges. The DNL,
compliance and pulse plots go to build/plots.

The run count of each bench is worked out from its rows' conditions before it starts, and the runs finished
so far are read from the run folders and printed at most every 20 s. signoff sim exits with status 1 when a
row is missed. That is taken as a finished run when its log ends with the table and every row was
measured. `--seed` without `--mc` is refused, because it draws nothing. A corner that the configuration
lacks, a bad sample count or setting, a missing configuration or settings file, a failed `signoff sim` or
a row left without a figure ends the command with an error.
With `-j 2`, `--corners tt,ss,ff --mc 0 --seed 7` (before a seed without samples was refused) took 3 min
16 s at commit 89e60aa, pinned to two
cores of an 8-core machine, and `--corners tt --mc 40 --seed 7` took 18 min 44 s for 207 runs at commit
522ab0b, on the same machine while other runs shared it (dac 87 s, idle 26 s, compliance 190 s, pulse
187 s, safety 630 s).

The DNL and compliance plots draw each corner in its own colour and, below the absolute curves, each
corner's difference from tt (from the first corner when tt is not run), in LSB and nA. With `--mc`
the mismatch samples are drawn under the nominal curves in a lighter shade of their corner's colour,
and under each pulse waveform in a lighter shade of its channel's colour. Every run first removes
dnl.png, compliance.png and pulse_*.png from build/plots and leaves any other file there.

`sikra signoff stimchan` runs `signoff run signoff/stimchan.toml`, with any further arguments such as
`--only drc`, and returns its output and exit status unchanged.

benches/stimchan_crossings.toml judges the locked rows at the six crossings, once outside CI (see
Crossings).

Figures
-------

The figures below are from the spec check of `signoff run signoff/stimchan.toml -j 4` (signoff 1.6c) on the
extracted layout, with parasitic capacitance, at commit ecc6828, the first with the grouped cells and the
five-part floorplan. Drc, lvs, pex and the faults check passed, and the spec check ended open on the rows
out_least and out_greatest, which stand in signoff/pending. The charge errors are worked out of charges
that the bench prints to six digits, so a figure of 0.000 % means the two charges agreed to within about
0.0004 %.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss
     - ff
     - limit
   * - full_scale_cathodic
     - 1.0029
     - 1.0026
     - 1.0032
     - 0.95 to 1.05
   * - full_scale_anodic
     - 1.0043
     - 1.0042
     - 1.0045
     - 0.95 to 1.05
   * - dnl_cathodic, LSB
     - 5.9e-05
     - 7.4e-05
     - 6.2e-05
     - at most 0.5
   * - dnl_anodic, LSB
     - 1.2e-04
     - 1.3e-04
     - 1.1e-04
     - at most 0.5
   * - charge_cathodic_first, code 1, %
     - 0.175
     - 0.182
     - 0.161
     - -3 to 3
   * - charge_cathodic_first, code 15, %
     - 0.019
     - 0.052
     - 0.000
     - -3 to 3
   * - charge_anodic_first, code 1, %
     - 0.159
     - 0.172
     - 0.157
     - -3 to 3
   * - charge_anodic_first, code 15, %
     - -0.400
     - -0.396
     - -0.406
     - -3 to 3
   * - charge_code_edge_cathodic_first, code 15, % (project's own)
     - 0.058
     - 0.094
     - 0.042
     - -3 to 3
   * - charge_code_edge_anodic_first, code 15, % (project's own)
     - -0.513
     - -0.507
     - -0.523
     - -3 to 3
   * - compliance_cathodic, %
     - 0.863
     - 1.037
     - 0.806
     - at most 2
   * - compliance_anodic, %
     - 1.261
     - 1.322
     - 1.251
     - at most 2
   * - idle_power, uW
     - 9.65
     - 9.78
     - 9.48
     - at most 15
   * - startup_charge, nC
     - 0.0081
     - -0.0082
     - 0.0079
     - -1 to 1
   * - overlap_current, uA
     - 8.9e-06
     - 8.7e-05
     - 4.0e-06
     - at most 0.1
   * - overlap_supply, uA (project's own)
     - 0.0005
     - 0.0011
     - 0.0004
     - -0.5 to 1
   * - area, um2
     - 4884.2
     -
     -
     - at most 6400
   * - dac_code1_cathodic (project's own)
     - 1.0029
     - 1.0027
     - 1.0032
     - 0.95 to 1.05
   * - dac_code1_anodic (project's own)
     - 1.0044
     - 1.0043
     - 1.0046
     - 0.95 to 1.05
   * - pulse_charge_against_hand, code 15, nC (project's own)
     - -27.48
     - -27.47
     - -27.48
     - -28.92 to -26.17
   * - idle_against_hand, uW (project's own)
     - 0.0019
     - 0.0043
     - 0.0015
     - -0.5 to 1
   * - out_least, code 1, V (project's own)
     - 0.887
     - 1.441
     - 1.214
     - at least 0.5
   * - out_least, code 15, V (project's own)
     - 0.262
     - 0.286
     - 0.218
     - at least 0.5, missed
   * - out_greatest, code 1, V (project's own)
     - 4.453
     - 4.156
     - 4.340
     - at most 4.5
   * - out_greatest, code 15, V (project's own)
     - 4.760
     - 4.745
     - 4.774
     - at most 4.5, missed

The code-1 figures of out_least and out_greatest hold for the bench's 100 ns input ramps on CATH and ANOD
only; when CATH and ANOD switch in 1 ns, out_greatest is missed at code 1 too.

The worst margins of the rows that are met are compliance_anodic (0.678 % to spare at ss), idle_power
(5.2 uW at ss) and the charge rows, where the CODE-at-the-edge row anodic first leaves 2.48 % at ff
(-0.523 %) and the specification's own charge rows 2.59 % (-0.406 %, anodic first at code 15, ff). The
compliance sweeps at tt imply 4.20 MOhm (cathodic) and 2.87 MOhm (anodic) at the worse end of the swing,
against the 1.82 MOhm that the 2 % row needs at full scale (DR-9).

Against the run at commit f78b7b9, with the same devices in parts of their own, the figures of full
scale, DNL, compliance, idle power and overlap are the same to the digits given, the charge rows moved by
at most 0.013 % and the start-up charge by at most 0.0001 nC. OUT's extremes moved more, as they hang on
the wiring capacitance of OUT and the drain nodes: by up to 14 mV at code 15, and by up to 0.59 V at code
1, where the bench's 2 us step does not resolve the excursion of about 1 ns at a phase start (plan, Phase
start).

.. image:: stimchan_pulse.png

.. image:: stimchan_compliance.png

.. image:: stimchan_dnl.png

The plots are drawn from the extracted channel by `sikra sim stimchan --corners tt,ss,ff -j 4` at commit
0257b62, whose channel is drawn as at ecc6828, which writes them to build/plots (pulse_tt.png,
compliance.png and dnl.png). The run took 59 s with -j 4 on an 8-core machine. The dac bench prints each current to
six digits, about 3e-5 LSB, so the lower DNL panels show corner differences at that step and no finer. At
each phase start OUT overshoots while the DAC's drain node charges through the polarity switch. At code 15
and tt it reaches 0.26 V and 4.76 V, outside the 0.5 V to 4.5 V range, so the project's rows out_least
and out_greatest are missed there (BR-4). The charge of these edges is counted in the phase that they
start.

Mismatch
~~~~~~~~

The stretch rows charge_cathodic_first_mc and charge_anodic_first_mc run the pulse bench on 40
mismatch samples at tt, code 15, in every sign-off run. In `signoff run signoff/stimchan.toml -j 4` at
commit ecc6828 the mean plus and minus 3 sigma reached 8.08 % (cathodic first) and -5.70 % (anodic
first), against 3 %, so both are missed as DR-8 expects. They gate nothing and are named in
signoff/pending. The same run at commit f78b7b9, with the small parts in rings of their own, gave 8.75 %
and -9.28 %, and at commit a179981, with the DAC tiles of separate outputs, 7.39 % and -7.78 %. The
devices and their sizes are the same in all three, but the extracted netlists differ in their devices and
order, so each sample draws other values. `signoff sim signoff/stimchan.toml pulse --corner tt
--samples 40 --seed 11 --at code=15 -j 3` gave 3 sigma of 8.19 % and 7.87 % (cathodic and anodic first)
with the compact DACs and 8.33 % and 7.37 % without, so the spread of 40 samples moves by that much from
one draw to the next.

`sikra sim stimchan --corners tt --mc 40 --seed 7 -j 2` at commit 522ab0b draws 40 samples of every
bench at tt. The rows judge the nominal run, so all but the pending ones are met there, but the spread
table counts the samples outside each limit. The rows below are those with samples outside, or with a
spread worth noting. The idle, compliance, overlap and start-up rows had none outside.

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - limit
     - mean
     - sigma
     - least
     - greatest
     - outside
   * - full_scale_cathodic
     - x
     - 0.95 to 1.05
     - 1.003
     - 0.022
     - 0.945
     - 1.044
     - 1
   * - full_scale_anodic
     - x
     - 0.95 to 1.05
     - 1.003
     - 0.016
     - 0.969
     - 1.038
     - 0
   * - dnl_cathodic
     - LSB
     - at most 0.5
     - 0.088
     - 0.048
     - 0.017
     - 0.232
     - 0
   * - dnl_anodic
     - LSB
     - at most 0.5
     - 0.052
     - 0.025
     - 0.009
     - 0.118
     - 0
   * - dac_code1_cathodic
     - x
     - 0.95 to 1.05
     - 1.002
     - 0.027
     - 0.936
     - 1.057
     - 2
   * - dac_code1_anodic
     - x
     - 0.95 to 1.05
     - 1.005
     - 0.018
     - 0.968
     - 1.054
     - 1
   * - compliance_cathodic
     - %
     - at most 2
     - 0.863
     - 0.008
     - 0.845
     - 0.874
     - 0
   * - compliance_anodic
     - %
     - at most 2
     - 1.259
     - 0.009
     - 1.244
     - 1.277
     - 0
   * - charge_cathodic_first, code 15
     - %
     - -3 to 3
     - -0.081
     - 2.31
     - -4.74
     - 3.61
     - 7
   * - charge_anodic_first, code 15
     - %
     - -3 to 3
     - -0.657
     - 2.57
     - -7.30
     - 4.55
     - 10
   * - pulse_charge_against_hand
     - nC
     - -28.92 to -26.17
     - -27.48
     - 0.60
     - -28.58
     - -25.92
     - 1
   * - out_least, code 15
     - V
     - at least 0.5
     - 0.261
     - 0.008
     - 0.247
     - 0.286
     - 40
   * - out_greatest, code 15
     - V
     - at most 4.5
     - 4.759
     - 0.006
     - 4.751
     - 4.773
     - 40
   * - startup_charge
     - nC
     - -1 to 1
     - 0.0053
     - 0.0062
     - -0.0085
     - 0.0091
     - 0

One sample in 40 takes the cathodic full scale below 0.95 (0.945), and the code-1 step of the LSB unit
leaves its 5 % band in two cathodic samples and one anodic one. The single-pulse charge error passes 3 %
in 7 (cathodic first) and 10 (anodic first) samples in 40. DR-8 puts the 3-sigma charge mismatch of
independent DACs near 9 %, and these samples spread by 2.3 % and 2.6 % (one sigma). Every sample misses the OUT range at code 15, as the nominal run
does (BR-4).

Start-up
~~~~~~~~

The safety bench counts the start-up charge in three cases. The two forced channels count from the
release of the bench switches at 0.8 ms, after VDD is up, and the free channel counts from the start of
the VDD ramp with nothing forced and OUT free. The figures below are from the sign-off run at commit
ecc6828 (tt, ss and ff) and, for the crossings, from
`signoff sim benches/stimchan_crossings.toml safety --samples 0 -j 3` at the six crossings at commit
2c7465c, whose channel is drawn as at ecc6828, both on the extracted channel. startup_charge_nc is the
largest in magnitude of the three, and the limit is -1 nC to 1 nC.

.. list-table::
   :header-rows: 1

   * - corner
     - CATH forced high, nC
     - ANOD forced high, nC
     - free from the ramp, nC
   * - tt
     - 0.0081
     - -0.0078
     - -1.1e-6
   * - ss
     - 0.0081
     - -0.0082
     - -1.5e-4
   * - ff
     - 0.0079
     - -0.0076
     - 2.9e-5
   * - slow_cold
     - 0.0082
     - -0.0078
     - 3.5e-5
   * - fast_hot_low
     - 0.0076
     - -0.0088
     - -7.4e-4
   * - slow_devices_fast_passives
     - 0.0081
     - -0.0082
     - -1.5e-4
   * - fast_devices_slow_passives
     - 0.0079
     - -0.0076
     - 2.9e-5
   * - fs
     - 0.0082
     - -0.0081
     - 2.6e-5
   * - sf
     - 0.0082
     - -0.0077
     - 1.4e-5

In the free case OUT followed VMID up the ramp to within 1 mV in the run of the separate parts, with a
largest current into the electrode of 33 nA at tt, and that run is not repeated here. The detector holds every shifter safe from the first volt of VDD, so the ramp itself
adds no measurable charge, and the forced states remain the binding cases.

Crossings
~~~~~~~~~

benches/stimchan_crossings.toml includes the locked rows of the channel and the six crossings, so
`signoff sim benches/stimchan_crossings.toml BENCH --corner slow_cold,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives,fs,sf --samples 0 -j 3`
judges each binding row of the bench at every crossing. It ran the dac, idle, compliance, pulse (codes 1
and 15) and safety benches of the extracted channel once, outside CI, at commit 2c7465c, whose channel is
drawn as at ecc6828. Every binding row was met at each crossing. The project's own rows of
signoff/stimchan.toml are not in that configuration, and mismatch was not run.

.. list-table::
   :header-rows: 1

   * - figure
     - worst over the crossings
     - crossing
   * - full scale, cathodic
     - 1.0032
     - fast_devices_slow_passives
   * - full scale, anodic
     - 1.0047
     - fast_hot_low
   * - DNL, cathodic and anodic
     - at most 1.48e-4 LSB
     - slow_cold
   * - compliance, cathodic
     - 1.037 %
     - slow_devices_fast_passives
   * - compliance, anodic
     - 1.322 %
     - slow_devices_fast_passives
   * - charge error, cathodic first
     - 0.203 % (code 1)
     - fs
   * - charge error, anodic first
     - -0.510 % (code 15)
     - sf
   * - idle power
     - 10.15 uW
     - slow_cold
   * - start-up charge
     - -0.0088 nC
     - fast_hot_low
   * - overlap current
     - 5.3e-4 uA
     - fast_hot_low
   * - least and greatest OUT at code 15 (project's rows, not judged there)
     - 0.218 V and 4.774 V
     - fast_devices_slow_passives

CODE at the phase edge
~~~~~~~~~~~~~~~~~~~~~~

With preset = 0 the pulse bench steps CODE from 0 to 15 at the first edge (DR-11), and the project's
rows charge_code_edge_cathodic_first and charge_code_edge_anodic_first hold the charge error to -3 % to
3 %. In the sign-off run at commit ecc6828 the charge error was 0.058 %, 0.094 % and 0.042 % (cathodic
first) and -0.513 %, -0.507 % and -0.523 % (anodic first) at tt, ss and ff. Against the same pulses with
CODE set before the edge, the step moves the error by about 0.04 % and 0.11 %.

Faults
------

The three NDAC faults edit the compact NDAC. Their versions for scct_ndac stay with the tile sign-off
(doc/tiles.rst, Rule check).

tests/faults/compact_half_width_8lsb.patch is a deliberate test bug that halves the NDAC's 8LSB branch.
A generated multi-finger device has one finger width, and every lower pair holds one 8LSB unit, so the
branch is halved by count: four of its eight units, the two of row 0 nearest the left end and their point
images, have both gates on VSS, in the layout and the netlist alike. Its two [[fault]] entries must fail
spec:dnl_cathodic and spec:full_scale_cathodic, and the faults check of `signoff run
signoff/stimchan.toml -j 4` at commit ecc6828 caught both, with a cathodic full scale of 0.7353 to 0.7357
and a DNL at code 8 of 5.09 LSB at tt, ss and ff.

tests/faults/compact_shorted_upper.patch ties the drain of every upper device in scct_ndac_compact to its
inner node X with a met1 bar across the finger that carries no gate lane, the bias unit included. Only the
layout changes, so LVS fails under the patch, and each NMOS unit becomes its lower device alone. Its
[[fault]] entry must fail spec:compliance_cathodic. The worst cathodic figure is then at OUT = 0.5 V in
every corner.

tests/faults/compact_diffusion_spacing_cut.patch places the bias unit's diffusion of scct_ndac_compact
0.15 um nearer the diffusion on its left before the wiring is drawn, so the gap falls from 0.30 um to
0.15 um. LVS still passes, and its [[fault]] entry must fail drc.

tests/faults/interlock_bypassed.patch draws the interlock slice of the switch row with each NAND gate
taking one input twice, so NG follows CATH and PG follows ANOD. Its [[fault]] entry must fail the
project's overlap_supply row.

.. list-table::
   :header-rows: 1

   * - fault
     - check
     - under the patch
     - without the patch
   * - compact_shorted_upper
     - compliance_cathodic at tt, ss and ff
     - 7.67, 8.13 and 7.39 %
     - 0.86, 1.04 and 0.81 %
   * - compact_diffusion_spacing_cut
     - KLayout difftap.3 (0.27 um)
     - 1 error
     - none
   * - compact_diffusion_spacing_cut
     - Magic diff/tap.15a (0.30 um), at commit 4630761
     - 34 errors
     - none
   * - interlock_bypassed
     - overlap_supply at tt, ss and ff
     - 55.33 to 55.34 uA
     - 0.0004 to 0.0011 uA
   * - interlock_bypassed
     - overlap_current at tt, ss and ff
     - 0.073 to 0.086 uA, met
     - 4.0e-6 to 8.7e-5 uA

The shorted-upper and spacing patches test the NMOS DAC only. Under the shorted-upper patch
compliance_anodic stays at 1.25 to 1.32 % (at commit 4630761). The other figures under the patches come
from the faults check of `signoff run signoff/stimchan.toml -j 4` at commit ecc6828, and those without
them from its spec check.

Two more deliberate test bugs serve the safety bench's pytest (tests/test_safety_bench.py), which copies
the library into a scratch folder, applies the patch there, builds the channel's netlist with
`--netlist-only` and runs the bench on the schematic at tt. Both change the netlist only, so they have no
[[fault]] entry. tests/faults/stuck_latch.patch ties CATH5 to VSS through 1 ohm, and the bench must report
the cathodic start state as not taken. tests/faults/no_detector.patch leaves out the VLOW-good detector
and holds GOOD high and BAD low, and the startup_charge row must be missed. In a run of that test with
the grouped cells, startup_charge_cath_nc was -195.066 nC.

Not built yet
-------------

`make mc` (500 samples outside CI) is not built, and no mismatch was run at the crossings. The rows
out_least and out_greatest are missed at code 15, and at code 1 when the phase inputs switch in 1 ns
(BR-4), and no design change for the phase-start excursion has been tried. The stretch area row of 4000
um2 is missed at 4884 um2. The plan's estimate for it puts the switch row's and the detector's PMOS inside
the PDAC's well and their NMOS inside the NDAC's ring, which no builder here draws.
