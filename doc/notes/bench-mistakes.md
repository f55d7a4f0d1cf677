# Bench mistakes met while bringing up the benches

## A warning read as a failure

The settle bench at ss, 85 C stopped with "singular matrix". ngspice had printed
"Warning: singular matrix" during gmin stepping of the operating point, and the transient then
ran to its end. The failure pattern in benches/common.py matched the words alone. It now
matches error and fatal lines, time-step failures, aborted runs and missing vectors, files or
models, and a singular-matrix warning no longer voids a run.

## Start-up compared against the wrong instant

The start-up bench first compared each bias line, read 95 ns into every conversion, with the
last sample of the record. The vocm line takes the reset charge of sixteen virtual-ground nodes
in every conversion, so it is never at the same value at two phases, and tt read 1.93 us. Each
line is now compared with its value at the same phase of the last conversion, and tt reads
0.83 us.

## Shared and seeded runs of the settle bench

`signoff sim` of the settle bench at one corner also ran the yield row's twenty samples at that
corner. Single-corner checks now pass `--samples 0`. A second `main` left in settle.py by an edit
shadowed the first and would have failed every seeded run. One seeded sample run outside signoff
(ss, -20 C, seed 7) exercised the corrected path before the sign-off run.
