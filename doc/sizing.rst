Sizing of the SCCT DAC units
============================

Each DAC of the channel is one diode-connected bias unit fed with the reference current (3.673 uA) and 15
output units in branches of 1, 2, 4 and 8. The unit is the self-cascode (SCCT) of the mirror tiles, a lower
device in triode on the rail and an upper device in saturation on the drain side, with one gate and both
bodies on the rail. The bias unit is the same cell as the output units, so every size below changes both.

The compliance of a DAC is limited by headroom at the end of the swing where its own drain comes closest to
its rail, 0.5 V for the NMOS DAC and 4.5 V for the PMOS DAC. At the far end the polarity switch saturates
and acts as a cascode, and the current there moves by at most 1.05% for every candidate except the two
whose PMOS upper device is longer than 1 um. The output resistance at VDD/2 is a poor guide to the
compliance for this reason. The target of 1.82 MOhm (2.0 V / (0.02 x 55.095 uA), section Starting sizes of
"sikra-tile architecture") is needed, but a DAC well above it can still miss 2% at the near end.

Testbench
---------

The study writes one ngspice deck for each candidate and corner. Each deck holds two copies of the DAC at
code 15 with every branch gate on the bias line:

* The first copy reaches OUT through its polarity switch, an NMOS of 8 / 0.5 um with its gate at VDD or a
  PMOS of 20 / 0.5 um with its gate at 0 V. OUT is swept from 0.5 V to 4.5 V in steps of 50 mV, and the
  compliance figure is the worst of abs(I(V) / I(2.5 V) - 1) over the sweep.
* The second copy drives OUT directly. Its output resistance is taken from the currents at 2.45 V and
  2.55 V, and its full-scale ratio is I(2.5 V) / (15 x 3.673 uA).

Every folded device is written as one nf=1 instance for each finger, of width W / nf, because Magic
extracts the drawn tiles that way and the finger width selects the model bin. The decks use the combined
sky130A library under PDK_ROOT with the same sections, parameters and temperatures as `signoff` uses for
the tile set:

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - resistors and capacitors
     - temperature
     - VDD
   * - tt
     - tt
     - nominal
     - 37 C
     - 5.0 V
   * - ss
     - ss
     - high
     - 85 C
     - 5.0 V
   * - ff
     - ff
     - low
     - 0 C
     - 5.0 V

The area of each candidate is the bounding box of the top cell of its 4-bit DAC tile, drawn by the compiler
(`Tile.from_args("scct", DEV, "1:2:4:8", sizes=UNIT)`) with the default dummy units. The tile builder needs an
upper finger of at least 3.4 um for its five drain tracks and a lower device no wider than that finger,
and every candidate keeps to both.

Results
-------

The figures in this section and in sections Area and Chosen sizes are those of doc/sizing.csv, written by
`python -m sikra.sizing` at commit 92e0f9f on 2026-12-22. A later run of `make sizing` at commit 1173fac
left the file unchanged byte for byte. The ratio column is the upper device's W / L over the lower
device's. The full-scale column gives the least and greatest of the three corners. The limit of the
compliance rows is 2% at every corner, and the budgets are 600 um2 for the NMOS tile and 1700 um2 for the
PMOS tile.

The candidates n_start and p_start take their sizes from the library's own units, so they follow any change
to those units. The NMOS unit still has the starting sizes of the plan (section Starting sizes of
"sikra-tile architecture"). The PMOS unit has since taken the chosen sizes, so the rows of p_start now equal
those of p_m24_l3, and the plan's starting PMOS sizes (lower device 4 / 2 um) are kept as the candidate
p_plan.

NMOS DAC (nfet_g5v0d10v5):

.. list-table::
   :header-rows: 1

   * - candidate
     - upper device W / L, fingers
     - lower device W / L
     - ratio
     - compliance tt, %
     - compliance ss, %
     - compliance ff, %
     - R out tt, MOhm
     - R out ss, MOhm
     - R out ff, MOhm
     - full scale
     - area, um2
   * - n_start
     - 8/1 um, 2 x 4 um
     - 1/2 um
     - 16
     - 0.86
     - 1.03
     - 0.81
     - 9.59
     - 10.36
     - 8.86
     - 1.003
     - 1055.5
   * - n_w4
     - 4/1 um, 1 x 4 um
     - 0.5/2 um
     - 16
     - 1.76
     - 4.03
     - 1.22
     - 10.11
     - 11.50
     - 8.83
     - 1.002 to 1.003
     - 860.5
   * - n_w4_l2
     - 4/2 um, 1 x 4 um
     - 0.5/4 um
     - 16
     - 9.89
     - 17.23
     - 4.80
     - 26.98
     - 28.09
     - 25.48
     - 1.001
     - 1314.1
   * - n_w8_l2
     - 8/2 um, 2 x 4 um
     - 1/4 um
     - 16
     - 1.55
     - 3.83
     - 0.76
     - 28.97
     - 28.47
     - 29.01
     - 1.001
     - 1660.3
   * - n_w4_l05
     - 4/0.5 um, 1 x 4 um
     - 0.5/2 um
     - 32
     - 4.36
     - 6.28
     - 3.83
     - 1.99
     - 2.00
     - 2.08
     - 1.012 to 1.015
     - 784.9
   * - n_nf1
     - 8/1 um, 1 x 8 um
     - 1/2 um
     - 16
     - 0.98
     - 1.14
     - 0.94
     - 8.76
     - 9.34
     - 8.15
     - 1.003 to 1.004
     - 1315.8
   * - n_short
     - 8/1 um, 2 x 4 um
     - 0.5/1 um
     - 16
     - 0.97
     - 1.03
     - 1.06
     - 8.07
     - 10.25
     - 6.40
     - 1.003 to 1.005
     - 904.3
   * - n_m8
     - 8/1 um, 2 x 4 um
     - 1/1 um
     - 8
     - 1.24
     - 1.20
     - 1.32
     - 5.41
     - 6.19
     - 4.73
     - 1.005 to 1.007
     - 904.3
   * - n_w4_m8
     - 4/1 um, 1 x 4 um
     - 0.5/1 um
     - 8
     - 1.38
     - 1.50
     - 1.46
     - 6.17
     - 7.57
     - 5.04
     - 1.004 to 1.006
     - 709.3
   * - n_w4_m4
     - 4/1 um, 1 x 4 um
     - 1/1 um
     - 4
     - 1.80
     - 1.80
     - 1.88
     - 4.03
     - 4.48
     - 3.60
     - 1.007 to 1.009
     - 709.3
   * - n_w4_m8_l2
     - 4/1 um, 1 x 4 um
     - 1/2 um
     - 8
     - 1.27
     - 1.52
     - 1.18
     - 7.12
     - 7.54
     - 6.69
     - 1.004
     - 860.5
   * - n_m32
     - 8/1 um, 2 x 4 um
     - 0.5/2 um
     - 32
     - 1.34
     - 3.57
     - 0.89
     - 13.00
     - 15.18
     - 11.13
     - 1.002
     - 1055.5

PMOS DAC (pfet_g5v0d10v5):

.. list-table::
   :header-rows: 1

   * - candidate
     - upper device W / L, fingers
     - lower device W / L
     - ratio
     - compliance tt, %
     - compliance ss, %
     - compliance ff, %
     - R out tt, MOhm
     - R out ss, MOhm
     - R out ff, MOhm
     - full scale
     - area, um2
   * - p_start
     - 32/1 um, 4 x 8 um
     - 4/3 um
     - 24
     - 1.25
     - 1.25
     - 1.29
     - 5.50
     - 6.24
     - 4.87
     - 1.004 to 1.005
     - 2510.7
   * - p_plan
     - 32/1 um, 4 x 8 um
     - 4/2 um
     - 16
     - 1.58
     - 1.54
     - 1.65
     - 4.01
     - 4.60
     - 3.64
     - 1.006 to 1.007
     - 2274.0
   * - p_nf2
     - 32/1 um, 2 x 16 um
     - 4/2 um
     - 16
     - 1.69
     - 1.62
     - 1.80
     - 3.77
     - 4.33
     - 3.31
     - 1.006 to 1.008
     - 2787.6
   * - p_nf3
     - 36/1 um, 3 x 12 um
     - 4.5/2 um
     - 16
     - 1.63
     - 1.56
     - 1.73
     - 3.76
     - 4.43
     - 3.42
     - 1.006 to 1.008
     - 2634.0
   * - p_w16
     - 16/1 um, 2 x 8 um
     - 2/2 um
     - 16
     - 1.74
     - 1.94
     - 1.78
     - 4.31
     - 4.84
     - 3.79
     - 1.005 to 1.006
     - 1663.3
   * - p_w32_l2
     - 32/2 um, 4 x 8 um
     - 2/2 um
     - 16
     - 1.42
     - 1.44
     - 9.34
     - 3.33
     - 3.63
     - 0.17
     - 1.006 to 1.084
     - 3220.8
   * - p_m8
     - 32/1 um, 4 x 8 um
     - 4/1 um
     - 8
     - 3.03
     - 2.80
     - 3.33
     - 1.94
     - 2.28
     - 1.67
     - 1.014 to 1.017
     - 2037.3
   * - p_w24_m8
     - 24/1 um, 3 x 8 um
     - 3/1 um
     - 8
     - 3.03
     - 2.82
     - 3.32
     - 2.05
     - 2.34
     - 1.71
     - 1.013 to 1.016
     - 1731.9
   * - p_w16_m8
     - 16/1 um, 2 x 8 um
     - 2/1 um
     - 8
     - 2.93
     - 2.77
     - 3.17
     - 2.21
     - 2.55
     - 1.89
     - 1.011 to 1.014
     - 1426.6
   * - p_w16_m4
     - 16/1 um, 2 x 8 um
     - 4/1 um
     - 4
     - 4.04
     - 3.78
     - 4.38
     - 1.51
     - 1.74
     - 1.31
     - 1.018 to 1.022
     - 1426.6
   * - p_w16_l1
     - 16/1 um, 2 x 8 um
     - 1/1 um
     - 16
     - 2.19
     - 2.17
     - 2.35
     - 3.25
     - 3.83
     - 2.73
     - 1.006 to 1.009
     - 1426.6
   * - p_m24
     - 48/1 um, 4 x 12 um
     - 4/2 um
     - 24
     - 1.35
     - 1.29
     - 1.44
     - 4.69
     - 5.38
     - 4.11
     - 1.005 to 1.006
     - 3042.5
   * - p_w48
     - 48/1 um, 4 x 12 um
     - 6/2 um
     - 16
     - 1.55
     - 1.47
     - 1.65
     - 3.96
     - 4.56
     - 3.51
     - 1.006 to 1.008
     - 3042.5
   * - p_w40_nf5
     - 40/1 um, 5 x 8 um
     - 5/2 um
     - 16
     - 1.51
     - 1.46
     - 1.59
     - 4.15
     - 4.68
     - 3.72
     - 1.006 to 1.007
     - 2579.3
   * - p_l15
     - 48/1.5 um, 4 x 12 um
     - 4/2 um
     - 16
     - 9.55
     - 9.89
     - 9.42
     - 0.44
     - 0.43
     - 0.46
     - 1.015 to 1.016
     - 3675.9
   * - p_m24_l3
     - 32/1 um, 4 x 8 um
     - 4/3 um
     - 24
     - 1.25
     - 1.25
     - 1.29
     - 5.50
     - 6.24
     - 4.87
     - 1.004 to 1.005
     - 2510.7
   * - p_m21
     - 32/1 um, 4 x 8 um
     - 3/2 um
     - 21.33
     - 1.44
     - 1.41
     - 1.51
     - 4.62
     - 5.24
     - 4.08
     - 1.005 to 1.006
     - 2274.0
   * - p_m32
     - 32/1 um, 4 x 8 um
     - 2/2 um
     - 32
     - 1.28
     - 1.34
     - 1.32
     - 5.77
     - 6.32
     - 4.86
     - 1.004 to 1.005
     - 2274.0
   * - p_m64
     - 32/1 um, 4 x 8 um
     - 1/2 um
     - 64
     - 3.89
     - 8.16
     - 1.78
     - 7.10
     - 8.56
     - 6.60
     - 1.002 to 1.003
     - 2274.0
   * - p_w24_m32
     - 24/1 um, 3 x 8 um
     - 1.5/2 um
     - 32
     - 1.44
     - 2.42
     - 1.40
     - 5.64
     - 6.53
     - 4.95
     - 1.003 to 1.004
     - 1968.6
   * - p_w16_m32
     - 16/1 um, 2 x 8 um
     - 1/2 um
     - 32
     - 4.12
     - 8.23
     - 2.11
     - 6.27
     - 7.07
     - 5.58
     - 1.002 to 1.003
     - 1663.3

Most candidates were chosen to trade area against headroom. In the NMOS DAC the compliance at 0.5 V follows
the lower device's W / L, and every candidate with a lower device of W / L 0.25 or less misses 2% at
ss 85 C. An upper device of L = 0.5 um (n_w4_l05) also drops the output resistance to 2 MOhm. In the PMOS DAC the
fall at 4.5 V follows the ratio as much as the W / L of the lower device. A ratio of 8 or 4 misses at every
corner, and a ratio of 32 or 64 with a lower device of W / L 0.75 or less falls steeply in the last 0.2 V
below 4.5 V at ss 85 C. Folding the upper device into 2 or 3 fingers of 12 to 16 um moves it into another bin and costs
area without any gain.

Two PMOS candidates with a longer upper device fail in a way that no other does. With L = 1.5 um
(p_l15) the current rises by 9.4% to 9.9% at OUT = 0.5 V at every corner, and with L = 2 um (p_w32_l2) the
same happens at ff 0 C only, with the output resistance at VDD/2 down to 0.17 MOhm. Both appear when
nearly the full 4.5 V lies across the DAC, which points at the model bins of the longer upper device.
PMOS upper devices longer than 1 um are not used.

Area
----

.. list-table::
   :header-rows: 1

   * - tile
     - starting sizes
     - smallest candidate within 2% at every corner
     - chosen sizes
     - budget
   * - NMOS DAC
     - 1055.5 um2 (n_start)
     - 709.3 um2 (n_w4_m8, 1.50%)
     - 1055.5 um2 (n_start)
     - 600 um2
   * - PMOS DAC
     - 2274.0 um2 (p_plan)
     - 1663.3 um2 (p_w16, 1.94%)
     - 2510.7 um2 (p_m24_l3)
     - 1700 um2

No NMOS candidate meets its budget. The only PMOS candidate within its budget that holds 2% (p_w16) has
0.06% to spare at ss 85 C. With the estimates for the rest of the channel in section Budgets of "sikra-tile
architecture" (level shifters 450 um2, switches and detector 350 um2, guard rings and wiring 1200 um2), the
chosen sizes come to about 5570 um2 against the
6400 um2 limit. The smallest pair that holds 2% at every corner would come to about 4370 um2, so the
4000 um2 stretch row cannot be reached by sizing the units alone.

Chosen sizes
------------

.. list-table::
   :header-rows: 1

   * - unit
     - upper device
     - lower device
     - ratio
     - worst compliance
     - least output resistance
     - area of the DAC tile
   * - NMOS
     - 8 / 1 um, 2 fingers of 4 um
     - 1 / 2 um
     - 16
     - 1.03% at ss 85 C
     - 8.86 MOhm at ff 0 C
     - 1055.5 um2
   * - PMOS
     - 32 / 1 um, 4 fingers of 8 um
     - 4 / 3 um
     - 24
     - 1.29% at ff 0 C
     - 4.87 MOhm at ff 0 C
     - 2510.7 um2

The NMOS unit keeps its starting sizes. They give the best worst-corner compliance of the NMOS candidates,
with about 1% to spare. The smaller NMOS candidates that still hold 2% save 150 to 350 um2, but each
gives up a third or more of that margin or shrinks the lower device's gate area by two to four times,
which raises the unit's current mismatch. The area they save does not bring the channel within the
stretch row.

The PMOS unit (p_m24_l3, which p_start now repeats) keeps the upper device of the starting sizes (p_plan)
and lengthens the lower device from 2 um to 3 um, which raises the ratio from 16 to 24. Its worst
compliance falls from 1.65% to 1.29%, it is the flattest candidate across the corners (1.25% to 1.29%),
and it shows no steep fall near 4.5 V at ss 85 C. The lower device's gate area grows from 8 to 12 um2.
The cost is 237 um2 of tile area. The candidate p_m32 (lower device 2 / 2 um) reaches 1.34% with no extra
area, but it halves the lower device's gate area. At ss 85 C its current falls by 0.18% over the last
50 mV below 4.5 V, against 0.11% for p_plan and 0.12% for p_m24_l3 (in the sweep files that the study
writes beside each deck). It is the fallback if the channel runs short of area.

The table regenerated with p_start at the library's unit changes neither choice nor margin. It adds the
rows of p_plan, whose figures are those that p_start gave before the PMOS unit changed.

The bias unit stays the same cell as the output units in both DACs. The full-scale ratio of the chosen
sizes is 1.003 (NMOS) and 1.004 to 1.005 (PMOS) at every corner.

Cross-check with the extracted tiles
------------------------------------

The rival bench of the tile set measures the output resistance of the drawn DAC tiles on their extracted
netlists, with the same 50 mV steps about VDD/2. It was run on the library's tiles, at the chosen sizes,
with `signoff sim signoff/tiles.toml rival --corner tt -j 2 --out build/sizing/rival` at commit 522ab0b on
2026-12-22.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - this study, n_start and p_start
     - rival bench, extracted tiles
     - difference
   * - NMOS output resistance
     - 9.594 MOhm
     - 9.594 MOhm
     - none at this resolution
   * - PMOS output resistance
     - 5.504 MOhm
     - 5.502 MOhm
     - +0.04%
   * - NMOS full-scale current
     - 1.003 x 15 x IREF
     - 55.257 uA (1.003 x 15 x IREF)
     - none at this resolution
   * - PMOS full-scale current
     - 1.004 x 15 x IREF
     - 55.339 uA (1.004 x 15 x IREF)
     - none at this resolution

Both agree well within the expected 10%, although the decks of this study carry no diffusion areas or
perimeters and the extracted netlists do. The rival run recorded with the first version of this study
(commit a8eca33) was made on tiles at the starting sizes, and its PMOS figure of 4.083 MOhm was 1.9% above
the study's 4.007 MOhm (p_plan). That difference was never traced, and it was not measured again because
the library's tiles no longer have those sizes.

The compliance figure was checked the same way at the chosen sizes. The sweep bench of the tile set puts
the extracted DAC tiles behind the same polarity switches and sweeps OUT in the same 50 mV steps. It was
run on the library's tiles with `signoff sim signoff/tiles.toml sweep --corner tt,ss,ff -j 2 --out
build/sizing/sweep` at commit 522ab0b on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - compliance, %
     - this study, tt / ss / ff
     - sweep bench, extracted tiles, tt / ss / ff
   * - NMOS, n_start
     - 0.862 / 1.034 / 0.811
     - 0.862 / 1.035 / 0.806
   * - PMOS, p_m24_l3
     - 1.25 / 1.25 / 1.29
     - 1.260 / 1.320 / 1.250

The NMOS figures agree within 0.005 points. The PMOS figures differ by up to 0.07 points, with ss and ff
in the other order, and every one holds the 2% limit with more than 0.65 points to spare.

Runs
----

Every figure on this page comes from the runs named above, on this machine. The study is run from the
project root with `python -m sikra.sizing` (or `make sizing`), which draws the candidate tiles in
build/sizing/gds, runs 99 ngspice decks in build/sizing/run0 to run2 (three at a time, one thread each) and
writes the table doc/sizing.csv. Each row of the table names the deck that made it, next to its sweep and
log. The four runs of the whole study with 99 decks on 2026-12-22 took 28 to 35 s each. No deck has a time
limit. Each is written with ngspice's iteration limits and a bound of 20000 points for every analysis
(`sikra.ngspice`), and a run that reaches the bound fails. `python -m sikra.sizing --only NAME ...` reruns
some candidates and writes build/sizing/partial.csv instead. The runs of the two cross-check commands above
are in build/sizing/rival/spec and build/sizing/sweep/spec.

Not run
-------

* The crossings (ss at 0 C, ff at 85 C, fs and sf) were not run, nor was any corner with mismatch or Monte
  Carlo, so the matching cost of a smaller lower device is argued from its gate area and not simulated.
* The candidate tiles were drawn but not checked by drc, lvs or pex. Only the chosen sizes were
  simulated on extracted netlists, in the cross-check above and in the tile sign-off, apart from the
  earlier rival run at the starting sizes.
* The polarity switches are simulated as single devices of one finger, as the study was written before
  they were drawn. The drawn npol and ppol (doc/cells.rst) are judged with the DACs in the channel's own
  compliance rows on the extracted channel (doc/stimchan.rst, Figures), not in this study.
* The channel's own dac, compliance and pulse benches were run only at the chosen sizes, in the channel's
  sign-off, and not with the other candidates.
