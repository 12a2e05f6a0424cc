# Test cases

The files of the first table were written by the project's own benches from the extracted 4-bit channel
at tt. The first two were written in the `signoff run signoff/stimchan.toml` of 2026-12-22 that first
measured the pulse, compliance and safety rows, and are kept as they were written. The last two hold only
the name = number lines of their ngspice logs, unchanged.

| file | written by |
|---|---|
| pulse_tt_code15.txt | benches/pulse.sp at code 15, the ngspice log (run.log) |
| compliance_tt/compliance_cathodic.txt, compliance_anodic.txt | benches/compliance.sp, wrdata |
| dac_tt.txt | benches/dac.sp on the extracted channel at tt, the name = number lines of its ngspice log, from the `signoff run signoff/stimchan.toml` of `.ci/run` on a clean clone at the commit that moved the CODE-at-the-edge case into the pulse bench |
| safety_interlock_bypassed_tt.txt | benches/safety.sp at tt on the extracted channel built with tests/faults/interlock_bypassed.patch applied, the name = number lines of its ngspice log, from `signoff sim signoff/stimchan.toml safety --corner tt` at the commit that added the free start-up case |

The three cell logs below were written at tt by `signoff run signoff/tiles.toml -j 2` (signoff 1.6c) at commit
586905c, whose benches instance the grouped cells switchrow and shifterbank, on the cells extracted from the
layouts that `make tiles cells` built there (vlowgood in its new layout). They are kept as they were written, and the
comparison tests read their figures against second simulations.

| file | written by |
|---|---|
| cell_switches_tt.txt | benches/cell_switches.sp, the ngspice log (run.log) |
| cell_shifter_tt.txt | benches/cell_shifter.sp, the ngspice log (run.log) |
| cell_vlowgood_tt.txt | benches/cell_vlowgood.sp, the ngspice log (run.log) |
