# VCO

The VCO is the resistive-input ring oscillator of the reference paper (A highly linear VCO for use in VCO-ADCs, section Ring oscillator input circuit). The input vin reaches the ring's bottom rail ctrl through R1, and R2 runs from ctrl to vss, so the ring runs on vdd minus v(ctrl). Fifteen delay cells form the ring, and two VCOs are laid out as the common-centroid pair vco_pd. The VCO is not built yet. This page holds the rules that its design and benches must meet beyond the specification's rows, and the runs behind them.

## Start-up

The ring must reach its fundamental mode from every supply ramp. A schematic study shows that a bare ring, with no start or reset input, does not (see Power-up study below): with the kit's mismatch, 4 of 24 samples powered up in the third-harmonic mode on a 100 ps supply ramp, and every one stayed there. Benches that start from the DC operating point with a kick never see this, and neither do runs without mismatch.

The VCO therefore needs a power-up bench with mismatch samples, supply ramps of 100 ps, 1 ns and 10 ns from a discharged ring, and seeded three-wavefront starts. Every run must settle in the fundamental mode within a bounded time, found by the mode finder from the order of the phase crossings. A design that fails it gets a start circuit that forces a single wavefront into the ring, and the bench is run again on it. The folded ring has such a start circuit. Its benches, figures and power-up record are in the ring's document (Folded ring).

## Supply and temperature range

The specification's ranges are -40 C to 125 C and 1.14 V to 1.26 V. The tune bench, not only the shortest bench, runs at the crossings and is held to the frequency rows there (max_frequency, mid_frequency and tuning_span). A higher supply acts on the ring like a lower input, so the highest frequency comes at 1.26 V. The crossings are:

| process | resistors | supply | temperature |
| --- | --- | --- | --- |
| ff | low | 1.26 V | -40 C |
| ff | low | 1.26 V | 125 C |
| ss | high | 1.14 V | -40 C |

The extracted pair also starts at vin = 1.0 V, ss and -40 C.

## Sizing

The stage count N is chosen with the resistors in the loop. The ring current and the stage delay are fitted against the ring voltage from simulated rings, the ring voltage at vin = 0.6 V is solved from the fit with R1 and R2, and N follows from the stage delay at that voltage. A constant fitted once at one resistance does not serve, because R1 and R2 change with the noise target and set the ring current. `glade size` does this, and the study at 1.2 V (doc/study.md) chose the sizes from it: the delay cell at twice the 4x size, 15 stages, R1/R2 = 2 with R1 of 4 rppd unit fingers in parallel and R2 of 8. The sizing is tested at two noise targets against simulated VCOs in the `sizing` bench of signoff/prims.toml.

## Delay cell convention

The delay cell's main inverters drive outp from inp and outn from inn, so the cell inverts differentially and an odd ring closes straight. The power-up study used the other labelling (inp driving outn) with the loop closed crossed, which is the same circuit.

## Power-up study

The study ran a schematic ring of 15 delay cells at tt, 27 C, vin = 0.6 V, with ideal 1 kohm resistors for R1 and R2 and 8 fF on every phase. The decks and scripts are in study/powerup, and each run used one ngspice thread and a fixed seed (`.option seed=N`, sample 0 without mismatch).

| start | main devices (Wn/Wp, um) | samples | third-harmonic mode | fundamental (MHz) | harmonic (MHz) |
| --- | --- | --- | --- | --- | --- |
| ramp 100 ps | 0.3/0.6 | 0 to 24 | 4 | 108 to 112 | 285 to 292 |
| ramp 1 ns | 0.3/0.6 | 0 to 24 | 2 | 108 to 112 | 286 to 292 |
| ramp 10 ns | 0.3/0.6 | 0 to 10 | 2 | 108 to 111 | 288 |
| ramp 100 ps | 1.2/2.4 | 0 to 24 | 1 | 236 to 240 | 522 |
| one stage set | both | 0 to 10 each | 0 | | |
| three stages set | both | 0 to 10 each | 0 | | |
| three wavefronts set | both | 0 to 10 each | 22 of 22 | | 283 to 291, 514 to 519 |

Each row came from `python3 study/powerup/run.py --deck DECK --out FOLDER --scale S [--tramp T] --samples LIST` (powerup.sp for the ramps with T of 100p, 1n or 10n, seed_one.sp, seed_three.sp and seed_mode3.sp for the seeded starts, S of 1 or 4), followed by `python3 scripts/mode.py FOLDER/*/phases.dat`. The 1 us reruns added `--tstop 1u`. One 200 ns run costs about 18 s of CPU. Every trapped run reached the harmonic mode within 12 ns and stayed in it, two of them for 1 us. The harmonic mode runs at 2.2 to 2.6 times the fundamental. The ss and ff corners, rppd resistors, the extracted pair, samplers on the phases and transient noise were not simulated.

## Mode finder

scripts/mode.py reads a run's phase record and gives the frequency from the crossings of p0 minus p15 over the last third of the run, with hysteresis at 20 % of the differential swing, and the mode as the number of wavefronts in the loop. A record with under 0.1 V of differential swing is reported as stopped or common mode. A record that swings but has fewer than three rising crossings in the last third is too short to measure and fails.

For the sign-off benches, `mode.py --signoff [--window FRACTION] [RECORD]` reads one record (by default phases.dat in $SIGNOFF_DIR) over its last FRACTION (a third unless given) and prints `wavefronts = N` and `mode_f_mhz = F`. A stopped or common-mode ring prints `wavefronts = 0` and no frequency, with its state on stderr. A record that cannot be read or measured prints no figure, one line on stderr and exits with 1.

The record is the text that ngspice's wrdata writes with wr_vecnames and wr_singlescale. Its header names time and v(p0) to v(p29) once each and may name other v() vectors. Every row holds one finite number for each name and ends with a newline, and time starts at or after zero and rises from row to row, which also catches a time column swapped with a phase. A missing, compressed, binary or garbled record fails with one line on stderr (`mode.py: FILE: FAULT`), no row is printed for it, and the exit status is non-zero. tests/test_powerup_mode.py checks it on synthetic records. One case is a listed miss (strict xfail):

| case | miss |
| --- | --- |
| third-harmonic mode with unequally spaced wavefronts | the frequency is off by up to 1.6 %, because the crossings are counted over the window and not over whole turns of the loop |
