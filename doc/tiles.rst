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

The units are drawn at the starting sizes of the architecture of sikra-tile. The sizing study of the DAC
tiles replaces them.

.. list-table::
   :header-rows: 1

   * - unit
     - upper device W / L, fingers
     - lower device W / L, fingers
   * - scct_n_unit
     - 8 / 1 um, 2 fingers of 4 um
     - 1 / 2 um, 1 finger
   * - scct_p_unit
     - 32 / 1 um, 4 fingers of 8 um
     - 4 / 2 um, 1 finger

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - NMOS tile
     - PMOS tile
   * - REF
     - reference current in, the bias unit's drain and every gate
     - reference current out, the bias unit's drain and every gate
   * - OUT0
     - drain of the first branch of the ratio
     - the same
   * - OUT1
     - drain of the second branch
     - the same
   * - VSS or VDD
     - VSS, the sources, bodies and the p+ guard ring
     - VDD, the sources, the n-well and the n+ guard ring

The netlist's port order is REF, OUT0, OUT1, then the rail. A tile of a ratio with more branches has one
OUT port for each, in the order of the ratio.

Layout
------

Each unit is the lower device with the upper device beside it, their diffusions aligned at the bottom.
Units abut in rows. A row has a met1 rail along its bottom, a met2 drain track for each drain net across
the upper devices, a met2 track under the drain tracks that joins the upper device's source fingers to the
lower device's drain, and a shared gate channel of met2 tracks above the gate contacts. A tile of two rows
has its second row turned over about the middle of the gate channel, so that both rows use one channel.
Vertical met1 connectors at the left end join each net's tracks and carry the port labels. A p+ tap ring on
VSS (NMOS) or an n+ tap ring on VDD in one n-well (PMOS) encloses the tile, and the rails join it.

The units are placed common-centroid. The single-unit groups (the bias unit and a one-unit branch) sit
side by side about the centre, and every larger group takes slot pairs that are symmetric about it. A tile
of 8 or more units with no odd group above one unit has two rows, turned by a half turn about the centre.
Every row ends in a dummy unit at each end (`--dummies 1`). A dummy has its gate, drain, source and inner
node on the rail, so both of its devices are shorted and LVS drops them.

Figures
-------

The figures below come from `signoff run signoff/tiles.toml` (signoff 1.6c) on the tiles built from the
change that adds this page. The ratio rows are measured on the extracted netlists with the output at
VDD/2 and IREF = 3.673 uA.

.. list-table::
   :header-rows: 1

   * - row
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
     - 0.649 %
     - 0.649 %
     - 0.664 %
     - -2 % to 2 %

.. list-table::
   :header-rows: 1

   * - ratio
     - NMOS cell, area
     - PMOS cell, area
   * - 1:1
     - scct_n_1to1, 275.15 um2
     - scct_p_1to1, 598.25 um2
   * - 1:2
     - scct_n_1to2, 323.61 um2
     - scct_p_1to2, 706.43 um2
   * - 1:3
     - scct_n_1to3, 372.08 um2
     - scct_p_1to3, 814.6 um2
   * - 1:4
     - scct_n_1to4, 420.55 um2
     - scct_p_1to4, 922.78 um2
   * - 1:5
     - scct_n_1to5, 469.02 um2
     - scct_p_1to5, 1031 um2
   * - 1:6
     - scct_n_1to6, 542.25 um2
     - scct_p_1to6, 1241 um2
   * - 1:7
     - scct_n_1to7, 565.95 um2
     - scct_p_1to7, 1247.3 um2
   * - 1:8
     - scct_n_1to8, 623.46 um2
     - scct_p_1to8, 1431.1 um2

Mismatch is not simulated by these rows, which set no sample count.
