Design review
=============

The first table lists the findings of the first review of the architecture of sikra-tile (DR-1 to DR-12)
and the status of each against the code in the tree. The second table lists the cases of a second review
(R2-1 to R2-5) as rules that each part must follow when it is built.

Parts are numbered as in the architecture of sikra-tile, section Order of work. Parts 1 to 4 are built:
the SCCT mirror tiles 1:1 to 1:8 and the 4-bit DAC tiles of both devices, the guard ring, the netlister,
the ratio, rival and sweep benches, the compiler's rule check with its guard-ring fault, the sizing study,
the channel's level shifters, switches, discharge gate, VLOW-good detector and interlock with their
benches, and the channel as a block with its dac, compliance, idle, pulse and safety benches and its
faults, run once at the six crossings. Part 5, the repairs that the review of the checks called for, is
the last table. The compact DACs of part 6 are built and placed in the channel, with the review of their
form in its own table. The grouped cells and the five-part floorplan of part 7 are built, with their
review as the last table. The rival and the sample-and-hold are not built.

First review
------------

The first review was made before any design work, by reading the plan against the requirements, with
hand calculations.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 22 18 20

   * - ID
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - DR-1
     - The centroid rule held each branch to within 0.5 um of the tile centre, and no clean tile passes
       it. The two one-unit groups of scct_n_1to1 lie one pitch (about 2.9 um) apart, and a DAC has no
       centre cell for its bias unit or its LSB. The guard-ring fault runs this check as its command, and a
       command fault must pass on a clean copy, so that fault entry fails as well.
     - serious
     - The rule applies only to groups of two or more units. Two single-unit groups are placed side by side
       about the centre, and the midpoint of their centroids must lie within 0.5 um of it. The dummy rule
       applies only to tiles built with dummies, and `--dummies 1` is the default.
     - A test of the rule check that passes on each clean tile and fails on a tile with its LSB moved by
       one pitch. The guard-ring [[fault]] entry of `signoff run`.
     - Covered. tests/test_rulecheck.py passes the rule check on all 18 clean tiles and fails it on a DAC
       tile with its LSB moved by one pitch, and the guard-ring [[fault]] entry passes in
       `signoff run signoff/tiles.toml`. In the two-row DAC tiles the bias unit and the LSB sit diagonally
       across the centre, where their midpoint is the centre.
   * - DR-2
     - The area budget was smaller than the devices. A full ring of dummy units gives 36 slots, and the
       PMOS gates alone take 36 x 40 um2 = 1440 um2 against a tile budget of 1300 um2. At drawn pitches
       the channel came to about 5000 um2 rather than 3400 um2.
     - serious
     - Dummy units stand only at the row ends (20 slots in a DAC tile), and the channel budget is now about
       4300 um2. The 4000 um2 stretch row is not expected to be met at the starting sizes. The budget is
       taken again from the drawn tiles.
     - The tile sign-off prints scct_ndac.area_um2 and scct_pdac.area_um2, the sizing study sets them
       against the budget, and the area rows of stimchan hold the channel.
     - Partly, and the channel misses its area row. Every tile ends each row in one dummy, and the tile
       sign-off prints each tile's area. At the chosen sizes scct_ndac is 1055.5 um2 against its 600 um2
       estimate and scct_pdac 2510.7 um2 against 1700 um2. The sizing study put the channel at about
       5570 um2, but it counted the parts and not the gaps between them. The drawn channel's parts take
       5869 um2, and its bounding box is 9648 um2 in `signoff run signoff/stimchan.toml`, against the
       6400 um2 limit. doc/stimchan.rst gives the four floorplans tried, and the row stands in
       signoff/pending as missed.
   * - DR-3
     - The CI estimate assumed 8 cores. On the two cores of the time limit the same steps take 59 to 92
       minutes. The 15.5 ms discharge tail was most of each pulse transient.
     - serious
     - The pulse bench ends at 1.2 ms. The CI table is given in two-core figures, and CI's log times each
       step. A fault's build remakes only the tile that its patch touches.
     - The step times in CI's log, with the two-core figure from a run under `taskset -c 0,1`, once when
       the tiles land and again when the faults land.
     - Partly. CI prints each step's time, and the 1.2 ms pulse bench is in. `.ci/run` on a clean clone
       under `taskset -c 0,1` with an empty HOME, with the 40 Monte Carlo pulses, the safety bench's four
       channels and all six fault entries in, took 560 s at the commit that made each DAC's figures take
       off its own reference: install 16 s, build 13 s, rule check 1 s, tests 67 s, tiles 56 s and the
       channel 407 s (spec 290 s, the five channel faults 116 s). The fix's last part is not done: each
       fault builds with `make blocks`, which remakes all the channel's parts from the device cache in
       about 6 s, not only the tile that its patch touches. residual_sh is not built, so its estimated
       6 minutes are not in the figure.
   * - DR-4
     - A dummy SCCT unit with only its gate, source and drain on the rail keeps a floating inner node, so
       neither device is shorted and LVS keeps both. With the full ring of dummies first planned,
       scct_ndac would carry 40 devices that its netlist lacks.
     - serious
     - The inner node of a dummy is tied to the rail as well, so both devices are shorted and LVS drops
       them.
     - The LVS items of `signoff run signoff/tiles.toml` on each tile built with dummies.
     - Covered for all 18 tiles, which are built with one dummy at each row end, by the LVS items of
       `signoff run signoff/tiles.toml`.
   * - DR-5
     - If the first figure of `--ratio 1:2:4:8` is read as the reference, the tile holds a reference and
       branches of 2, 4 and 8 units and no LSB branch. Code 1 then gives 0 A (DNL(1) = -1 LSB), and full
       scale is 14/15.
     - serious
     - A ratio names the output branches only. Every tile adds one bias unit, so `1:2:4:8` is the 16-unit
       DAC and `1:8` holds a one-unit and an eight-unit branch. `--dev` is given for each cell.
     - Unit tests of the ratio parser (unit counts) and of the device names, and the dac bench at code 1.
     - Covered. test_ratio.py checks the unit counts of the ratios 1:1 to 1:8, test_device.py checks that
       an unknown device is refused, and test_block.py counts 2^bits units in each DAC at 3, 4 and 5 bits.
       On the extracted channel the dac bench gives 1.0027 to 1.0046 LSB at code 1 at tt, ss and ff (the
       project's rows dac_code1_cathodic and dac_code1_anodic, limit 0.95 to 1.05).
   * - DR-6
     - The half-width 8LSB fault escapes if only the upper device of each unit is halved. The branch then
       comes to about 7.5 LSB, so full scale is about 0.97 and DNL(8) about -0.45 LSB, inside both rows.
     - serious
     - The patch halves both devices of all eight 8LSB units. The branch is then 4 LSB, so full scale is
       11/15 = 0.733 and DNL(8) is -5.1 LSB. The patch's first lines state these figures.
     - The two [[fault]] entries, which must fail spec:dnl_cathodic and spec:full_scale_cathodic.
     - Covered. tests/faults/half_width_8lsb.patch halves both devices of the eight 8LSB units in the
       layout and the netlist alike, so drc and lvs still pass. Its two [[fault]] entries in
       signoff/stimchan.toml are caught in `signoff run signoff/stimchan.toml`: under the patch the
       extracted channel gives cathodic full scale 0.742 to 0.774 and DNL(8) 4.15 to 4.91 LSB at tt, ss
       and ff. A half-width unit carries about 0.54 of a unit's current in the kit's models, so the
       figures lie a little nearer nominal than the 0.733 and 5.1 LSB of exact halving.
   * - DR-7
     - With VDD up and VLOW absent, the cross-coupled shifters keep the state they powered up in. CATH and
       CODE = 15 latched high sink 55 uA until OUT reaches ground, which leaves 100 nF x 2.5 V = 250 nC on
       the electrode, nine times the 27.5 nC of a full-scale phase. CATH and ANOD latched high together
       draw 55 uA x 5 V = 275 uW from VDD to VSS.
     - serious
     - A VLOW-good detector on the 5 V side holds CATH, ANOD and CODE low and DISCH high until VLOW is
       valid. An interlock opens both polarity switches when CATH and ANOD are both asserted. The binding
       rows startup_charge and overlap_current are added.
     - The safety bench of stimchan (startup_charge and overlap_current) at the three corners and at the
       crossings.
     - Covered. The detector (vlowgood), the interlock and the shifters are signed off with the cell set
       (rows interlock_truth, startup_safe, detector_power, detector_threshold and detector_rearm, and
       the six crossings in doc/cells.rst). On the extracted channel the safety bench of
       signoff/stimchan.toml gives startup_charge of 0.0079 nC to 0.0082 nC and overlap_current of at
       most 8.7e-5 uA at tt, ss and ff, and the same bench run once at the six crossings gives at most
       0.0083 nC and 5.3e-4 uA. Since CR-1 the figure also takes in a channel that starts free from the
       VDD ramp. The overlap row alone cannot see a channel without its interlock
       (BR-1), so the project's row overlap_supply holds the VDD current of the same case, and the
       interlock_bypassed fault must fail it. The bench sees a channel without its detector: with GOOD held high and
       BAD low in a copy of the netlist, it counts 196.8 nC at tt (tests/test_safety_bench.py).
   * - DR-8
     - Larger bias units, the plan's first answer to the Monte Carlo rows, fail binding rows at ss and ff.
       The corner threshold shift depends on device size, so a bias unit with a lower device twice as large
       moves NDAC full scale by about 3% against the output units. One unit varies by about 2%, so the
       3-sigma charge mismatch is 3 x 2% x sqrt(2 x 16/15), about 9%, not 3%.
     - serious
     - The bias unit stays the same cell as the output units. The Monte Carlo rows stay stretch rows, are
       expected to stay unmet and are printed with the best figure. Any other bias unit is run at ss and ff
       before it is adopted.
     - The Monte Carlo rows of `signoff run`, `make mc`, and the dac bench at ss and ff for any change to
       the bias unit.
     - Partly. Every tile uses one unit cell for the bias unit and the output units, and the sizing study
       changed both together. The dac bench holds full scale at 1.0026 to 1.0045 at tt, ss and ff on the
       extracted channel. The Monte Carlo rows run in every `signoff run signoff/stimchan.toml` and are
       missed at 7.39 % (cathodic first) and -7.78 % (anodic first), mean plus and minus 3 sigma of 40
       samples at tt, code 15, as expected. `make mc` is not built yet.
   * - DR-9
     - The 1.5 MOhm output-resistance rows (table 3.1 of "Design of a current controller for a
       neurostimulator in an epiretinal prosthesis") are looser than the compliance row. Holding 2% over
       2.0 V at 55.095 uA needs 2.0 V / (0.02 x 55.095 uA) = 1.82 MOhm. A DAC of 1.5 MOhm meets the
       stretch row, yet its current moves by 2.0 V / 1.5 MOhm = 1.33 uA, which is 2.4% of full scale
       against the 2% limit.
     - minor
     - The locked rows stay as they are. The plan states 1.82 MOhm as the sizing target.
     - The compliance rows, and a unit test of the hand calculation 2.0 V / (0.02 x 55.095 uA).
     - Covered. tests/test_sizing.py and tests/test_measure.py hold the hand calculation, and the second
       checks that a source of exactly 1.815 MOhm sits on the 2% limit. The compliance bench on the
       extracted channel gives at most 1.037 % (cathodic) and 1.322 % (anodic), at ss. At tt its sweeps
       imply 4.20 MOhm (cathodic) and 2.87 MOhm (anodic) at the worse end, above the 1.82 MOhm target,
       and tests/test_measure.py holds that figure and the compliance figure to each other within 1%.
   * - DR-10
     - The sizing sweeps used unfolded devices. Folding the PMOS upper device into 8 um fingers moves it
       into another model bin, so the 0.2% compliance margin at ff 0 C may not carry over.
     - minor
     - The sizing study repeats the sweep with the folding that the layout uses.
     - The compliance rows on the extracted stimchan.
     - Covered. The sizing study swept every candidate with the folding of the drawn tiles, one nf=1
       instance per finger. At the chosen sizes the worst is 1.04% (NMOS, ss) and 1.29% (PMOS, ff), and
       the sweep bench on the extracted tiles gives 1.035% and 1.320% (ss). The compliance rows on the
       extracted channel give at most 1.037 % and 1.322 %, at ss.
   * - DR-11
     - A CODE change at a phase edge was estimated to need 640 us to recharge the PDAC branch gates from
       the reference.
     - none
     - No fix is needed. The gates hold 15 x 40 um2 x 2.98 fF/um2 = 1.8 pF. They swing from VDD to BIASP,
       about 1.5 V below VDD, so the reference recharges them in 1.8 pF x 1.5 V / 3.673 uA = 0.73 us,
       0.15% of a 500 us phase. The first review took a 1.3 V swing (0.64 us), and the 640 us estimate
       was 1000 times too long.
     - A pulse-bench case with CODE stepped at the first edge, run once with the crossings.
     - Covered in every sign-off run. The pulse bench with preset = 0 steps CODE from 0 to 15 at the
       first edge, and the project's rows charge_code_edge_cathodic_first and
       charge_code_edge_anodic_first (-3 % to 3 %) give 0.035 % to 0.084 % and -0.510 % to -0.505 % at
       tt, ss and ff on the extracted channel. The same pulses with CODE set before the edge give
       0.005 % to 0.052 % and -0.411 % to -0.395 % in `signoff run signoff/stimchan.toml`, so the step
       moves the error by about 0.03 % (cathodic first) and 0.1 % (anodic first), within the 0.15 %
       estimate.
   * - DR-12
     - The "m" column of the starting-size table reads as a SPICE multiplier.
     - minor
     - The column is named "ratio to lower device".
     - None is needed.
     - Closed in the architecture of sikra-tile, section Starting sizes. The netlister also refuses any
       instance line with an m= multiplier.

Second review
-------------

The cases of the second review were found by reading the plan and the specification, and nothing was
simulated. The cases themselves have not been simulated here, because none of their parts is built.
Every case holds against the plan as written, and the judgement column gives the arithmetic. The rules
in the fourth column change the architecture, so they were tried in an independent review, which
follows the table with the amendments it found.

.. list-table::
   :header-rows: 1
   :widths: 6 27 20 23 12 12

   * - ID
     - case
     - judgement
     - rule for the part
     - part
     - status
   * - R2-1
     - The VLOW-good detector releases before the level shifters can correct a wrong power-up state. With
       VDD up, VLOW at 0 V and the inputs low, the CATH and CODE shifters power up high and the detector
       masks their outputs. VLOW then rises to 1.8 V over 10 ms. The detector releases at 1.2 V, but a
       shifter sized to flip at 1.62 V may not flip until about 1.5 V at ss 0 C. For those 0.3 V of the
       ramp the NDAC sinks 55 uA through the electrode, against the 1 nC limit of startup_charge. The row
       sets no ramp time.
     - Holds. 0.3 V of a 1.8 V ramp over 10 ms is 1.67 ms, and 55 uA for 1.67 ms is 92 nC (1.7 ms would
       give 93.5 nC). OUT falls below the 0.5 V compliance limit after about 35 nC, so the charge is
       somewhat lower but still far above 1 nC. A 10 us ramp gives 0.09 nC, which passes.
     - The VLOW-good detector forces the latches of the CATH, ANOD, CODE and DISCH shifters themselves
       into the safe state, not only their outputs, so that they stay safe after it releases. The safety
       bench ramps VLOW from 0 V to 1.8 V over 10 ms.
     - Part 3 (level shifters and detector) and part 4 (safety bench)
     - Covered. shifter and shifter_hi have a forcing NMOS on a latch node (gate on BAD) and a series NMOS
       in each input leg held off by GOOD. The startup testbench sets each shifter in each state with VLOW
       at 0 V and finds it held safe and then following IN at tt, ss, ff and the six crossings (row
       startup_safe). The safety bench of the channel ramps VLOW over 10 ms to {vlow} and gives at most
       0.0082 nC at tt, ss and ff.
   * - R2-2
     - The start-up bench can miss every shifter state that drives current through the electrode. With a
       broken detector, all shifters low give no current, all shifters high assert CATH and ANOD
       together so that the interlock opens both switches, and one shifter high at a time gives none
       either. The harmful state is CATH high, ANOD low, CODE = 15 and DISCH low. The words "where the
       netlist allows it" also let the bench skip forced states on the extracted netlist.
     - Holds. 55 uA for the 1 ms of the row is 55 nC, 55 times the limit. OUT ends near 0.3 V, so the
       charge is a little under 55 nC.
     - The safety bench starts with CATH high, ANOD and DISCH low and CODE = 15, then repeats with CATH
       and ANOD exchanged, and reports the charge largest in magnitude as safety.startup_charge_nc. The
       bench fails if the extracted netlist does not take a forced state.
     - Part 4 (safety bench of stimchan)
     - Covered. The safety bench sets both start states on the latch nodes through bench switches
       released at 0.8 ms with VLOW at 0 V, counts a state as taken within 10% of its rail, counts charge
       from the release and reports the larger magnitude. It fails on a netlist where CATH5 is tied to VSS
       through 1 Ohm, because that state is not taken, and on a netlist that lacks a forced net
       (tests/test_safety_bench.py, tests/test_measure.py).
   * - R2-3
     - The crossings can pass with a channel that does not turn on. The shortest bench of stimchan is idle
       (CODE 0, CATH and ANOD low, DISCH high), which is exactly the state that the detector forces while
       VLOW is too low. At ss, 1.62 V and 0 C the detector's trip point may rise above 1.62 V. The channel
       then ignores its inputs while idle power stays normal. The sign-off corners run ss only at
       85 C.
     - Holds. The idle bench cannot tell a channel held by the detector from a working one, and ss at 0 C
       is reached only at a crossing.
     - The dac, pulse and safety benches of stimchan run at each crossing, in place of the shortest
       bench.
     - Part 5 (crossings)
     - Covered by one run outside CI. benches/stimchan_crossings.toml includes the locked rows and runs
       the dac, idle, compliance, pulse (codes 1 and 15) and safety benches of the extracted channel at
       the six crossings, where signoff judges every binding row. Every one was met at each crossing.
       Mismatch was not run at the crossings.
   * - R2-4
     - The level shifter's worst process corner, slow NMOS with fast PMOS, is not simulated. Every corner
       and crossing is tt, ss or ff. A shifter sized to flip just at ss 0 C may not flip at sf. If CATH was
       on, it then stays on and 55 uA flows through the electrode.
     - Holds. The shifter's pull-down NMOS must overcome its PMOS load, so sf is its weakest corner. The
       kit's combined model library has sf and fs sections and their mismatch variants (sf_mm and fs_mm).
     - Two crossings are added at VLOW = 1.62 V and 0 C, one at sf (slow NMOS, fast PMOS) and one at fs.
       The level shifter's switching bench runs there with mismatch, and each shifter must flip in both
       directions.
     - Part 3 (level shifters and their benches at the crossings)
     - Covered for the shifters. The switching testbench ran at the fs and sf crossings with 30 mismatch
       samples each (`signoff sim benches/crossings.toml cell_shifter --corner fs,sf --samples 30`), and
       every sample of both shifters flipped in both directions (doc/cells.rst). The channel's runs at the
       crossings wait for part 5.
   * - R2-5
     - The sample-and-hold has one control input (SAMPLE) for three phases (precharge, sample and hold),
       and precharge has no defined time.
     - Holds. Precharge to VMID needs a switch and a control of its own, and one input can neither order
       three phases nor set the precharge time. If precharge and sample overlap, VMID is joined to OUT
       through both switches.
     - The port table of residual_sh has a PRECHARGE input beside SAMPLE, both 1.8 V logic through level
       shifters, and states the precharge time. The hold bench runs precharge, both switches open, sample
       and hold, in that order.
     - Part 7 (residual_sh)
     - Not built yet. The part's rows stand under residual_sh:* in signoff/pending.

Review of the second-review rules
---------------------------------

The rules of the second table were read against the architecture of sikra-tile and its locked limits,
and tried in ngspice with the kit's models on the plan's level shifter (5 V PMOS loads of 1/0.5 um, NMOS
pull-downs of 7/0.5 um, a 1.8 V inverter on VLOW), with the detector modelled as an ideal switch at
1.2 V driving a 2/0.5 um forcing NMOS. Those decks were outside the project and are not kept. The faults
below amend the rules before their parts are built. Each stays open until its part and bench exist.

.. list-table::
   :header-rows: 1
   :widths: 8 36 28 28

   * - rule
     - fault
     - figures
     - amendment
   * - R2-1, R2-2
     - A latch that the detector forces cannot hold the forced start state of R2-2, so a correct design
       fails the bench by the bench's own rule.
     - The CATH latch set to 5 V with VLOW at 0 V fell to 0.15 mV within 1 us. With no detector the
       same start gave -203 nC.
     - The start states are set on the latch nodes by a bench source through a stated switch, with the
       inputs low, and released at a stated instant while VLOW is 0 V. A state counts as taken when its
       node is within 10% of the rail at release, and charge counts from release.
   * - R2-1
     - Forcing the DISCH latch high fights the shifter's own pull-down while VLOW rises, because the
       input is low and a 7x pull-down already flips the latch near 0.9 V.
     - 166 to 458 uA peak from VDD, and DISCH at 2.6 to 4.3 V in place of 5 V for about 2 ms. The
       plan's detector draws well under 1 uW.
     - A series NMOS in each input leg of the shifter is turned off by the detector while it forces the
       latch. Tried, this held the supply at about 0.1 uA and DISCH at 5.0 V.
   * - R2-1, R2-2
     - The safety bench leaves VMID open during the VDD ramp. Held at 2.5 V from the start, it drives
       charge through the electrode into the unpowered n-well.
     - -6.0 to -7.8 nC during the 1 ms ramp, and -0.72 to -0.90 nC left at release with DISCH closed,
       against the 1 nC limit.
     - The safety bench drives VMID at VDD/2 throughout.
   * - R2-1
     - The 10 ms ramp ends at 1.8 V, not at the corner's VLOW.
     - The locked corners set 1.62 V at ss and 1.98 V at ff.
     - The ramp ends at {vlow}.
   * - R2-4
     - The kit's section names are the reverse of the rule's reading for the 5 V devices.
     - At 0 C the 7x shifter flips at 1.04 V in the kit's fs section and 0.87 V in sf.
     - The crossing that the rule needs is the kit's fs section (slow 5 V NMOS, fast PMOS). Both
       sections are run, as the rule says.
   * - R2-5
     - No time after the second phase has CATH, ANOD and DISCH all low, and a sample taken with DISCH
       closed sees only the part of the residual across the discharge gate.
     - The gate's 0.96 to 1.49 kOhm against 30 kOhm reads 3 to 5% of the residual, so a 50 mV residual
       reads with about 48 mV of error against the 10 mV limit. The track_error row drives an ideal
       input and cannot see it.
     - The pulse states a window after the second phase with CATH, ANOD and DISCH low for the 20 us
       sample. PRECHARGE may run during the second phase, and DISCH follows when SAMPLE falls.

The same trial found that R2-3 holds as written, that the 10 ms ramp leaves every binding row
measurable, and that the default {vin} of the hold deck should be VMID + 20 mV for the kickback row.
The judgement of R2-1 above, that a shifter may flip only near 1.5 V at ss 0 C, does not hold for the
plan's 7x pull-down, which flipped at 0.88 to 1.04 V at 0 C. The case stands because a shifter sized
weaker, or a slower corner, still flips after the release.

Review of the channel layout
----------------------------

The drawn channel departs from the plan's floorplan. The detector stands beside the NDAC rather than in
the shifter row, and the switches, interlock and discharge gate stand in one row above the PDAC rather
than in a column at the DACs' OUT end. The review of the layout, by a helper with no part in it, read the
plan's channel, specification, floorplan and budgets, DR-2 and DR-7, and the change. It built the channel
at 4, 5 and 6 bits, ran drc and lvs at 4 bits and measured the routed wire lengths. No fault of drc, lvs
or routing was found. The five faults below are minor.

.. list-table::
   :header-rows: 1

   * - ID
     - failing case
     - status
   * - CL-1
     - `sikra block stimchan --bits 6` ends with an error from the tile builder (scct_ndac6 has 7 drain
       tracks and the inner-node track, which do not fit in the upper device's 4.00 um), while the channel
       document said 3 to 6 bits are built.
     - Mended. `--bits` takes 3 to 5, as the help says, and 6 is refused with exit status 2 before
       anything is written. The channel document states why.
   * - CL-2
     - With the interlock between ppol and the discharge gate, the OUT wire came to 45.5 um of routing.
     - Mended. The switch row is ordered interlock, npol, discharge gate, ppol, which also brought the area
       from 9788 um2 to 9648 um2.
   * - CL-3
     - Ports are labelled where the router first reaches them, so CODE0 to CODE3 are labelled in the gap
       above the code shifters, not on the top edge.
     - Open, and written in doc/stimchan.rst. Labels on the block's edge need the routes carried to it.
   * - CL-4
     - The channel document said that each code switch pair stands under its shifter (only code 0 does)
       and gave the bounding box as 116.1 um x 84.3 um.
     - Mended in doc/stimchan.rst.
   * - CL-5
     - The area section did not set the drawn groups against the plan's budgets, so it understated the
       DACs' share of the overrun.
     - Mended. doc/stimchan.rst gives the table, with every group over its budget.

Review of the channel's benches
-------------------------------

The pulse, compliance and safety benches and their measures were read against the plan's channel,
specification and verification, DR-3, DR-7, DR-9, DR-11, R2-1 and R2-2, by a helper with no part in
them. The review ran variants of the channel's netlist and of the decks with `signoff sim` on the
extracted and schematic netlists, mostly at tt. The OUT clamp of the safety bench and its release at 0.8 ms were tried
against an early release with no clamp, which gave at most 0.00026 nC at tt, ss and ff, so they hide
nothing in the present design. Without the clamp a good channel reads 26.3 nC, the bench's own forced
charge flowing back.

.. list-table::
   :header-rows: 1

   * - ID
     - failing case
     - severity
     - status
   * - BR-1
     - With the interlock replaced by wires (NG to CATH5, PG to ANODB5), the overlap case reads 0.073 to
       0.086 uA at tt, ss and ff and meets the locked overlap_current row, while the channel draws
       62.7 uA from VDD against 7.35 uA with the interlock. abs(I(OUT)) sees only the difference of the
       two DACs, not the 55 uA from VDD to VSS of DR-7.
     - serious
     - Mended. The safety bench also prints overlap_supply_ua, the overlap channel's VDD current less
       the two references, and the project's row overlap_supply holds it to -0.5 uA to 1 uA. The
       [[fault]] entry interlock_bypassed (tests/faults/interlock_bypassed.patch) must fail that row,
       and gives 55.33 to 55.34 uA. The locked row stays as it is.
   * - BR-2
     - The CODE-at-the-edge case printed its figures under a name that no row judged. With 30 pF added
       from each PDAC branch gate to VDD, it printed -9.57 % and still ended with status 0.
     - minor
     - Mended. The case is now the pulse bench with preset = 0, judged in every sign-off run by the rows
       charge_code_edge_cathodic_first and charge_code_edge_anodic_first, -3 % to 3 %. The clean channel
       meets them (0.035 % to 0.084 % and -0.510 % to -0.505 %).
   * - BR-3
     - tests/cases/pulse_tt_code15.log was hidden by the .log rule of .gitignore, so the hand check of
       the charge failed on a clean clone.
     - minor
     - Mended. The case is named pulse_tt_code15.txt.
   * - BR-4
     - At the start of each phase at code 15 OUT leaves the 0.5 V to 4.5 V range for 0.07 to 0.37 us,
       down to 0.286 V and up to 4.75 V, with peaks of 74 to 83 uA, while the DAC's drain node charges
       through the polarity switch. The plan states that OUT stays between 0.57 V and 4.43 V, and no row
       checks the edges.
     - minor
     - Open, and judged in every sign-off run. The project's rows out_least and out_greatest hold the
       least and greatest OUT of the pulse bench to 0.5 V and 4.5 V at codes 1 and 15. They are met at
       code 1 only with the bench's 100 ns input ramps, and missed at code 15 (0.225 V and 4.775 V at
       ff), and stand in signoff/pending. The charge rows count these edges and are met. Holding the DAC's
       drain node near its working level while the polarity switch is open would shorten the step, and is
       not tried yet.

That review did not run the crossings, mismatch beyond the one run at tt, code 1 of the CODE-edge case,
or the layout faults. The startup_charge row speaks of the charge while VDD rises, and the bench then
counted only from the release, after VDD is up. The free start-up case of the review of the checks
(CR-1) now counts from the start of the ramp. No detector fault that asserts late during the ramp was built, so
that gap is neither shown nor ruled out.

Review of the checks
--------------------

Once every electrical row of the channel was met after extraction, its checks, tests and documents were
read for places where a check could pass a case that it should fail, or where a figure had no test. The
cases below are that review's findings, with what became of each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 52

   * - ID
     - failing case
     - severity
     - status
   * - CR-1
     - The startup_charge row counts the charge while VDD rises, but the safety bench clamped OUT to VMID
       until 0.8 ms and counted from then, when VDD had been up since 0.5 ms.
     - serious
     - Mended. A third channel starts with nothing forced and OUT free, every input low, and its charge
       counts from 0 to 12 ms. startup_charge_nc is the largest in magnitude of the three cases. The free
       case gives 1.9e-5, -8.8e-5 and 3.4e-5 nC at tt, ss and ff, and at most 1.8e-4 nC at the six
       crossings, so the forced cases (at most 0.0083 nC) stay the binding ones (doc/stimchan.rst,
       Start-up).
   * - CR-2
     - The compliance measure took a sweep of any length. Three points about 2.5 V gave 0.002 %.
     - serious
     - Mended. `sikra.measure.compliance` fails unless the sweep holds the 81 points from 0.5 V to 4.5 V in
       50 mV steps, in any order, and `read_sweep` checks the header against v-sweep and the named
       column. Tests cover a sweep three points long, one point short at either end, one point over, a
       middle point repeated, a shifted and a coarse sweep, and every wrong header.
   * - CR-3
     - The ratio error, the sweep's middle point, the rival's output resistance, the idle power sums, the
       switches' on-resistance and leakage, the shifters' static current and the detector's current and
       power were worked out in the decks, where no test reached them.
     - serious
     - Mended. The decks print raw currents and levels, and `sikra.measure` works out each figure behind a
       post, with tests past each limit, in both orders where a worst is taken, and for missing and
       garbled input. The figures came out as before at tt, ss and ff, except the rival's output
       resistance, which moved by up to 0.4 % because the old deck rounded a current to six digits.
       Second simulations on the built netlists at tt hold the on-resistance of npol, ppol and tgate, the
       leakage of npol and ppol, both static currents of the shifter and the detector's supply current to
       the bench's figure within 5 %, and the overlap current and supply of a channel without its
       interlock are held to the dac bench's full-scale currents and to 15 x IREF. The code switches'
       on-resistance and the other switches' leakage have no second simulation.
   * - CR-4
     - dac.sp and safety.sp printed iref = 3.673e-06, and ratio_n.sp, ratio_p.sp and idle.sp typed
       3.673e-6, so a run with another reference computed its figures against the old one.
     - minor
     - Mended. Each deck reads its references from its own sources, and each DAC's figures and the
       overlap supply take off their own reference. The ratio bench run at 2 uA gives an error of 0.40 %,
       where the old deck gave -45.3 %.
   * - CR-5
     - The finger-width case of tests/test_probe.py returned without an assertion when the builder
       refused the width, and it always refused it.
     - minor
     - Mended. The case draws widths off the usual steps (0.47 um, 1.37 um and 2.74 um in two fingers) and
       asserts the drawn diffusion and the netlist's w, and the refusal of 0.425 um is a case of its own.
       The every-gate-down case had the same pattern and now asserts in every path.
   * - CR-6
     - The readers of sikra.sim had error paths that no test reached.
     - minor
     - Mended. tests/test_sim.py gives each reader every bad input that it raises on, and the spread's
       least and greatest in either order. Three faults came to light and were mended: a missing
       values.csv raised a bare Python error, and a non-finite value or sample figure passed.
   * - CR-7
     - The dummy rule applied only when some units of a tile were dummies, so a tile whose dummies had
       all been deleted passed.
     - serious
     - Mended. A tile records its dummy count at each row end as a GDS property on its first met1 rail,
       and the rule check fails a tile without a readable record or with a row end that does not hold
       that many dummies. Deleting every dummy, or one end's, from a built tile fails the check. A tile
       whose record was also rewritten to 0 still passes, because the GDS cannot tell it from a tile built
       with `--dummies 0`.
   * - CR-8
     - The safety bench's test planted its bugs (a latch node tied to VSS, a channel without its
       detector) by editing the netlist inside the test.
     - minor
     - Mended. Each is a patch under tests/faults/ whose first lines say that it is a deliberate test
       bug, applied with git to a copy of the sources in the test's own folder.
   * - CR-9
     - Runs in tests/test_cells.py, tests/test_safety_bench.py and the sizing study were bounded by
       seconds.
     - minor
     - Mended. ngspice runs of the project's own go through sikra.ngspice, which sets the Newton limits
       and stops an analysis after a stated count of points, and a run that reaches the count fails. The
       Magic driver's time limit was dropped as well, because its scripts hold no loop and, with standard
       input closed, Magic exits after the last command or the first that fails. The sign-off benches run
       under signoff's own limits.
   * - CR-10
     - signoff/pending and the documents left out open items or disagreed with each other and with the
       code.
     - minor
     - Mended. The OUT excursion at each phase start (BR-4) is judged by the project's rows out_least and
       out_greatest, which stand in signoff/pending as missed. The pending list also names the mismatch
       sample of full scale at 0.945, the datasheet and views not built, and why residual_sh waits. The
       detector power, the worst charge margin, the sizing study's stale lines, the crossings, DR-3 and
       the README's test folders were brought into line with the runs, and the review sentences now say
       what was read and run.

Review of the compact DAC
-------------------------

Before the compact DAC was drawn, its form as planned for the library was written out (placement, upper
rows with islands for the bias unit and the LSB, lower pairs, wiring, netlist, rule check and the three
fault patches) and read against the architecture of sikra-tile (Floorplan, Budgets, Primitive compiler,
the fault table) and the plan's third review, in a review that had no part in the design. Each case below
was worked with hand calculations or with ngspice on the schematic, and the table gives what became of it.
The plan's rows R3-1 and R3-5 follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 52

   * - ID
     - failing case
     - severity
     - status
   * - C16-1
     - The plan keeps today's NDAC fault patches with the tile sign-off. Under the half-width patch the
       tile of separate outputs gives 41.8 uA (tt) and 39.8 uA (ss) at full scale on the schematic, but
       tile_compliance_n reads 1.35 % and 1.50 %, inside 2 %, and the tile set has no full-scale row, so
       the fault would fail nothing there.
     - serious
     - Mended. The project's rows tile_full_scale_n and tile_full_scale_p hold the sweep bench's I(2.5 V)
       to 0.95 to 1.05 of 15 x IREF (52.34 to 57.85 uA). Today's half-width patch must fail
       tile_full_scale_n and today's shorted upper tile_compliance_n, and the spacing cut fails drc, all
       in signoff/tiles.toml. `signoff run signoff/tiles.toml -j 2` at commit 4630761 caught all three,
       the first at 40.90 to 42.63 uA.
   * - C16-2
     - The 554 um2 basis of the NMOS budget leaves out the break dummies, which add four 1.29 um fingers
       to a row, so the NDAC was estimated at 619 to 629 um2 against 600 um2.
     - moderate
     - Not borne out. The drawn scct_ndac_compact is 579.3 um2 and scct_pdac_compact 1753.1 um2, with
       every break dummy (doc/tiles.rst, Figures).
   * - C16-3
     - The check told a lower pair by a rail column between two active fingers. A row drawn as one
       diffusion, with each break as two rail-gated fingers about a rail column and no dummy at either
       end, is clean in DRC and LVS, and the check took it for a lower pair and passed it.
     - moderate
     - Mended. A device is a lower pair only if every one of its fingers has a side on the rail, as the
       lower devices' sources are. Any finger between a drain and an inner node makes it a diffusion of
       upper devices, held to the end rule. tests/test_compact.py holds the review's case.
   * - C16-4
     - The lower pairs carry no dummy fingers, against the plan's "every diffusion end". At 0.3 um
       apart the pairs at the ends of a sub-row face open field while the others face a gate 0.88 um
       away, which touches 2 of the 4 lower devices of branch 2.
     - moderate
     - Mended in part. Where the row allows it (the 3- and 4-bit DACs), the pairs stand 1.875 um apart,
       so no lower device has a neighbour's gate within 2 um of its diffusion, as at the sub-row ends.
       The 5-bit NMOS rows are too short, and its pairs stand 0.3 um apart. Dummy fingers on the lower
       pairs were not drawn: with them an NMOS pair needs 9.45 um under the 5.16 um of its two units. The
       departure from "every diffusion end" stands. Every lower device has the same diffusion end and
       the same shared rail column beside it, and the lower pairs keep their centroids within the rule.
   * - C16-5
     - A centroid rule on the upper fingers alone does not see the lower devices. Swapping the two lower
       devices of a pair moves branch 2's lower centroid by 0.57 um.
     - minor
     - Mended before the review closed. The check holds each branch's lower fingers to the same 0.5 um
       rule as its upper fingers. The swapped case itself cannot be drawn by the builder, whose inner-node
       joins would cross, so the one-half case of tests/test_compact.py stands for it and fails on
       "G3 lower" too.
   * - C16-6
     - A PMOS gate lane over the second or third finger lies between the unit's two X columns, so the
       met1 join of the X columns would cross it.
     - minor
     - Mended in the builder. Each unit tries its fingers and both levels of the gap, and takes the first
       lane whose met1 keeps clear of every other net, and the build stops with an error where none does.
   * - C16-7
     - Moving the bias unit's island for the spacing cut with its wiring would leave the gap wiring off
       its X column, because the bias unit's lower device shares a pair that does not move.
     - minor
     - Mended. The patch moves the island before any wiring is drawn, so the lower pairs and the joins
       follow. DRC fails with 1 difftap.3 error and 34 diff/tap.15a errors on the channel, and LVS passes.

The review judged three departures acceptable. The LSB's island costs no area, because the bias row
sets the width, and it gives the LSB the bias unit's surroundings. The half-width fault is drawn as four
of the eight 8LSB units with both gates on VSS, because a generated multi-finger device has one finger
width and every lower pair holds one 8LSB unit. That gives exactly 0.733 of full scale and -5.09 LSB at
code 8, and `signoff run signoff/stimchan.toml --only faults -j 2` at commit 4630761 measured 0.7353 to
0.7357 and 5.09 LSB in magnitude. The shorted upper device shorts one finger of each unit, which gives
the circuit of today's fault, because both fingers share X and the drain.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - plan row
     - status
   * - R3-1
     - Met for the upper rows, in part for the lower pairs. The check groups units by branch gate net,
       holds the bias unit and the LSB as a pair about the centre and every other branch, upper and lower
       fingers apart, within 0.5 um. Every diffusion of upper devices ends in a dummy finger that the
       netlist writes as an off device, and LVS counts it. Rule-check cases in tests/test_compact.py: the
       clean DACs pass, the eight 8LSB units in one half fail, an end dummy finger deleted fails, a dummy
       with a floating outer column fails, and a truncated or garbled GDS fails. The channel passes LVS.
       The lower pairs carry no dummy fingers (C16-4).
   * - R3-5
     - Met. The channel's faults are tests/faults/compact_half_width_8lsb.patch (two entries),
       compact_shorted_upper.patch and compact_diffusion_spacing_cut.patch, each caught by
       `signoff run signoff/stimchan.toml --only faults -j 2` at commit 4630761. Today's three patches
       stay with the tile sign-off (C16-1).

`sikra check` passes the compact NDAC under the half-width patch, because a finger whose gate is on the
rail in the middle of a diffusion is read as an off device, not as a unit, and the rule has no case for
it.

Review of the grouped cells
---------------------------

The grouped cells (the switch row, the shifter bank and the detector), their builder, the rule check's
change and the five-part floorplan were read against the architecture of sikra-tile (Channel circuit,
Floorplan, Budgets, Primitive compiler, Verification) and the work order, in a review that had no part in
the design, at commit ad7afb4, before the block router and the benches were moved over. Each case below
was shown by a run, and the table gives what became of it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 52

   * - ID
     - failing case
     - severity
     - status
   * - C17-1
     - At commit ad7afb4 the cell benches, signoff/tiles.toml, benches/cells_sim.toml and
       benches/crossings.toml still named the nine small cells, which `sikra build cells` no longer
       built, so the grouped cells had no drc, lvs or bench in any configuration, and the tile sign-off
       errored from a clean build.
     - serious
     - Mended. The benches instance the grouped cells, one instance for each condition, and the three
       configurations list them (doc/cells.rst, Testbenches). `signoff run signoff/tiles.toml -j 3` at
       commit 0257b62 passed drc, lvs and pex on all 23 cells, met all 21 rows and caught its 4 faults,
       and ended open on the rival's goals only.
   * - C17-2
     - The switch row misses its 420 um2 budget at 437.1 um2.
     - minor
     - Stands, and is recorded in doc/stimchan.rst (Area). The channel meets its area row at 4884.2 um2.
   * - C17-3
     - An upright device that no track can reach was refused with a message that named its gate net, not
       the cause (a PMOS 2/0.5 um drawn upright).
     - minor
     - Mended. An upright device whose gate contact is shorter than a via pad and a track pitch is
       refused with its name and its L. tests/test_layout.py holds the case.
   * - C17-4
     - The interlock-bypassed patch still reached the switch row through the interlock's description,
       but its header gave the figures of the old channel, which at commit ad7afb4 did not route.
     - minor
     - Mended. The header names the switch row and gives the figures of the faults check of
       `signoff run signoff/stimchan.toml -j 4` at commit ecc6828, 55.33 to 55.34 uA from VDD.

The review also ran these cases, which held: the netlist of the new channel against the old one in
netgen at 3, 4 and 5 bits (the circuits matched, 96 devices and 66 nets at 4 bits); drc and lvs of the
grouped cells at 3, 4 and 5 bits; the compiler's rule check on every cell and tile; the unrouted floorplan
at 3, 4 and 5 bits in drc; the VLOW well at least 2.41 um from any VDD well in the floorplan; the
extracted detector's threshold and re-arm at tt, ss, ff and the six crossings; the extracted shifter bank
at fs and sf at 0 C and 1.62 V, every output flipping both ways; the extracted switch row's code switches
and interlock at tt; the safety bench on the schematic at tt, ss and ff; a rule-check case with an
unconnected p+ ring round the whole switch row (passes, every device still inside its own ring) and the
same with the n+ ring of the VDD band cut (fails); and eight builder inputs beyond the channel's cells
(an upright NMOS, an upright PMOS diode, VLOW and VDD wells with NMOS between, rows 0 and 2 only, a
five-finger 40 um PMOS beside a 0.42/8 NMOS, source and drain both on VSS, fourteen nets over 0.42 um
devices, and a net from the VLOW band to the VDD band), each clean in drc, lvs and the rule check.

The review noted that the grouped cells' met3 columns leave room over them for only four to six
horizontal met3 wires, so the block crosses them mostly on met4. The block router then written blocks a
met3 node only near a part's own met3, and the channel routes with it.

