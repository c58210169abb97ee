# VCO

The VCO is the resistive-input ring oscillator of the reference paper (A highly linear VCO for use in VCO-ADCs, section Ring oscillator input circuit). The input vin reaches the ring's bottom rail ctrl through R1, and R2 runs from ctrl to vss, so the ring runs on vdd minus v(ctrl). Fifteen delay cells form the ring, and two VCOs are laid out as the common-centroid pair vco_pd. The VCO is not built yet. This page holds the rules that its design and benches must meet beyond the specification's rows, and the runs behind them.

## Start-up

The ring must reach its fundamental mode from every supply ramp. A schematic study shows that a bare ring, with no start or reset input, does not (see Power-up study below): with the kit's mismatch, 4 of 24 samples powered up in the third-harmonic mode on a 100 ps supply ramp, and every one stayed there. Benches that start from the DC operating point with a kick never see this, and neither do runs without mismatch.

The VCO therefore needs a power-up bench with mismatch samples, supply ramps of 100 ps, 1 ns and 10 ns from a discharged ring, and seeded three-wavefront starts. Every run must settle in the fundamental mode within a bounded time, found by the mode finder from the order of the phase crossings. A design that fails it gets a start circuit that forces a single wavefront into the ring, and the bench is run again on it. The folded ring has such a start circuit, and its benches are described under Ring benches.

## Supply and temperature range

The specification's ranges are -40 C to 125 C and 1.14 V to 1.26 V. The tune bench, not only the shortest bench, runs at the crossings and is held to the frequency rows there (max_frequency, mid_frequency and tuning_span). A higher supply acts on the ring like a lower input, so the highest frequency comes at 1.26 V. The crossings are:

| process | resistors | supply | temperature |
| --- | --- | --- | --- |
| ff | low | 1.26 V | -40 C |
| ff | low | 1.26 V | 125 C |
| ss | high | 1.14 V | -40 C |

The extracted pair also starts at vin = 1.0 V, ss and -40 C.

## Sizing

The stage count N is chosen with the resistors in the loop. The ring current and the stage delay are fitted against the ring voltage from simulated rings, the ring voltage at vin = 0.6 V is solved from the fit with R1 and R2, and N follows from the stage delay at that voltage. A constant fitted once at one resistance does not serve, because R1 and R2 change with the noise target and set the ring current. The sizing is tested at two noise targets against simulated VCOs.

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

## Ring benches

The folded ring `ring` has a start input. While start is low, the hold cells of stages 0 and 14 pull outn of stage 0 and outp of stage 14 to vdd, which fixes stage 0 and turns the ring into a chain, so every wavefront leaves it within 15 stage delays. When start rises to vdd, the ring runs with the single wavefront that the hold leaves. The benches connect the ring's phases to plain nodes p0 to p29, each loaded with 12 fF, the load of two sampler inputs.

| bench | deck | stimulus | figures |
| --- | --- | --- | --- |
| ring | tb/ring.sp | ideal source on ctrl at vdd minus vring, for vring of 1.2, 0.9 and 0.7 V; operating point with start low, start released at 1 ns | f_mhz, idd_ua, wavefronts, mode_f_mhz, phase_spacing_pct |
| powerup | tb/powerup.sp | supply ramped in 100 ps, 1 ns or 10 ns from a discharged ring, start released after the hold | wavefronts, mode_f_mhz |
| powerup_seeded | tb/powerup_seeded.sp | supply up, three wavefronts set by .ic, start released after the hold | wavefronts, mode_f_mhz |

In the power-up benches, ctrl is fed from vin (0.6 V and 1.0 V) through R1 = 1.333 kohm, and R2 = 0.667 kohm runs from ctrl to vss. The hold lasts two period bounds after the end of the ramp, which is 32 ns at vin = 0.6 V and 52 ns at vin = 1.0 V, about four times the 15 stage delays that the extracted ring needs to clear at tt and vin = 1.0 V. The seeded start sets the phases in runs of five at vdd and five at the unloaded ctrl level, which places three wavefronts ten phases apart. The operating point holds them, and they are let go at the start of the transient. When the hold is cut to 1 ps, every seeded run stays in the three-wavefront mode, so the bench tells a trapped ring from a good one.

Every run has two transients. The coarse one, with a step of a hundredth of a period bound, finds the period from the second and third rising crossings of p0 minus p15 after the release. The measured run then lasts a whole number of periods after the release, 8 in the ring bench and 6 in the power-up benches, with a step of one nine-hundredth of the period in the ring bench and one six-hundredth in the power-up benches. The period bound is 4 ns times vring / (vring - 0.5 V)^2, which is about 1.5 times the period of the schematic ring at ss and 1.1 times that of the extracted ring. The power-up benches take vring there as the ring voltage that the resistors give without ring current, so their bound is about one period of the extracted ring at tt and vin = 1.0 V. The coarse run lasts four bounds after the release and needs three crossings in that time. The step was checked at every corner and ring voltage (Transient step of the ring and power-up benches, section Check).

The ring bench lets 2 periods settle and counts the next 5. The frequency is 5 over the time between the 3rd and the 8th rising crossing of p0 minus p15 through 0.6 vring after the release, and the supply current is the mean current from vdd over the same periods. The wavefronts and the phase spacing are read by the post scripts from the last half of the record.

## Ring bench results

The figures come from the ring that `glade prim ring --stages 15 --wn 0.3 --wp 0.6 --wn-aux 0.15 --wp-aux 0.3` writes at c8b3e5a, run with the decks of b0a0cb4 through a scratch configuration equal to signoff/prims.toml but for its [library] (`signoff sim CONFIG ring -j 3`, with and without `--schematic`).

| figure, ring voltage | tt, 27 C | ss, 125 C | ff, -40 C |
| --- | --- | --- | --- |
| frequency, 1.2 V | 143.36 MHz | 109.00 MHz | 189.13 MHz |
| frequency, 0.9 V | 63.55 MHz | 49.36 MHz | 85.40 MHz |
| frequency, 0.7 V | 20.37 MHz | 16.05 MHz | 29.70 MHz |
| frequency of the schematic, 1.2 V | 193.77 MHz | 147.83 MHz | 254.36 MHz |
| frequency of the schematic, 0.9 V | 86.42 MHz | 67.34 MHz | 115.57 MHz |
| frequency of the schematic, 0.7 V | 27.92 MHz | 22.08 MHz | 40.47 MHz |
| supply current, 1.2 V | 676.6 uA | 500.7 uA | 918.6 uA |
| supply current, 0.9 V | 269.1 uA | 194.9 uA | 384.4 uA |
| supply current, 0.7 V | 74.0 uA | 51.2 uA | 120.3 uA |
| wavefronts, every ring voltage, both netlists | 1 | 1 | 1 |
| phase spacing, 1.2 V (limit 2 %) | 0.73 % | 0.70 % | 0.71 % |
| phase spacing, 0.9 V | 0.93 % | 0.93 % | 0.91 % |
| phase spacing, 0.7 V | 1.25 % | 1.21 % | 1.21 % |
| phase spacing of the schematic, worst ring voltage | 0.033 % | 0.020 % | 0.036 % |

The supply current of the schematic lies within 0.1 % of the extracted one. Most of it is drawn by the five dummy cells, whose inputs are both tied to vss: both main PMOS of each dummy conduct, and its outputs settle at 1.01 V at tt and 1.2 V ring voltage, where the auxiliary NMOS conduct as well. The operating point with start low draws 820 uA against 292 uA for a stand-in ring with the same stages and its dummies' inputs at vss and vdd, and the running stand-in drew 148.6 uA at tt and 1.2 V. The same current through R1 and R2 lowers the ring voltage of the power-up benches to 0.886 V at vin = 0.6 V and 0.796 V at vin = 1.0 V (tt), against 0.971 V and 0.851 V for the stand-in.

Every power-up run of the rows, at tt with two mismatch samples, ended with one wavefront. The extracted ring ran at 59.5 to 60.1 MHz for vin = 0.6 V and 38.4 to 38.7 MHz for vin = 1.0 V, and its schematic at 80.9 to 81.3 MHz and 52.4 to 52.8 MHz. The rows hold the power-up benches at tt only, to keep within their CPU budget, while the ring bench holds the start from the held ring at every corner. Outside CI, both power-up benches also ran on the extracted ring at ss and ff with two mismatch samples each (`signoff sim CONFIG powerup powerup_seeded -j 3 --corner ss,ff --samples 2`), and all 32 runs ended with one wavefront.

| bench | runs | CPU time, schematic | CPU time, extracted |
| --- | --- | --- | --- |
| ring | tt, ss and ff, 3 ring voltages each | 185 s | 223 s |
| powerup | tt, 2 samples, 3 ramps and 2 inputs | 197 s | 224 s |
| powerup_seeded | tt, 2 samples, 2 inputs | 68 s | 82 s |

The times are those of `signoff sim` with one ngspice thread a run and three runs at once, and they include the post scripts and the extraction. One ring run takes about 25 s and one power-up run about 20 s. The delay and rpair benches took 108 s more on the extracted cells (`signoff run signoff/prims.toml --only spec`).

## Mode finder

scripts/mode.py reads a run's phase record and gives the frequency from the crossings of p0 minus p15 over the last third of the run, with hysteresis at 20 % of the differential swing, and the mode as the number of wavefronts in the loop. A record with under 0.1 V of differential swing is reported as stopped or common mode. A record that swings but has fewer than three rising crossings in the last third is too short to measure and fails.

For the sign-off benches, `mode.py --signoff [--window FRACTION] [RECORD]` reads one record (by default phases.dat in $SIGNOFF_DIR) over its last FRACTION (a third unless given) and prints `wavefronts = N` and `mode_f_mhz = F`. A stopped or common-mode ring prints `wavefronts = 0` and no frequency, with its state on stderr. A record that cannot be read or measured prints no figure, one line on stderr and exits with 1.

The record is the text that ngspice's wrdata writes with wr_vecnames and wr_singlescale. Its header names time and v(p0) to v(p29) once each and may name other v() vectors. Every row holds one finite number for each name and ends with a newline, and time starts at or after zero and rises from row to row, which also catches a time column swapped with a phase. A missing, compressed, binary or garbled record fails with one line on stderr (`mode.py: FILE: FAULT`), no row is printed for it, and the exit status is non-zero. tests/test_powerup_mode.py checks it on synthetic records. One case is a listed miss (strict xfail):

| case | miss |
| --- | --- |
| third-harmonic mode with unequally spaced wavefronts | the frequency is off by up to 1.6 %, because the crossings are counted over the window and not over whole turns of the loop |

## Phase spacing

scripts/phase_spacing.py reads the same record and takes the mid-swing level of each phase as the mean of its highest and lowest value over the window (the last third unless `--window` gives another fraction). It finds the last whole period of p0 in the window, from one rising crossing of that level to the next, and the first rising crossing of p1, p2, up to p29 each after the one before. The 30 intervals of that chain close the period, and the figure `phase_spacing_pct` is the largest deviation of an interval from a thirtieth of the period, in % of a thirtieth. The record fails with one line on stderr and no figure when it cannot be read, when a phase swings less than 0.1 V in the window, when p0 has fewer than two rising crossings in it, or when a phase has no rising crossing between the one before it and the end of the period, as in a ring with more than one wavefront. tests/test_phase_spacing.py checks it on synthetic records, among them intervals just past and just under 2 % and a hand-worked case of one phase 3 ps late in a 6 ns period (1.5 %).
