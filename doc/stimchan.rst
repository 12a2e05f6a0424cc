stimchan channel
================

`stimchan` is the 4-bit biphasic current-stimulator channel. An NMOS DAC (scct_ndac_compact) sinks current
from the electrode during the cathodic phase and a PMOS DAC (scct_pdac_compact) sources it during the anodic
phase. Both are the compact form of doc/tiles.rst, with every branch's drain joined into DN and DP.
Each DAC holds a diode-connected bias unit fed by its reference pin and output branches of 1, 2, 4 and 8
SCCT units, and each branch is switched by its gate. A code switch (nswitch for the NDAC, pswitch for the
PDAC) connects the gate of branch k to the bias line when CODE[k] is high and to the rail when it is low.
The DAC outputs reach OUT through the polarity switches npol and ppol, whose gates the interlock drives
from CATH and ANOD, so that both stay open while CATH and ANOD are high together. The discharge gate tgate
closes OUT to VMID while DISCH is high. Seven level shifters take CODE[3:0], CATH, ANOD and DISCH from the
1.8 V side, and the VLOW-good detector forces them into the safe state (CODE, CATH and ANOD low, DISCH high)
until VLOW is valid. doc/tiles.rst and doc/cells.rst describe the parts.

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

The parts stand in rows, each in its own guard ring. From the bottom, the rows are the NDAC with the
VLOW-good detector beside it; the PDAC with the DISCH shifter, the discharge gate and the interlock stacked
at its right; the code switches in pairs from the left with npol and ppol; three code shifters; and the
last code shifter with the CATH and ANOD shifters along the top edge. The DACs have their pins on the left
and their met2 tracks run the full tile width, so a switch reaches its branch gate by a via2 dropped
straight down onto the track. Parts are 3.5 um apart in x and 4.2 um in y, which keeps 5 V n-wells of
different parts apart (nwell.8, 2.0 um) and leaves room for the routing.

The nets are routed by sikra.block_layout on a 0.7 um grid of met2 and met3, with wires as wide as the
via pads. Over a cell both layers are blocked, because the cell holds its own met2 stubs and met3 tracks.
A tile holds no met3, so routes pass over the DACs on met3. A cell's port is reached by a met2 strip
dropped from its met3 track to the cell's nearer edge, clear of every other met2 in the cell. The strips
of one cell are chosen together before routing, so that no two take the same column. Nets are routed one
at a time as trees, and a net that cannot be routed is moved to the front and the whole set routed again,
up to 12 times. A net left unrouted is an error, and nothing is written. Every port is labelled on met2 or
met3 in the top cell, and the parts' own labels are removed from their copies. A port is labelled where
the router first reaches it, just outside its part, so only CATH, ANOD and DISCH are labelled near the
top edge. CODE0 to CODE3 are labelled in the gap above the code shifters, and the other ports in the gap
between the PDAC and the switch row.

Area
----

The bounding box is 7969 um2 (88.6 um x 90.0 um, aspect 1.02) in `signoff run signoff/stimchan.toml -j 4`
at commit f78b7b9, against the 6400 um2 limit and the 4000 um2 stretch row, so the area row is missed and
stands in signoff/pending. The first layout, with the DAC tiles of separate outputs, took 9648 um2 in the
same run at commit a179981. The parts alone take 4635 um2.

.. list-table::
   :header-rows: 1

   * - part
     - instances
     - area, um2
   * - scct_pdac_compact
     - 1
     - 1753.1
   * - scct_ndac_compact
     - 1
     - 579.3
   * - shifter and shifter_hi
     - 7
     - 1089.1
   * - vlowgood
     - 1
     - 625.3
   * - pswitch
     - 4
     - 167.6
   * - interlock
     - 1
     - 161.4
   * - nswitch
     - 4
     - 114.0
   * - tgate
     - 1
     - 61.8
   * - ppol
     - 1
     - 53.4
   * - npol
     - 1
     - 30.3
   * - gaps and routing
     -
     - 3333

The compact DACs save 1235 um2 against the tiles of separate outputs (1055.5 and 2510.7 um2). With those
tiles four floorplans had been tried, and the best routed at 9648 um2. The compact PDAC is narrower than
that layout's switch row, so the rows were laid out again. Each floorplan below was routed
once by sikra.block_layout with the parts of commit 70adf2b, whose outlines are the same as the ones built.

.. list-table::
   :header-rows: 1

   * - floorplan, rows from the bottom
     - gaps x, y (um)
     - result
   * - old rows (switch row with the interlock, npol, discharge gate and ppol; four code shifters; three
       shifters)
     - 3.5, 4.2
     - VDD left unrouted
   * - NDAC and detector; PDAC with the CATH, ANOD and DISCH shifters stacked beside it; switches with
       npol and ppol; interlock, discharge gate and two code shifters; two code shifters
     - 3.5, 4.2
     - 4 nets left unrouted
   * - the same
     - 4.2, 5.0
     - routed, 9000 um2
   * - NDAC and detector; PDAC with the interlock and the discharge gate stacked; switches with npol and
       ppol; three shifters; three shifters; one shifter
     - 3.5, 4.2
     - routed, 8617 um2
   * - the same
     - 3.0, 3.6
     - 5 nets left unrouted
   * - the same with four code shifters, then three shifters
     - 3.5, 4.2
     - routed, 9381 um2
   * - the same as the 8617 um2 plan with the PDAC row below the NDAC row
     - 3.5, 4.2
     - 2 nets left unrouted
   * - NDAC and detector; PDAC with the interlock, the discharge gate and the DISCH shifter stacked;
       switches with npol and ppol; three code shifters; the last code shifter with CATH and ANOD
     - 3.5, 4.2
     - routed, 8221 um2
   * - the same
     - 3.0, 3.6
     - 5 nets left unrouted
   * - the same with the stack ordered DISCH shifter, discharge gate, interlock (the one built)
     - 3.5, 4.2
     - routed, 7969 um2
   * - the same with the stack ordered DISCH shifter, interlock, discharge gate
     - 3.5, 4.2
     - routed, 7969 um2
   * - the one built
     - 3.5, 3.9
     - 3 nets left unrouted
   * - the one built
     - 3.0, 4.2
     - routed, 7967 um2
   * - the one built, mirrored left to right
     - 3.5, 4.2
     - VDD left unrouted

The limit leaves 1765 um2 for gaps, rings between parts and routing over the parts' own 4635 um2, and
the rows still spend 3333 um2, because every gap carries routing tracks across the block and a short part
wastes height beside a tall one. The plan's next step is the grouped cells (switch row, shifter bank and
detector sharing their guard rings) and routing on met3 and met4 over the parts.

.. list-table::
   :header-rows: 1

   * - group
     - drawn, um2
     - budget, um2
   * - NDAC and PDAC
     - 2332
     - 2400
   * - seven level shifters
     - 1089
     - 600
   * - switches, discharge gate, interlock and detector
     - 1214
     - 740
   * - gaps, rings between parts and routing
     - 3333
     - 1200

The 3-bit and 5-bit channels are checked outside CI. At commit 002154a they were built with
`sikra block stimchan --bits 3` (and 5) and checked by `signoff run --only drc,lvs -j 4` on a configuration
of kind analog that lists the cells stimchan3 and stimchan5, each with density on, and includes no
limits. Both passed drc and lvs, at 7269 um2 and 11558 um2 (8250 um2 and 15592 um2 with the DAC tiles of
separate outputs). In CI, test_block.py draws and routes the 5-bit channel but runs no drc or lvs on it.
Six bits are refused, because the tile builder cannot draw scct_ndac6_compact. Its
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
extracted layout, with parasitic capacitance, at commit f78b7b9, the first with the compact DACs. Drc, lvs
and pex passed, and the spec check ended open on the rows area, out_least and out_greatest, which stand
in signoff/pending. The same run's faults check failed, because the NDAC fault patches still edited
scct_ndac. Their rewritten versions were caught by `signoff run signoff/stimchan.toml --only faults -j 2`
at commit 4630761 (see Faults).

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
     - 5.9e-5
     - 7.4e-5
     - 6.2e-5
     - at most 0.5
   * - dnl_anodic, LSB
     - 1.2e-4
     - 1.3e-4
     - 1.1e-4
     - at most 0.5
   * - charge_cathodic_first, code 1, %
     - 0.171
     - 0.181
     - 0.162
     - -3 to 3
   * - charge_cathodic_first, code 15, %
     - 0.020
     - 0.052
     - 0.005
     - -3 to 3
   * - charge_anodic_first, code 1, %
     - 0.160
     - 0.172
     - 0.153
     - -3 to 3
   * - charge_anodic_first, code 15, %
     - -0.403
     - -0.395
     - -0.411
     - -3 to 3
   * - charge_code_edge_cathodic_first, code 15, % (project's own)
     - 0.063
     - 0.096
     - 0.029
     - -3 to 3
   * - charge_code_edge_anodic_first, code 15, % (project's own)
     - -0.510
     - -0.507
     - -0.496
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
     - 0.0080
     - -0.0082
     - 0.0078
     - -1 to 1
   * - overlap_current, uA
     - 8.9e-6
     - 8.7e-5
     - 4.0e-6
     - at most 0.1
   * - overlap_supply, uA (project's own)
     - 0.0005
     - 0.0011
     - 0.0004
     - -0.5 to 1
   * - area, um2
     - 7969
     -
     -
     - at most 6400, missed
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
     - 0.999
     - 1.449
     - 1.773
     - at least 0.5
   * - out_least, code 15, V (project's own)
     - 0.269
     - 0.294
     - 0.232
     - at least 0.5, missed
   * - out_greatest, code 1, V (project's own)
     - 4.478
     - 4.104
     - 3.750
     - at most 4.5
   * - out_greatest, code 15, V (project's own)
     - 4.749
     - 4.736
     - 4.770
     - at most 4.5, missed

The worst margins of the rows that are met are compliance_anodic (0.678 % to spare at ss), idle_power
(5.2 uW at ss) and the charge rows, where the CODE-at-the-edge row anodic first leaves 2.49 % at tt
(-0.510 %) and the specification's own charge rows 2.59 % (-0.411 %, anodic first at code 15, ff). The
compliance sweeps at tt imply 4.20 MOhm (cathodic) and 2.87 MOhm (anodic) at the worse end of the swing,
against the 1.82 MOhm that the 2 % row needs at full scale (DR-9).

.. image:: stimchan_pulse.png

.. image:: stimchan_compliance.png

.. image:: stimchan_dnl.png

The plots are drawn from the extracted channel by `sikra sim stimchan --corners tt,ss,ff -j 4` at commit
002154a, which writes them to build/plots (pulse_tt.png, compliance.png and dnl.png). The dac bench prints each current to six digits, about 3e-5 LSB, so the lower DNL panels show
corner differences at that step and no finer. At each
phase start OUT overshoots for 0.07 to 0.37 us while the DAC's drain node charges through the polarity
switch. At code 15 and tt it reaches 0.27 V and 4.75 V, outside the 0.5 V to 4.5 V range, so the
project's rows out_least and out_greatest are missed there (BR-4). The charge of these edges is counted
in the phase that they start.

Mismatch
~~~~~~~~

The stretch rows charge_cathodic_first_mc and charge_anodic_first_mc run the pulse bench on 40
mismatch samples at tt, code 15, in every sign-off run. In `signoff run signoff/stimchan.toml -j 4` at
commit f78b7b9 the mean plus and minus 3 sigma reached 8.75 % (cathodic first) and -9.28 % (anodic
first), against 3 %, so both are missed as DR-8 expects. They gate nothing and are named in
signoff/pending. The same run at commit a179981, with the DAC tiles of separate outputs, gave 7.39 % and
-7.78 %. The devices and their sizes are the same in both, but the extracted netlists differ in their
devices and order, so each sample draws other values. `signoff sim signoff/stimchan.toml pulse --corner tt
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
the VDD ramp with nothing forced and OUT free. The figures below are from
`signoff sim signoff/stimchan.toml safety --corner tt,ss,ff -j 3` and, for the crossings, from
`signoff sim benches/stimchan_crossings.toml safety --samples 0 -j 2` at the six crossings, both on the
extracted channel at the commit that added the free case. startup_charge_nc is the largest in magnitude
of the three, and the limit is -1 nC to 1 nC.

.. list-table::
   :header-rows: 1

   * - corner
     - CATH forced high, nC
     - ANOD forced high, nC
     - free from the ramp, nC
   * - tt
     - 0.0081
     - -0.0078
     - 1.9e-5
   * - ss
     - 0.0081
     - -0.0081
     - -8.8e-5
   * - ff
     - 0.0079
     - -0.0076
     - 3.4e-5
   * - slow_cold
     - 0.0082
     - -0.0078
     - 2.5e-5
   * - fast_hot_low
     - 0.0081
     - -0.0083
     - -1.8e-4
   * - slow_devices_fast_passives
     - 0.0081
     - -0.0081
     - -8.8e-5
   * - fast_devices_slow_passives
     - 0.0079
     - -0.0076
     - 3.4e-5
   * - fs
     - 0.0082
     - -0.0081
     - 2.4e-5
   * - sf
     - 0.0082
     - -0.0077
     - -2.1e-5

In the free case OUT follows VMID up the ramp to within 1 mV, and the largest current into the electrode
was 33 nA at tt. The detector holds every shifter safe from the first volt of VDD, so the ramp itself
adds no measurable charge, and the forced states remain the binding cases.

Crossings
~~~~~~~~~

benches/stimchan_crossings.toml includes the locked rows of the channel and the six crossings, so
`signoff sim benches/stimchan_crossings.toml BENCH --corner slow_cold,fast_hot_low,slow_devices_fast_passives,fast_devices_slow_passives,fs,sf --samples 0 -j 2`
judges each binding row of the bench at every crossing. It ran the dac, idle, compliance, pulse (codes 1
and 15) and safety benches of the extracted channel once, outside CI, at the commit that added the free
start-up case. Every binding row was met at each crossing. The project's own rows of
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
     - at most 1.34e-4 LSB
     - fast_devices_slow_passives
   * - compliance, cathodic
     - 1.037 %
     - slow_devices_fast_passives
   * - compliance, anodic
     - 1.322 %
     - slow_devices_fast_passives
   * - charge error, cathodic first
     - 0.193 % (code 1)
     - fs
   * - charge error, anodic first
     - -0.510 % (code 15)
     - sf
   * - idle power
     - 10.15 uW
     - slow_cold
   * - start-up charge
     - -0.0083 nC
     - fast_hot_low
   * - overlap current
     - 5.3e-4 uA
     - fast_hot_low
   * - least and greatest OUT at code 15 (project's rows, not judged there)
     - 0.225 V and 4.775 V
     - fast_devices_slow_passives

CODE at the phase edge
~~~~~~~~~~~~~~~~~~~~~~

With preset = 0 the pulse bench steps CODE from 0 to 15 at the first edge (DR-11), and the project's
rows charge_code_edge_cathodic_first and charge_code_edge_anodic_first hold the charge error to -3 % to
3 %. The charge error was 0.056 %, 0.084 % and 0.035 % (cathodic first) and -0.508 %,
-0.505 % and -0.510 % (anodic first) at tt, ss and ff. Against the same pulses with CODE set before the
edge, the step moves the error by about 0.03 % and 0.1 %.

Faults
------

The three NDAC faults edit the compact NDAC. Their versions for scct_ndac stay with the tile sign-off
(doc/tiles.rst, Rule check).

tests/faults/compact_half_width_8lsb.patch is a deliberate test bug that halves the NDAC's 8LSB branch.
A generated multi-finger device has one finger width, and every lower pair holds one 8LSB unit, so the
branch is halved by count: four of its eight units, the two of row 0 nearest the left end and their point
images, have both gates on VSS, in the layout and the netlist alike. Its two [[fault]] entries must fail
spec:dnl_cathodic and spec:full_scale_cathodic, and `signoff run signoff/stimchan.toml --only faults -j 2`
at commit 4630761 caught both, with a cathodic full scale of 0.7353 to 0.7357 and a DNL at code 8 of
5.09 LSB at tt, ss and ff.

tests/faults/compact_shorted_upper.patch ties the drain of every upper device in scct_ndac_compact to its
inner node X with a met1 bar across the finger that carries no gate lane, the bias unit included. Only the
layout changes, so LVS fails under the patch, and each NMOS unit becomes its lower device alone. Its
[[fault]] entry must fail spec:compliance_cathodic. The worst cathodic figure is then at OUT = 0.5 V in
every corner.

tests/faults/compact_diffusion_spacing_cut.patch places the bias unit's diffusion of scct_ndac_compact
0.15 um nearer the diffusion on its left before the wiring is drawn, so the gap falls from 0.30 um to
0.15 um. LVS still passes, and its [[fault]] entry must fail drc.

tests/faults/interlock_bypassed.patch draws the interlock with each NAND gate taking one input twice, so
NG follows CATH and PG follows ANOD. Its [[fault]] entry must fail the project's overlap_supply row.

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
     - Magic diff/tap.15a (0.30 um)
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
compliance_anodic stays at 1.25 to 1.32 %. The figures of the three compact patches come from
`signoff run signoff/stimchan.toml --only faults -j 2` at commit 4630761, and those of the interlock
patch from an earlier `signoff run signoff/stimchan.toml`.

Two more deliberate test bugs serve the safety bench's pytest (tests/test_safety_bench.py), which copies
the library into a scratch folder, applies the patch there, builds the channel's netlist with
`--netlist-only` and runs the bench on the schematic at tt. Both change the netlist only, so they have no
[[fault]] entry. tests/faults/stuck_latch.patch ties CATH5 to VSS through 1 ohm, and the bench must report
the cathodic start state as not taken. tests/faults/no_detector.patch leaves out the VLOW-good detector
and holds GOOD high and BAD low, and the startup_charge row must be missed. In a run of that test,
startup_charge_cath_nc was -195.06 nC.

Not built yet
-------------

`make mc` (500 samples outside CI) is not built, and no mismatch was run at the crossings. The area row
is missed, as given under Area, and the rows out_least and out_greatest are missed at code 15 (BR-4).
No design change for the phase-start excursion has been tried.
