# Test cases

The files here were written by the project's own benches. The first two come from the extracted 4-bit channel at
tt, in `signoff run signoff/stimchan.toml` of 2026-12-22 (the run that first measured the pulse,
compliance and safety rows). They are kept as they were written.

| file | written by |
|---|---|
| pulse_tt_code15.txt | benches/pulse.sp at code 15, the ngspice log (run.log) |
| compliance_tt/compliance_cathodic.txt, compliance_anodic.txt | benches/compliance.sp, wrdata |

The three cell logs below were written by `signoff run signoff/tiles.toml` (signoff 1.6c) of 2026-12-22 on the
extracted cells at tt, the first run whose decks print raw currents for the sikra.measure posts. They are kept as
they were written, and the comparison tests read their figures against second simulations.

| file | written by |
|---|---|
| cell_switches_tt.txt | benches/cell_switches.sp, the ngspice log (run.log) |
| cell_shifter_tt.txt | benches/cell_shifter.sp, the ngspice log (run.log) |
| cell_vlowgood_tt.txt | benches/cell_vlowgood.sp, the ngspice log (run.log) |
