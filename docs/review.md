# Review table

Each finding of the design review of the plan is listed with the test or run that shows its fix and its state in this repository. A finding whose block is not built yet is open, and its block's rows stand in `signoff/pending`.

| id | finding | shown by | state |
| --- | --- | --- | --- |
| DR1 | the ring stops at the top of the input range | a sizing test of the headroom rule, the study's ratio table, the tune bench at every corner and a cold start at ss and -40 C | open: the delay cell, ring and VCO are not built |
| DR2 | a dead state after power-up at the top of the range | the descending tune bench from a supply ramp, and the crossing runs | open: the tune bench is not written |
| DR3 | R1 = R2 misses the linearity row | the study's ratio table at three corners and the linearity row | open: the study is not run |
| DR4 | pair mismatch is over budget at the first sizes | for the resistors, the even finger count: `glade prim rpair` refuses an odd count (tests `odd_fingers` in tests/cli.rs and `refused_counts` in src/prim/rpair.rs), and the centroids of A and B are equal to the nanometre (tests/rpair_geometry.rs); for the pair, the 40-sample schematic run and the pair_mismatch row | resistors: the example rpair has a sigma of 0.765 % over 40 samples at tt (`signoff run signoff/prims.toml`); pair: open |
| DR5 | each phase carries two sampler inputs | the tune bench with two sampler loads per phase, the sampler comparison run and the kickback run | open: no bench is written |
| DR6 | CI does not fit 60 minutes on a 2-core machine | the CI log, which prints the core count and the wall time of each `signoff run` | measured on 8 cores only: `.ci/run` took 40 s and `signoff run signoff/prims.toml` 6 s; not yet run on 2 cores |
| DR7 | signs and folding of the reported figures | tests of the figure script with a falling curve and with A and B in both orders | open: the figure script is not written |
| DR8 | start-up mode and measurement windows | a counter test with a common-mode waveform, and a tune run whose slowest step fits its window | open |
| DR9 | the noise rule holds only for R1 = R2 | a sizing test against a hand calculation and against .noise | open: the sizing module is not written |
| DR10 | odd stage counts put the folded ring off grid | tiler tests for odd and even N and the stage wire check | open: `Nm` has no division, and `Nm::half` and `Nm::centre` refuse an odd step count (tests in src/units/mod.rs); the tiler is not written |
| DR11 | the VCO can run faster than the sample clock | the max_frequency row of the tune bench | open |
| DR12 | the ring can settle in a harmonic mode | a test of the mode finder on a recorded harmonic-mode waveform, and the mode check in the tune and pair benches | open |
