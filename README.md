# sikra-tile

sikra-tile is a Python library that compiles compact analog layout primitives for the SKY130 5 V devices
(`nfet_g5v0d10v5` and `pfet_g5v0d10v5`) and tiles them into blocks. Each tile is drawn from source: the unit
devices come from Magic's sky130 device generators, klayout.db places and routes them on met1 and met2 and
draws a closed guard ring, and the netlister writes the tile's SPICE subcircuit from the same description,
never from the layout.

The tile set holds the self-cascode (SCCT) current mirrors 1:1 to 1:8 and the 4-bit SCCT DACs `scct_ndac`
and `scct_pdac` of both devices. The DACs are the current sources of `stimchan`, a 4-bit biphasic
current-stimulator channel for a retinal implant. The channel's smaller cells (level shifters, code and
polarity switches, discharge gate, VLOW-good detector and interlock) are drawn by the same compiler from
transistor-level descriptions and signed off with the tiles.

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

Two commands do all the set-up on a fresh machine and run the work. Both make the virtual environment
`.venv` with the package and its test extras first.

    make signoff    # build every tile and cell from source and sign them off
    make rulecheck  # build them and run the compiler's own layout rules on them
    make test       # run the tests
    make sizing     # the sizing study of the DAC units (ngspice, about 30 s; not part of CI)

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing
item stands in `signoff/pending`, which lists what is not built or not met yet.

A single tile is compiled with

    .venv/bin/sikra prim mirror --style scct --dev nfet_g5v0d10v5 --ratio 1:8 --dummies 1

which writes `build/gds/scct_n_1to8.gds` and `build/netlist/scct_n_1to8.spice`. The ratio lists the output
branches in units, and every tile also holds one diode-connected bias unit, so `--ratio 1:8` has ten units.
`--ratio 1:2:4:8` builds the DAC, whose branches each have their own gate port. `sikra prim ring --around
FILE.gds --kind pwell` (or `nwell`) draws a guard ring around the top cell of a GDS file of NMOS (or PMOS)
devices and writes FILE_ring.gds beside it, or the file given by `--out`. The input is rewritten only with
`--in-place`. `sikra check FILE.gds ...` checks the guard ring, the dummy row ends and the common centroid
of the device tiles in finished GDS files. `sikra build cells` draws the channel's cells, and `sikra block stimchan --bits 4` builds them and draws
and routes the whole channel into build/gds/stimchan.gds beside its netlist. `--bits` takes 3 to 5, and a
channel of 3 or 5 bits is written as stimchan3 or stimchan5 beside the 4-bit views. `sikra render FILE.gds
FILE.png` draws a picture of a built layout. doc/tiles.rst describes the
tiles, doc/sizing.rst the choice of unit sizes, doc/cells.rst the cells and doc/stimchan.rst the channel.

The channel's benches run outside sign-off with

    .venv/bin/sikra sim stimchan --corners tt,ss,ff --mc 0 --seed 7 -j 3

which calls `signoff sim` once for each bench of signoff/stimchan.toml (runs in build/signoff/stimchan.sim.BENCH),
prints every row's figure at each corner beside its limit and status, and writes the DNL, compliance and pulse
plots into build/plots. It takes about 45 s on three cores. With `--mc N` signoff draws N mismatch samples of
every bench at each corner, and the mean, sigma and extremes of each figure over the samples are printed too
(about 7 minutes for `--corners tt --mc 40`). `sikra signoff stimchan` runs `signoff run signoff/stimchan.toml`
with any further arguments, such as `--only drc`, and gives back its output and exit status unchanged.

## Layout

| path | contents |
|---|---|
| sikra/ | the library: kit access, Magic driver, placement, routing, ring, netlister, tiles, cell descriptions and their layout builder, rule check, sizing study, bench runs and plots, command line |
| benches/ | ngspice decks, one for each bench, and configurations for `signoff sim` outside sign-off (cells_sim.toml, and crossings.toml and stimchan_crossings.toml, which share crossing_corners.toml) |
| signoff/ | sign-off configurations, the copies of the locked limits, and the pending list |
| doc/ | reference manual and the design review table |
| tests/ | pytest; cases/ for inputs written here and faults/ for the planted-bug patches (no test uses files from elsewhere, so there is no fixtures/) |
| .ci/run | the CI script: install, build, rule check, test, sign off, print the pending list |

GDS, waveforms and extraction output are never committed. Everything under `build/` is made again by
`make signoff`.
