# sikra-tile

sikra-tile is a Python library that compiles compact analog layout primitives for the SKY130 5 V devices
(`nfet_g5v0d10v5` and `pfet_g5v0d10v5`) and tiles them into blocks. Each tile is drawn from source: the unit
devices come from Magic's sky130 device generators, klayout.db places and routes them on met1 and met2 and
draws a closed guard ring, and the netlister writes the tile's SPICE subcircuit from the same description,
never from the layout.

The tile set holds the self-cascode (SCCT) current mirrors 1:1 to 1:8, the 4-bit SCCT DACs `scct_ndac`
and `scct_pdac` of both devices, and their compact forms `scct_ndac_compact` and `scct_pdac_compact`, whose
branches share one output. The compact DACs are the current sources of `stimchan`, a 4-bit biphasic
current-stimulator channel for a retinal implant. The channel's smaller circuits (level shifters, code and
polarity switches, discharge gate, VLOW-good detector and interlock) are described at transistor level and
drawn as three grouped cells, `switchrow`, `shifterbank` and `vlowgood`, in which the circuits stand as
slices across shared wells and guard rings. They are signed off with the tiles.

## Set-up and use

The project needs the tools below on PATH, and PDK_ROOT pointing at a folder that holds sky130A.

| tool | use |
|---|---|
| Magic 8.3 | unit devices, extraction for LVS and parasitics |
| KLayout | DRC deck, and the klayout Python module for placement and routing |
| Netgen | LVS |
| ngspice | benches |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's rows over corners |
| Python 3.11 or newer, make | the library and its tests |

The make targets below do all the set-up on a fresh machine and run the work. Each makes the virtual
environment `.venv` with the package and its test extras first.

    make signoff    # build every tile, cell and the channel from source and sign them off
    make rulecheck  # build the tiles and cells and run the compiler's own layout rules on them
    make test       # run the tests
    make sizing     # the sizing study of the DAC units (ngspice, not part of CI)

`make sizing` rewrites the committed doc/sizing.csv, whose first line names the command, and leaves it
unchanged while the units keep their sizes. It runs three ngspice at once and took 22 s to 33 s at commit
1173fac and after, on an 8-core machine.

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending`, which lists what is not built or not met yet.

### Tiles

A single tile is compiled with

    .venv/bin/sikra prim mirror --style scct --dev nfet_g5v0d10v5 --ratio 1:8 --dummies 1

which writes `build/gds/scct_n_1to8.gds` and `build/netlist/scct_n_1to8.spice`, both or neither. The ratio
lists the output branches in units, and every tile also holds one diode-connected bias unit, so `--ratio 1:8`
has ten units. `--ratio 1:2:4:8` builds the 4-bit DAC, whose branches each have their own gate port. It is
named `scct_ndac` for `nfet_g5v0d10v5` and `scct_pdac` for `pfet_g5v0d10v5`. `--join-outputs` joins every
branch's drain into one port, OUT, and draws the compact DAC (`scct_ndac_compact`), in which neighbouring
units share a drain column and every diffusion of output devices ends in a dummy finger (doc/tiles.rst,
Compact DAC). `--name` gives another cell
name, which must be a plain identifier. `--netlist-only` writes the netlist alone, so `--dummies`, which
shapes only the layout, is refused beside it. `sikra build tiles` and `sikra build cells` build the whole
sets (the tiles, and the three grouped cells of the 4-bit channel), and take `--netlist-only` too.

`sikra prim ring --around FILE.gds --kind pwell` (or `nwell`) draws a guard ring around the top cell of a GDS
file of NMOS (or PMOS) devices and writes FILE_ring.gds beside it, or the file given by `--out`. The input is
rewritten only with `--in-place`. A kind that does not match the devices inside is refused.

`sikra check FILE.gds ...` checks the guard ring, the dummy row ends and the common centroid of the device
tiles and cells in finished GDS files. `make rulecheck` runs it on every tile and cell, but not on the
channel's own GDS: the channel places copies of its parts without their pin labels, so the check cannot name
the nets of their rings there and reports each ring as tied to an unlabelled net. The parts are checked in
their own files instead, and the channel's layout is held by DRC and LVS in sign-off.

`sikra render FILE.gds FILE.png` draws a picture of a built layout. doc/tiles.rst describes the tiles,
doc/sizing.rst the choice of unit sizes, doc/cells.rst the cells and doc/stimchan.rst the channel.

### The channel

`sikra build cells` draws the channel's cells, and

    .venv/bin/sikra block stimchan --bits 4

builds its parts and draws and routes the whole channel into build/gds/stimchan.gds beside its netlist
build/netlist/stimchan.spice. The five parts (the two compact DACs and the three grouped cells) stand 2 um
apart, the nets run on met3 and met4 over them, and every port has a pin on the block's outline, the
supplies on both sides. `--bits` takes 3 to 5, and a channel of 3 or 5 bits is written as stimchan3 or
stimchan5 beside the 4-bit views. Only the 4-bit channel is signed off and has benches. 6 bits is refused
before anything is written, because the tile builder cannot fit the 6-bit DAC's drain tracks in its unit.

`--iref` and `--load` set the reference current and the electrode that `sikra sim` runs the benches with,
such as `--iref 2u --load rc:10k,100n` (10 kOhm in series with 100 nF). They are written beside the netlist
in build/netlist/stimchan.bench.toml and change neither the layout nor the netlist. A value takes SPICE's
prefixes and may end in its unit (2u, 2uA, 10k, 10kOhm, 100n, 100nF), and a bare number is in amperes, ohms
or farads. The reference must lie from 0.1 uA to 100 uA, the resistance from 100 Ohm to 10 MOhm and the
capacitance from 1 nF to 10 uF. `signoff run` always uses the specification's 3.673 uA and 30 kOhm with
100 nF, which the decks hold as their defaults.

The channel's benches run outside sign-off with

    .venv/bin/sikra sim stimchan --corners tt,ss,ff -j 2

which calls `signoff sim` once for each bench of signoff/stimchan.toml (runs in build/signoff/stimchan.sim.BENCH).
It prints the reference and electrode used, then every row's figure at each corner beside its limit and the
row's status, and writes the DNL, compliance and pulse plots into build/plots. `sikra sim` takes its own
`--iref` and `--load` in place of the block's, and `--schematic` runs on the netlist without parasitics. The
limits stay the specification's whatever the settings. While a bench runs, the runs finished out of those
expected are printed at most every 20 s. At commit 89e60aa, pinned to two cores of an 8-core machine
(`taskset -c 6,7`), the command above took 3 min 16 s (run then with `--mc 0 --seed 7`; a seed without
samples is now refused, as it draws nothing).

With `--mc N`, signoff draws N mismatch samples at each corner. A second table then gives, for each row and
condition that the samples bear on, the unit, the limit, the mean, sigma and extremes over the samples, the
count of samples outside the limit, and what signoff judges (each sample, or a statistic such as mean plus
and minus 3 sigma). A row can be met at the nominal run while samples fall outside its limit.
`sikra sim stimchan --corners tt --mc 40 --seed 7 -j 2` makes 207 runs and took 18 min 44 s at commit
522ab0b, with `signoff sim` on two cores of the same machine while other runs shared it.

`sikra signoff stimchan` runs `signoff run signoff/stimchan.toml` with any further arguments, such as
`--only drc`, and gives back its output and exit status unchanged.

A bad value, a missing input or a folder that cannot be written gives a one-line error and exit status 2.
A refused call writes nothing, and a tile or block whose build fails leaves its earlier views as they were.

### Not built yet

- The high-swing cascode rival (`--style hsccm`, cells hsccm_ndac and hsccm_pdac) is refused as an unknown
  style. Its rows and the area ratios of the tile goals wait for it.
- `make views` (the xschem symbol, LEF abstract, Verilog-A model and datasheet of each signed-off block) does
  not exist yet.
- The residual sample-and-hold `residual_sh` is not built. Its rows stand in signoff/pending.
- The channel misses its OUT range rows at code 15, and at code 1 when the phase inputs switch in 1 ns, as
  signoff/pending records. It meets its area row at 4884 um2 and misses the 4000 um2 stretch row.
- The calibrated channel `stimchan_cal` and the sign-off of the 3- and 5-bit channels
  (signoff/stimchan_widths.toml) are not built. Their rows stand in signoff/pending.

## Layout

| path | contents |
|---|---|
| sikra/ | the library: kit access (kit.py), Magic driver (magic.py), device and view helpers (geometry.py), guard ring (ring.py), netlister (netlist.py), rule check (rulecheck.py), sizing study, bench runs and plots, command line, and for each level its description and its layout builder side by side |
| sikra/tile.py, tile_layout.py, tile_compact.py, placement.py | the mirror and DAC tiles: units and nets, the common-centroid placement, the layout of the tiles of separate outputs and of the compact DACs |
| sikra/cell.py, cell_layout.py | cells of transistors, and grouped cells of slices: the description, and the builder that draws devices in bands with one ring each |
| sikra/block_description.py, block_layout.py | blocks of tiles and cells: the description with its netlist, and the layout that places the parts and routes the nets on met3 and met4 |
| sikra/prims/cells.py, sikra/blocks/stimchan.py | the channel's cells and the channel itself |
| benches/ | ngspice decks, one for each bench, and configurations for `signoff sim` outside sign-off (cells_sim.toml, and crossings.toml and stimchan_crossings.toml, which share crossing_corners.toml) |
| signoff/ | sign-off configurations, the copies of the locked limits, and the pending list |
| doc/ | reference manual and the design review table |
| tests/ | pytest; cases/ for inputs written here and faults/ for the planted-bug patches (no test uses files from elsewhere, so there is no fixtures/) |
| .ci/run | the CI script: install, build, rule check, test, sign off, print the pending list |

GDS, waveforms and extraction output are never committed. Everything under `build/` is made again by
`make signoff`.
