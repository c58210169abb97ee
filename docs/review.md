# Review table

Each finding of the design review of the glade-ring architecture is listed with the test or run that shows its fix and its state in this repository. A finding whose block is not built yet is open, and its block's rows stand in `signoff/pending`.

| id | finding | shown by | state |
| --- | --- | --- | --- |
| DR1 | the ring stops at the top of the input range | the lowest ring voltage of the delay cell (row delay_cell_vring_min), a sizing test of the headroom rule, the study's ratio table, the tune bench at every corner and a cold start at ss and -40 C | open: the extracted delay_cell at its example sizes toggles within 20 ns down to 0.500 V at tt and ss and 0.475 V at ff (`signoff run signoff/prims.toml`, bench delay_vmin); the schematic of the cell (tests/cases/delay_cell_schematic.sp) needs 0.600 V at ss and -40 C (`signoff sim --schematic` of delay_vmin at that crossing, in a scratch configuration outside CI; the extracted cell was not run there), so the headroom rule asks for at least 0.7 V on the ring at vin = 1.0 V at these sizes; the ring, VCO and sizing are not built |
| DR2 | a dead state after power-up at the top of the range | the descending tune bench from a supply ramp, and the crossing runs | open: the tune bench is not written |
| DR3 | R1 = R2 misses the linearity row | the study's ratio table at three corners and the linearity row | open: the study is not run |
| DR4 | pair mismatch is over budget at the first sizes | for the resistors, the even finger count: `glade prim rpair` refuses an odd count (tests `odd_fingers` in tests/cli.rs and `refused_counts` in src/prim/rpair.rs), and the centroids of A and B are equal to the nanometre (tests/rpair_geometry.rs); for the pair, the 40-sample schematic run and the pair_mismatch row | resistors: the example rpair has a sigma of 0.765 % over 40 samples at tt (`signoff run signoff/prims.toml`); pair: open |
| DR5 | each phase carries two sampler inputs | the tune bench with two sampler loads per phase, the sampler comparison run and the kickback run | open: no bench is written |
| DR6 | CI does not fit 60 minutes on a 2-core machine | the CI log, which prints the core count and the wall time of each `signoff run` | met for the primitives: on a clean clone pinned to 2 cores, `.ci/run` took 103 s and `signoff run signoff/prims.toml` 28 s; the VCO and sampler benches, which carry most of the budget, are not written |
| DR7 | signs and folding of the reported figures | tests of the figure script with a falling curve and with A and B in both orders | open: the figure script is not written |
| DR8 | start-up mode and measurement windows | a counter test with a common-mode waveform, and a tune run whose slowest step fits its window | open |
| DR9 | the noise rule holds only for R1 = R2 | a sizing test against a hand calculation and against .noise | open: the sizing module is not written |
| DR10 | odd stage counts put the folded ring off grid | tiler tests for odd and even N and the stage wire check | open: `Nm` has no division, and `Nm::half` and `Nm::centre` refuse an odd step count (tests in src/units/mod.rs); the tiler is not written |
| DR11 | the VCO can run faster than the sample clock | the max_frequency row of the tune bench | open |
| DR12 | the ring can settle in a harmonic mode | a test of the mode finder on synthetic fundamental and harmonic records (tests/test_powerup_mode.py), the power-up bench of the VCO, and the mode check in the tune and pair benches | open: a schematic ring powered up from rest settled in the third-harmonic mode in 4 of 24 mismatch samples (docs/vco.md, Power-up study); the VCO benches are not written |

## Second review

A second reading of the architecture raised three cases. Each is kept here with the run that shows it and its state.

| id | case | shown by | state |
| --- | --- | --- | --- |
| S1 | the ring can power up in its third-harmonic mode, and no bench starts it the way silicon does | the schematic power-up study (docs/vco.md), then a power-up bench of the VCO with mismatch, fast ramps and seeded harmonic starts | held: 4 of 24 samples trapped on a 100 ps ramp; open as `glade:cell:vco` until the VCO meets the start-up rule of docs/vco.md |
| S2 | the frequency rows are never run at 1.26 V, where the ring runs fastest, nor the hardest start | the tune bench at the crossings of docs/vco.md, held to the frequency rows | not built: open as `glade:crossings:vco` |
| S3 | N is chosen without the effect of R1 and R2 on the ring current | a sizing test at two noise targets against simulated VCOs | not built: the rule stands in docs/vco.md, Sizing, and the row `glade:sizing:stages` stays open |
