stimchan channel
================

`stimchan` is the 4-bit biphasic current-stimulator channel. An NMOS DAC (scct_ndac) sinks current from
the electrode during the cathodic phase and a PMOS DAC (scct_pdac) sources it during the anodic phase.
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
of the tiles' and cells' own subcircuits, and the layout instances the same parts. `--bits` from 3 to 6
gives DACs of that many branches (scct_ndac3 and so on), and 3 to 5 bits are drawn (see Area for 6).
`--iref` and `--load rc:R,C` set
the reference current and the electrode written to build/netlist/stimchan.bench.spice for benches outside
sign-off. Sign-off always uses 3.673 uA and 30 kOhm with 100 nF. `--netlist-only` writes the netlists and
draws nothing.

Layout
------

.. image:: stimchan.png

The picture is drawn from the build by `sikra render build/gds/stimchan.gds doc/stimchan.png`.

The parts stand in rows, each in its own guard ring. From the bottom, the rows are the NDAC with the
VLOW-good detector beside it, the PDAC, the code switches with npol, ppol, the interlock and the discharge
gate, the four code shifters, and the CATH, ANOD and DISCH shifters along the top edge. The switch row
holds the code switches in pairs from the left, then the interlock, and npol, the discharge gate and ppol
side by side, so OUT stays short. The DACs have their pins on the left
and their met2 tracks run the full tile width, so a switch reaches its branch gate by a via2 dropped
straight down onto the track. Parts are 3.5 um apart in x and 4.2 um in y, which keeps 5 V n-wells of
different parts apart (nwell.8, 2.0 um) and leaves room for the routing.

The nets are routed by sikra.blocklayout on a 0.7 um grid of met2 and met3, with wires as wide as the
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

The bounding box is 9648 um2 (117.3 um x 82.3 um, aspect 1.43), against the 6400 um2 limit and the
4000 um2 stretch row, so the area row is missed and stands in signoff/pending. The parts alone take
5869 um2.

.. list-table::
   :header-rows: 1

   * - part
     - instances
     - area, um2
   * - scct_pdac
     - 1
     - 2510.7
   * - scct_ndac
     - 1
     - 1055.5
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
     - 3779

Four floorplans were tried.

.. list-table::
   :header-rows: 1

   * - floorplan
     - gaps x, y (um)
     - result
   * - rows as above, interlock and discharge gate beside the CATH, ANOD and DISCH shifters
     - 3.5, 4.2
     - routed, 9894 um2
   * - the same rows with gaps of 2.8 um
     - 2.8, 2.8
     - 9101 um2 before routing, and 5 nets left unrouted after 12 passes
   * - interlock and discharge gate moved into the switch row, after npol and ppol
     - 3.5, 4.2
     - routed, 9788 um2
   * - the same row ordered interlock, npol, discharge gate, ppol (the one built)
     - 3.5, 4.2
     - routed, 9648 um2

The rows waste height where a short part stands beside a tall one, and every gap carries about 4 routing
tracks across the block. The limit leaves 531 um2 for both over the parts' own 5869 um2, which no
arrangement of the present parts reaches. Against the plan's budgets every group is over.

.. list-table::
   :header-rows: 1

   * - group
     - drawn, um2
     - budget, um2
   * - NDAC and PDAC
     - 3566
     - 2300
   * - seven level shifters
     - 1089
     - 450
   * - switches, discharge gate, interlock and detector
     - 1214
     - 350
   * - gaps, rings between parts and routing
     - 3779
     - 1200

The DACs are the largest overrun, at the sizes that the sizing study chose for compliance. The 3248 um2
over the limit has to come from the parts themselves, the DACs' unit pitch, the shifters (each in three
rings of its own) and the detector, whose 48/0.5 um leaker sets its height, and from routing over the
parts rather than between them.

The 3-bit and 5-bit channels were built and checked once outside CI with
`sikra block stimchan --bits 3` (and 5) and `signoff run signoff/stimchan.toml --only drc,lvs`. Both
passed drc and lvs. Their areas were 8053 um2 and 15723 um2, with the switch row ordered as in the
third floorplan above. The 6-bit channel's netlist is written, but its layout is not: the tile builder
refuses scct_ndac6, because 7 drain tracks and the inner-node track do not fit in the upper device's
4.00 um, and `sikra block stimchan --bits 6` ends with that error and exit status 2.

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
     - the 32 currents, then from `python3 -m sikra.measure dac 4`: full_scale_cathodic and
       full_scale_anodic (I(15) / (15 x IREF)), dnl_cathodic_lsb and dnl_anodic_lsb (worst of codes 1 to
       15, endpoint LSB), the code where each falls, and code1_cathodic_lsb and code1_anodic_lsb
       ((I(1) - I(0)) / IREF)
   * - compliance
     - code 15, OUT swept from 0.5 V to 4.5 V in 50 mV steps with CATH high, then with ANOD high
     - cathodic_pct and anodic_pct, the worst of abs(I(V) / I(2.5 V) - 1)
   * - idle
     - code 0, CATH and ANOD low, DISCH high, both references flowing from supplies of their own, OUT to
       VMID through 30 kOhm and 100 nF
     - power_uw, the sum of V x I into every pin; hand_uw, V(IREFN) x IREF + (VDD - V(IREFP)) x IREF;
       excess_uw, their difference

Besides the specification's rows, the project's own rows dac_code1_cathodic and dac_code1_anodic hold
the code-1 step to one LSB within 5% (DR-5), and idle_against_hand holds the idle power to the hand
calculation within -0.5 uW to 1 uW, which catches a factor of 2 or a sign error in the pin sum.

Figures
-------

From `signoff run signoff/stimchan.toml` (signoff 1.6c) on the extracted layout, with parasitic
capacitance. Drc, lvs and pex pass, and the run ends SIGNOFF OPEN on the rows in signoff/pending.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - tt, ss, ff
     - limit
   * - full_scale_cathodic
     - dac.full_scale_cathodic
     - 1.0026 to 1.0032
     - 0.95 to 1.05
   * - full_scale_anodic
     - dac.full_scale_anodic
     - 1.0042 to 1.0045
     - 0.95 to 1.05
   * - dnl_cathodic
     - dac.dnl_cathodic_lsb
     - at most 5.3e-5 LSB
     - at most 0.5 LSB
   * - dnl_anodic
     - dac.dnl_anodic_lsb
     - at most 1.5e-4 LSB
     - at most 0.5 LSB
   * - compliance_cathodic
     - compliance.cathodic_pct
     - 0.806 % (ff) to 1.037 % (ss)
     - at most 2 %
   * - compliance_anodic
     - compliance.anodic_pct
     - 1.251 % (ff) to 1.322 % (ss)
     - at most 2 %
   * - idle_power
     - idle.power_uw
     - 9.48 uW (ff) to 9.78 uW (ss)
     - at most 15 uW
   * - dac_code1_cathodic
     - dac.code1_cathodic_lsb
     - 1.0027 to 1.0032
     - 0.95 to 1.05 (project's own)
   * - dac_code1_anodic
     - dac.code1_anodic_lsb
     - 1.0043 to 1.0046
     - 0.95 to 1.05 (project's own)
   * - idle_against_hand
     - idle.excess_uw
     - 0.0015 to 0.0042 uW
     - -0.5 to 1 uW (project's own)
   * - area
     - stimchan.area_um2
     - 9648 um2
     - at most 6400 um2, missed

In an earlier run on the schematic netlist at tt, the idle power was 9.651 uW, and the hand formula V(IREFN) x IREF + (VDD - V(IREFP)) x IREF gave
9.649 uW from the same run's V(IREFN) = 1.226 V and V(IREFP) = 3.599 V.

Faults
------

tests/faults/half_width_8lsb.patch is a deliberate test bug that draws both devices of every unit of the
NDAC's 8LSB branch at half width, in the layout and the netlist alike. Its two [[fault]] entries must fail
spec:dnl_cathodic and spec:full_scale_cathodic, and `signoff run signoff/stimchan.toml` catches both.
Under the patch the extracted channel gives a cathodic full scale of 0.742 to 0.774 and a DNL at code 8
of 4.15 to 4.91 LSB at tt, ss and ff.

Not built yet
-------------

The pulse and safety benches, and with them the charge, start-up and overlap rows, are not built. Nor are
the faults of the shorted SCCT upper device and of the cut diffusion spacing. No mismatch and no
crossing was run on the channel.
