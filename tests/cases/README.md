# Test cases

The files here were written by the project's own benches, from the extracted 4-bit channel at
tt, in `signoff run signoff/stimchan.toml` of 2026-12-22 (the run that first measured the pulse,
compliance and safety rows). They are kept as they were written.

| file | written by |
|---|---|
| pulse_tt_code15.txt | benches/pulse.sp at code 15, the ngspice log (run.log) |
| compliance_tt/compliance_cathodic.txt, compliance_anodic.txt | benches/compliance.sp, wrdata |
