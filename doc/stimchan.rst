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

`sikra block stimchan --bits 4` (or `sikra.block('stimchan', bits=4).build()` in Python) writes
build/netlist/stimchan.spice. The block assembler writes it from one description of the instances and the
nets between their pins, as a hierarchy of the tiles' and cells' own subcircuits. `--bits` from 3 to 6
builds a channel with DACs of that many branches (scct_ndac3 and so on). `--iref` and `--load rc:R,C` set
the reference current and the electrode written to build/netlist/stimchan.bench.spice for benches outside
sign-off. Sign-off always uses 3.673 uA and 30 kOhm with 100 nF.

The channel's layout is not drawn yet. The assembler writes no GDS, signoff/stimchan.toml names no layout,
and the rows are met only on the schematic netlist, so each stands in signoff/pending.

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

From `signoff run signoff/stimchan.toml` (signoff 1.6c) on the schematic netlist. The run ends SIGNOFF
OPEN, because no row can be met without a layout.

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
     - at most 6.2e-5 LSB
     - at most 0.5 LSB
   * - dnl_anodic
     - dac.dnl_anodic_lsb
     - at most 1.3e-4 LSB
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

At tt the idle power was 9.651 uW, and the hand formula V(IREFN) x IREF + (VDD - V(IREFP)) x IREF gave
9.649 uW from the same run's V(IREFN) = 1.226 V and V(IREFP) = 3.599 V.

Not built yet
-------------

The channel's layout (and so its drc, lvs, pex, area and density), the pulse and safety benches, the half-width faults of DR-6 and the other faults of the channel are not built. No mismatch
and no crossing was run on the channel.
