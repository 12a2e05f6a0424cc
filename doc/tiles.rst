SCCT mirror tiles
=================

A mirror tile holds one diode-connected bias unit and the output branches named by its ratio, each branch
a set of identical self-cascode (SCCT) units. The unit follows section 3.3.2 of "Design of a current
controller for a neurostimulator in an epiretinal prosthesis". Two devices share one gate. The lower device,
on the rail, works in triode, and the upper device, on the drain side, works in saturation with an aspect
ratio 16 times larger. Both bodies are on the rail, so the upper device's threshold rises with the inner
node and holds the lower device in triode. The bias unit is the same cell as the output units, so the
reference current is the LSB.

Unit sizes
----------

The unit sizes come from the sizing study of the DAC units, which swept the 4-bit DAC behind its polarity
switch at each corner. The NMOS unit keeps the starting sizes of the architecture of sikra-tile, and the
PMOS unit has a longer lower device.

.. list-table::
   :header-rows: 1

   * - unit
     - upper device W / L, fingers
     - lower device W / L, fingers
     - upper over lower, W / L
   * - scct_n_unit
     - 8 / 1 um, 2 fingers of 4 um
     - 1 / 2 um, 1 finger
     - 16
   * - scct_p_unit
     - 32 / 1 um, 4 fingers of 8 um
     - 4 / 3 um, 1 finger
     - 24

The netlister writes each finger as its own instance of the kit's device, as Magic extracts it, because
the model bin follows the finger width.

Tiles
-----

A ratio lists the output branches in units, and every tile adds the bias unit. The mirror tiles 1:1 to
1:8 share one gate line, REF. A binary ratio of three or more branches (1:2:4, 1:2:4:8 and so on) is a DAC,
and each of its branches has its own gate port, so that the channel can switch a branch by connecting its
gate to the bias line or to the rail.

.. list-table::
   :header-rows: 1

   * - command
     - cell
     - units
   * - `sikra prim mirror --style scct --dev nfet_g5v0d10v5 --ratio 1:N`
     - scct_n_1toN (N = 1 to 8)
     - N + 2
   * - `sikra prim mirror --style scct --dev nfet_g5v0d10v5 --ratio 1:2:4:8 --dummies 1`
     - scct_ndac
     - 16
   * - the same with `--dev pfet_g5v0d10v5`
     - scct_p_1toN, scct_pdac
     - as above

DACs of 3 and 5 bits are named scct_ndac3, scct_ndac5 and so on. A 6-bit DAC is refused with an error
and nothing written, because its seven drain tracks and the inner-node track do not fit in the upper
device's 4 um finger.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - NMOS tile
     - PMOS tile
   * - REF
     - reference current in, the bias unit's drain and gate (every gate in a mirror tile)
     - reference current out, the same
   * - G0 ... Gk
     - DAC only, the gate of branch k
     - the same
   * - OUT0 ... OUTk
     - drain of branch k, in the order of the ratio
     - the same
   * - VSS or VDD
     - VSS, the sources, bodies and the p+ guard ring
     - VDD, the sources, the n-well and the n+ guard ring

The netlist's port order is REF, the gates of a DAC, the drains, then the rail.

Layout
------

Each unit is the lower device with the upper device beside it, their diffusions aligned at the bottom.
Units abut in rows. A row has a met1 rail along its bottom, a met2 drain track for each drain net across
the upper devices, a met2 track under the drain tracks that joins the upper device's source fingers to the
lower device's drain, and a shared gate channel of met2 tracks above the gate contacts, one track for each
gate net. A tile of two rows has its second row turned over about the middle of the gate channel, so that
both rows use one channel. Vertical met1 connectors at the left end join each net's tracks and carry the
port labels. A p+ tap ring on VSS (NMOS) or an n+ tap ring on VDD in one n-well (PMOS) encloses the tile,
and the rails join it.

The units are placed common-centroid. Every group of two or more units takes slot pairs that are symmetric
about the centre. The single-unit groups (the bias unit and a one-unit branch) take the pair nearest the
centre. In one row they sit side by side, and in two rows (every DAC) they sit diagonally across the
centre, because the midpoint of two units side by side in one row would lie half a row pitch off it.
A tile of 8 or more units with no odd group above one unit has two rows, turned by a half turn about the
centre. Every row ends in a dummy unit at each end (`--dummies 1`). A dummy has its gate, drain, source and
inner node on the rail, so both of its devices are shorted and LVS drops them.

Compact DAC
-----------

The channel's own DACs join every branch's drain into one port, OUT (DN and DP in the channel), which
lets neighbouring units share a drain column. `sikra prim mirror --style scct --dev nfet_g5v0d10v5
--ratio 1:2:4:8 --join-outputs` builds scct_ndac_compact, and the same with `--dev pfet_g5v0d10v5`
builds scct_pdac_compact. Other widths are named scct_ndac3_compact, scct_ndac5_compact and so on. The
option needs a binary DAC ratio and the default of one dummy, and a DAC with separate outputs keeps the
form above. The ports are REF, G0 ... Gk, OUT and the rail, in that order.

The slots come from the same common-centroid placer in two rows of units, without dummy units. Each row
has an upper row of diffusion above a sub-row of lower devices.

* The upper devices of the units in a row stand in one multi-finger device of the generator, with the
  columns D X D for an NMOS unit (two 4 um fingers) and D X D X D for a PMOS unit (four 8 um fingers).
  Neighbouring units share the D column between them, and each unit's fingers share its inner node X.
* The bias unit's drain is REF, so it stands on a diffusion of its own, 0.3 um from its neighbours
  (diff/tap.15a in Magic's rules). The LSB, at the bias unit's point image in the other row, stands alone
  too, so that the two rows stay point images of each other. A row therefore has three diffusions.
* Every diffusion of upper devices has one dummy finger at each end, of the units' finger width and
  length. Its gate and its outer column are on the rail and its inner column is the end unit's drain, so it
  is an off device, and the netlist holds it as one.
* The lower devices of neighbouring slots stand in pairs, one two-finger device each, with the rail column
  between them. Each pair sits under its two units, and pairs stand 1.875 um apart where the row allows
  it (3 and 4 bits), so that no lower device has a neighbour's gate within 2 um of its diffusion. The
  5-bit NMOS rows are too short for that, and there the pairs stand 0.3 um apart. The lower pairs carry no
  dummy fingers. Every lower device sees the same diffusion end on one side and the shared rail column on
  the other.
* Each unit's gate contacts above the upper row are joined by a met1 bar. One met1 lane runs down over one
  of its upper fingers, between the columns, through the gap under the upper row and over the lower finger
  to the lower device's gate contact below it. The lane drops a via onto its branch's met2 track over the
  upper row. The unit's X columns run down into the gap and join the lower device's drain. The gap has two
  levels for these joins, and each unit takes the lane and the level that keep clear of every other net.
* The met2 tracks over each upper row carry the rail, OUT, REF and G0 ... Gk. Every D column drops a via
  onto OUT (REF on the bias unit's diffusion), and the dummy fingers onto the rail track. A rail track over
  each lower sub-row takes the pairs' rail columns, and the rail tracks run out to the ring.
* The second row is the first turned over, so that the gate contacts of the two upper rows face each
  other 0.3 um apart (npc.2 asks 0.27 um). Connectors at the left end join each net's tracks of both rows
  and carry the port labels. One ring encloses the DAC, as in the other tiles.

.. image:: scct_ndac_compact.png

.. image:: scct_pdac_compact.png

The pictures are drawn from the build by `sikra render build/gds/scct_ndac_compact.gds
doc/scct_ndac_compact.png --width 900 --height 420` and the same for the PMOS DAC at a height of 520.
Row 0 is the lower one, with its lower pairs along the bottom edge.

The builder stops with an error where a join cannot be drawn clear of the other nets. A 6-bit NMOS DAC is
refused, because nine met2 tracks do not fit over the 4 um finger.

Rule check
----------

`sikra check FILE.gds ...` (and `make rulecheck` over every built tile) reads finished GDS files and checks
the rules that the kit's decks do not check. Every cell that places generated devices is a device tile.

.. list-table::
   :header-rows: 1

   * - rule
     - requirement
   * - guard_ring
     - One closed tap ring encloses every device's diffusion. It is a p+ tap outside any n-well for NMOS
       devices or an n+ tap inside the n-well for PMOS devices, and its net is labelled VSS or VDD.
   * - dummy_ends
     - Every row begins and ends in as many dummy units as the tile records, none for a tile that
       records 0. A mirror tile with no record, or with a record that cannot be read, fails.
   * - centroid
     - Every group of two or more units has its centroid within 0.5 um of the tile's centroid, and the
       single-unit groups taken together have their mean within 0.5 um of it.

A compact DAC records `sikra_form=compact` in the same property, and the check then reads it finger by
finger. Each finger's gate net is traced from its poly through the contacts to the labels, and each
column's net from its met1. A device in which every finger has a side on the rail is a lower pair. Any
other device holds upper devices and must begin and end in a dummy finger, with its gate and its outer
column on the rail, or the tile fails dummy_ends. The units are grouped by gate net. The bias unit is the
one whose gate is its own drain, and its finger count gives the fingers of one unit. The centroid rule
then holds each group's upper fingers, and separately its lower fingers, to the centre of the box around
the upper diffusions. The bias unit and the LSB are the single-unit groups and are judged as a pair.

The check finds the units of the other tiles from the drawn layout. The guard-ring rule applies to every cell that places
devices, the channel's grouped cells included, and each device must sit inside a closed ring of its own
type, tied to its rail. A device may stand inside rings of other types as well, as long as one ring round
it serves. A device outside every ring fails, and where none of the rings round a device serves, the
innermost one is reported.
The dummy and centroid rules apply to mirror tiles, which are the cells named scct_ or hsccm_ and any cell
that places two kinds of device of one type in equal numbers, three or more of each. The lower device of a
unit is the kind with a source side on the rail, and a unit stands at the place of its upper device,
because every unit of a tile is drawn alike. Its group is the met1 net of its drains, traced through li,
met1, vias, met2 and met3 to the port labels, and a unit whose drain is on its own inner node is a dummy.
The tile's centroid is the centre of the box around all units, dummies included.

The builder records the dummies at each row end in the tile's GDS as property 103 on the first row's met1
rail, with the value `sikra_dummies=N` (N = 0 for `--dummies 0`). The rule takes the count from this
record, not from the units it finds, so a tile whose dummy devices were deleted still records them and
fails. A property draws nothing, so the tiles' DRC and LVS are the same with it, and it stays on the tile
when a block copies it.

Each failure is printed with the cell and the rule. The command exits with 1 on a failure and with 2 on a
file that cannot be read, that places a cell it does not define, or that holds a flattened tile beside
other top cells.

The guard-ring fault of the tile set (tests/faults/guard_ring_removed.patch) removes the ring from every
tile, and its [[fault]] entry expects `make rulecheck` to fail and print "no guard ring".

Three faults of scct_ndac stay with the tile sign-off, while the channel's own versions edit the compact
NDAC (doc/stimchan.rst, Faults). tests/faults/half_width_8lsb.patch draws both devices of every 8LSB unit
at half width and must fail the project's row tile_full_scale_n, tests/faults/shorted_upper.patch ties
every upper device's drain to its inner node and must fail tile_compliance_n, and
tests/faults/diffusion_spacing_cut.patch moves the left dummies 0.15 um nearer the first unit and must
fail drc. `signoff run signoff/tiles.toml -j 2` at commit 4630761 gave 41.76, 40.90 and 42.63 uA under
the first at tt, ss and ff, against the row's least of 52.34 uA, and 7.67, 8.13 and 7.39 % under the
second.

Output files
------------

A tile is written as OUT/gds/NAME.gds and OUT/netlist/NAME.spice (OUT is `--out`, build by default), and
the two files are written as a pair. Both are first written under hidden names in their own folders, and
only when both are complete are they renamed into place. A failure at any step removes the hidden files
and leaves the old pair as it was. The cells, the channel's layout and netlist, the ring command and
`sikra render` write their files the same way, and `sikra build cells --netlist-only` writes all its
netlists as one set. Missing folders under OUT are made. A folder that cannot be made or written, a file standing where a folder
should be, a folder standing where a file should be, and a full disk each stop the command with exit
status 2 and a message that names the path and the reason.

`--name` sets the cell name of a tile, which is also the subcircuit name and the stem of both files. It
must start with a letter and hold only letters, digits and underscores, so a name with a path separator,
`..`, a space or a dot is refused. The name of the tile's unit subcircuit or of one of its device cells
is refused in any case, because SPICE reads names without regard to case.

Ring around a GDS file
----------------------

`sikra prim ring --around FILE.gds --kind pwell` draws a closed p+ tap ring on VSS 0.5 um outside the top
cell of FILE.gds, and `--kind nwell` an n+ tap ring on VDD in an n-well that covers the whole ring. The
result goes to FILE_ring.gds beside the input, or to the file given by `--out`. The input is rewritten only
with `--in-place`, which cannot be given with `--out`, and an `--out` that names the input is refused.

The ring must suit the devices inside. A device is diffusion crossed by poly. It counts as NMOS outside an
n-well and as PMOS inside one.

.. list-table::
   :header-rows: 1

   * - devices in the top cell
     - pwell
     - nwell
   * - NMOS only
     - drawn
     - refused
   * - PMOS only
     - refused
     - drawn
   * - NMOS and PMOS (a level shifter, for example)
     - refused
     - refused
   * - none (an empty or tap-only cell)
     - refused
     - refused

A cell of both types is refused for either kind. An nwell ring would put the NMOS devices into its
n-well, and a pwell ring would leave the PMOS devices without a ring of their own type. Such a cell takes a
ring for each type, as the cell builder draws them. A cell without devices is refused because the kind
cannot be checked against anything. Every refusal names the kind and the device types found, exits with
status 2 and writes nothing.

Figures
-------

The figures below come from `signoff run signoff/tiles.toml -j 4` (signoff 1.6c) at commit 002154a, which
ended SIGNOFF OPEN on the rival's goals alone, with drc, lvs and pex passing on all 29 cells and the four
faults caught. `signoff run signoff/tiles.toml -j 3` at commit 0257b62, with the channel's small cells
drawn as three grouped cells (23 cells in all), gave the same figures for every tile to the digits below
and ended the same way. Every bench runs on the extracted netlists with IREF = 3.673 uA. The ratio rows take the
output at VDD/2. The rival bench gives each DAC's output resistance at code 15 from two points 50 mV
either side of VDD/2. The sweep bench puts each DAC tile of separate outputs at code 15 behind a
polarity switch of the starting sizes (NMOS 8 / 0.5 um, PMOS 20 / 0.5 um, the kit's devices in the deck),
sweeps OUT from 0.5 V to 4.5 V, and gives the worst of abs(I(V) / I(2.5 V) - 1) and I(2.5 V). The compact
bench does the same for the compact DACs behind the drawn npol and ppol, each closed inside a switch row
whose other parts stand open, and gives I(2.5 V) over
15 x IREF. The decks print currents and levels, the ratio and compact decks with IREF as read from their
own source, and `python3 -m sikra.measure` (ratio 8, rival, sweep, compact) works out the figures.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - ratio_n.error_pct
     - 0.295 %
     - 0.272 %
     - 0.321 %
     - -2 % to 2 %
   * - ratio_p.error_pct
     - 0.443 %
     - 0.434 %
     - 0.461 %
     - -2 % to 2 %
   * - rival.scct_n_mohm
     - 9.59
     - 10.44
     - 8.79
     - at least 1.5 (stretch)
   * - rival.scct_p_mohm
     - 5.50
     - 5.68
     - 5.29
     - at least 1.5 (stretch)
   * - sweep.n_compliance_pct
     - 0.862 %
     - 1.035 %
     - 0.806 %
     - at most 2 % (project's own)
   * - sweep.p_compliance_pct
     - 1.260 %
     - 1.320 %
     - 1.250 %
     - at most 2 % (project's own)
   * - sweep.n_full_scale_ua
     - 55.255
     - 55.242
     - 55.270
     - 52.34 to 57.85 (project's own)
   * - sweep.p_full_scale_ua
     - 55.332
     - 55.327
     - 55.343
     - 52.34 to 57.85 (project's own)
   * - compact.n_full_scale
     - 1.0029
     - 1.0027
     - 1.0032
     - 0.95 to 1.05 (project's own)
   * - compact.p_full_scale
     - 1.0043
     - 1.0042
     - 1.0045
     - 0.95 to 1.05 (project's own)
   * - compact.n_compliance_pct
     - 0.863 %
     - 1.037 %
     - 0.806 %
     - at most 2 % (project's own)
   * - compact.p_compliance_pct
     - 1.261 %
     - 1.322 %
     - 1.251 %
     - at most 2 % (project's own)

The compact DACs give the figures of the tiles with separate outputs to within 0.002 % of compliance and
0.01 % of full scale (1.0029 x 55.095 uA = 55.255 uA at tt), so sharing the drain columns and moving the
lower devices into pairs changed neither. The ratio and rival rows were the same as in the run before the
compact DACs.

The sweep figures are held to 2% by the project's own rows tile_compliance_n and tile_compliance_p. The
specification's compliance rows are measured on the whole channel, and these rows repeat the sizing study
on the drawn tiles.

.. list-table::
   :header-rows: 1

   * - ratio
     - NMOS cell, area
     - PMOS cell, area
   * - 1:1
     - scct_n_1to1, 275.15 um2
     - scct_p_1to1, 659.92 um2
   * - 1:2
     - scct_n_1to2, 323.61 um2
     - scct_p_1to2, 780.44 um2
   * - 1:3
     - scct_n_1to3, 372.08 um2
     - scct_p_1to3, 900.95 um2
   * - 1:4
     - scct_n_1to4, 420.55 um2
     - scct_p_1to4, 1021.5 um2
   * - 1:5
     - scct_n_1to5, 469.02 um2
     - scct_p_1to5, 1142 um2
   * - 1:6
     - scct_n_1to6, 542.25 um2
     - scct_p_1to6, 1371.1 um2
   * - 1:7
     - scct_n_1to7, 565.95 um2
     - scct_p_1to7, 1383 um2
   * - 1:8
     - scct_n_1to8, 623.46 um2
     - scct_p_1to8, 1582.8 um2
   * - 1:2:4:8
     - scct_ndac, 1055.5 um2
     - scct_pdac, 2510.7 um2
   * - 1:2:4:8, `--join-outputs`
     - scct_ndac_compact, 579.3 um2 (budget 600 um2)
     - scct_pdac_compact, 1753.1 um2 (budget 1800 um2)

The DACs' active gate area is 16 units of 8 x 1 + 1 x 2 = 10 um2 (NMOS) and of 32 x 1 + 4 x 3 = 44 um2
(PMOS), 160 um2 and 704 um2. The tiles of separate outputs draw 6.60 and 3.57 times that, and the compact
DACs 3.62 and 2.49 times. The budgets are those of the architecture of sikra-tile. The compact DACs of 3
and 5 bits were built once outside CI with `sikra prim mirror ... --join-outputs` and passed drc, lvs and
`sikra check`: scct_ndac3_compact 403.6 um2, scct_pdac3_compact 1100.3 um2, scct_ndac5_compact 922.6 um2
and scct_pdac5_compact 3043.2 um2.

Mismatch is not simulated by these rows, which set no sample count.
