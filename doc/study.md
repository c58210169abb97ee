# Study at 1.2 V

The study repeats the argument of the reference paper (A highly linear VCO for use in VCO-ADCs, section Ring oscillator input circuit, Fig. 4 and equations 1 and 2) on the project's own ring at a 1.2 V supply. The ring is swept under voltage control, current control and the resistive input, the ratio R1/R2 is swept at three corners, and the VCO's sizes follow from the results. The figures below come from the runs of the section Runs, whose printouts are committed in study/records and read by study/analyse.py, which prints the tables of this page.

## Ring and bench

Every run uses `vco_ring`, the folded ring of 15 stages drawn by `glade prim ring --stages 15 --wn 2.4 --wp 4.8 --wn-aux 1.2 --wp-aux 2.4 --name vco_ring`, twice the 4x delay cell, with 12 fF on every phase for the two sampler inputs that each phase drives. The section Sizes gives the reason for this size. `signoff sim` extracts the ring from its layout unless a table says schematic. The ring is signed off in signoff/prims.toml beside the example ring.

The decks are in study/: voltage.sp (ideal source on ctrl), current.sp (ideal current sink out of ctrl), resistive.sp (ideal R1 and R2) and vco.sp (R1 and R2 of rppd unit fingers). Ideal sources and resistors appear only in these decks. Every deck holds start low through the operating point and releases it at 1 ns, except that vco.sp enters vin = 1.0 V from power-up: the supply ramps in 1 ns from a discharged ring and start is released two period bounds later. A coarse run finds the period. In vco.sp and resistive.sp the measured run then lets one period settle and counts four, with a step of a six-hundredth of the period (section Transient step), and voltage.sp and current.sp keep the ring bench's two settling and five counted periods at a nine-hundredth. Each run prints `wavefronts` from the mode finder, and a run with other than one wavefront counts as stopped. The zero-crossing counter reads every run's record again, and `counter_error_pct` is at most 0.016 % over the 982 runs of the records that print it.

In vco.sp the unit finger is rppd of 1 um by 8 um, 2125.3 ohm at tt and 27 C, and R1 and R2 are each s groups in series of p fingers in parallel, written s/p in the tables, so that their value is s/p of one finger and every ratio is a ratio of whole fingers. The parallel fingers of one group are one kit device with `m`, which is exact without mismatch. The ratio sweep holds R1 (1 + R1/R2) near 1594 ohm, a noise of 4.69 to 5.14 nV/sqrt(Hz), so that every ratio is compared at about the noise of the chosen design.

## Control modes

| control | curve | view | points | range | bow | residual of the fit | INL of a line |
| --- | --- | --- | --- | --- | --- | --- | --- |
| voltage | f against the ring voltage | schematic | 17 | 0.6 to 1.2 V | +7.71 % | 1.97 % | 6.79 % |
| voltage | f against the ring voltage | extracted | 25 | 0.6 to 1.2 V | +8.32 % | 2.10 % | 7.41 % |
| current | f against the ring current | schematic | 17 | 0.0605 to 1.02 mA | -10.50 % | 1.92 % | 8.48 % |
| current | f against the ring current | extracted | 17 | 0.0605 to 1.02 mA | -10.11 % | 1.77 % | 8.09 % |
| resistive | v(ctrl) against vin | schematic | 17 | 0.2 to 1 V | +1.63 % | 0.05 % | 1.07 % |
| resistive | v(ctrl) against vin | extracted | 17 | 0.2 to 1 V | +1.64 % | 0.05 % | 1.08 % |
| resistive | f against vin | schematic | 17 | 0.2 to 1 V | -0.06 % | 0.17 % | 0.18 % |
| resistive | f against vin | extracted | 17 | 0.2 to 1 V | +0.14 % | 0.18 % | 0.26 % |

Each curve is fitted with a second-order polynomial f = c0 + c1 x + c2 x^2. The bow is c2 (x1 - x0)^2 / 4 over the magnitude of the curve's span, the distance by which the chord of the fitted parabola lies above it at the middle of the range, so a positive bow is an upward curvature. The residual is the largest distance of a point from the parabola, and the INL of a line the largest distance from the least-squares line, both in % of the span. The resistive sweeps use R1 = 531.3 ohm and R2 = 265.7 ohm, the values of the chosen design at tt.

![control modes](study_control.png)

The paper's two curves appear with the signs it reports. Under current control the frequency bends down against the ring current (Fig. 4a), by 10.1 % of the span on the extracted ring, and under the resistive input v(ctrl) bends up against vin (Fig. 4b), by 1.6 %. The frequency against vin then bends by only +0.14 %, and its deviation from a line is 0.26 % over 17 points, against 8.1 % for current control and 7.4 % for voltage control over their ranges. The ring under voltage control bends up, because the ring voltage drives both the current and the swing, and at tt it still runs at 0.55 V, the lowest point swept, at 10.1 MHz. The paper's figures are not in the reference copy, which holds its text only, so the comparison is of the signs and the mechanism that the text gives, not of the paper's numbers.

The extracted ring runs 22 % below its schematic (208.6 MHz against 267.3 MHz at a ring voltage of 0.9 V) and draws the same current at one ring voltage within 1 %, so v(ctrl) of the resistive input is the same in both views to 1 mV, while the span is 165 MHz extracted and 207 MHz on the schematic.

## Ratio

The ratios were swept at about equal noise. R1 and R2 are written as s/p unit fingers with their ohms at tt, the headroom margin is the ring voltage at vin = 1.0 V at ss_cold_low less the 0.625 V that the rule asks for, and the worst INL is the largest nine-point deviation over tt, ss and ff.

| R1/R2 | R1 (fingers, ohm) | R2 (fingers, ohm) | noise (nV/sqrt(Hz)) | ring voltage at 1.0 V, ss_cold_low | headroom margin | worst INL, 9 points |
| --- | --- | --- | --- | --- | --- | --- |
| 0.25 | 1/2, 1062.7 | 2, 4250.7 | 4.69 | stops |  | stops |
| 0.5 | 1/2, 1062.7 | 1, 2125.3 | 5.14 | stops |  | stops |
| 0.75 | 3/7, 910.9 | 4/7, 1214.5 | 5.14 | 0.567 V | -58 mV | 2.85 % |
| 1 | 3/8, 797.0 | 3/8, 797.0 | 5.14 | 0.635 V | +10 mV | 1.54 % |
| 1.5 | 3/10, 637.6 | 1/5, 425.1 | 5.14 | 0.726 V | +101 mV | 0.59 % |
| 2 | 1/4, 531.3 | 1/8, 265.7 | 5.14 | 0.788 V | +163 mV | 0.29 % |
| 2.5 | 1/5, 425.1 | 2/25, 170.0 | 4.97 | 0.835 V | +210 mV | 0.25 % |
| 3 | 3/16, 398.5 | 1/16, 132.8 | 5.14 | 0.869 V | +244 mV | 0.28 % |
| 4 | 1/7, 303.6 | 1/28, 75.9 | 5.02 | 0.922 V | +297 mV | 0.28 % |

| R1/R2 | corner | fmid (MHz) | span (MHz) | fmax (MHz) | INL, 9 points | INL, 17 points |
| --- | --- | --- | --- | --- | --- | --- |
| 0.25 | tt | stops | | | | |
| 0.25 | ss | stops | | | | |
| 0.25 | ff | stops | | | | |
| 0.5 | tt | 79.0 | 170.3 | 176.8 | 6.18 % | 6.92 % |
| 0.5 | ss | stops | | | | |
| 0.5 | ff | 98.6 | 204.1 | 213.6 | 5.33 % | 5.98 % |
| 0.75 | tt | 110.9 | 181.7 | 207.9 | 2.85 % | 3.20 % |
| 0.75 | ss | 93.4 | 148.8 | 172.4 | 2.67 % | 3.00 % |
| 0.75 | ff | 137.8 | 217.0 | 252.6 | 2.46 % | 2.76 % |
| 1 | tt | 140.3 | 183.3 | 235.2 | 1.54 % | 1.74 % |
| 1 | ss | 116.9 | 148.5 | 193.3 | 1.38 % | 1.56 % |
| 1 | ff | 174.1 | 219.5 | 287.4 | 1.38 % | 1.55 % |
| 1.5 | tt | 190.7 | 176.2 | 279.9 | 0.58 % | 0.66 % |
| 1.5 | ss | 156.3 | 140.1 | 226.8 | 0.41 % | 0.48 % |
| 1.5 | ff | 237.4 | 213.0 | 345.3 | 0.59 % | 0.66 % |
| 2 | tt | 231.1 | 164.7 | 313.7 | 0.23 % | 0.27 % |
| 2 | ss | 187.1 | 129.0 | 251.4 | 0.18 % | 0.22 % |
| 2 | ff | 289.0 | 201.3 | 390.2 | 0.29 % | 0.33 % |
| 2.5 | tt | 266.3 | 154.8 | 343.6 | 0.11 % | 0.13 % |
| 2.5 | ss | 213.2 | 119.6 | 272.7 | 0.25 % | 0.28 % |
| 2.5 | ff | 334.7 | 191.4 | 430.7 | 0.16 % | 0.19 % |
| 3 | tt | 289.2 | 141.0 | 359.5 | 0.15 % | 0.18 % |
| 3 | ss | 230.2 | 108.1 | 283.9 | 0.28 % | 0.31 % |
| 3 | ff | 364.5 | 175.5 | 452.2 | 0.07 % | 0.08 % |
| 4 | tt | 328.8 | 121.8 | 389.4 | 0.18 % | 0.20 % |
| 4 | ss | 258.9 | 92.0 | 304.5 | 0.28 % | 0.30 % |
| 4 | ff | 417.1 | 153.5 | 493.8 | 0.08 % | 0.10 % |

The ratio with the least worst-corner deviation from the line that also keeps the headroom rule is R1/R2 = 2.5, with 0.25 % at ss. The headroom rule asks that the ring voltage at vin = 1.0 V at ss, -40 C, 1.14 V and high resistance exceed the lowest ring voltage at which the ring still runs there by 100 mV. The voltage sweep at that point (ss_cold_low) found one wavefront down to 0.525 V, at 0.29 MHz, and none at 0.5 V, so the rule asks for 0.625 V. Ratios of 0.75 and below miss it or stop, and R1/R2 = 1 keeps it by 10 mV.

![INL against the ratio](study_ratio.png)

R1 = R2, the paper's optimum at 1 V, misses the linearity row here: 1.54 % at tt against 1.5 %. The least deviation lies at R1/R2 between 2 and 3, where every corner stays between 0.07 % and 0.29 %. The difference comes from where the ring works on its voltage curve. The ring current cannot reverse, so v(ctrl) is at least vin R2 / (R1 + R2), and with R1 = R2 the ring voltage falls to 0.635 V at vin = 1.0 V at ss_cold_low and to 0.673 V at tt. There the ring is within about 100 mV of where it stops, its frequency bends up steeply against the ring voltage, and the upward bend of v(ctrl) adds to it instead of cancelling the current curve. A larger R1/R2 moves the whole input range to ring voltages of 0.79 V and above, where the frequency against the ring current bends down and the resistive input's upward bend of v(ctrl) cancels it, which is the paper's mechanism. A ring whose input range stays further from its stopping point gets its least deviation at a smaller ratio. This ring's NMOS bodies sit on vss, so their thresholds rise as ctrl rises and bring the stopping point closer. The paper gives neither its devices nor its ring voltages, so the explanation rests on this ring's curves alone and does not say why the paper's ring found R1 = R2.

The ratio of least deviation does not give the span that the sizes need at the equal noise of the sweep: at R1/R2 = 2.5 the span at ss is 119.6 MHz. Among the ratios whose fmid and span reach 120 MHz at every corner, R1/R2 = 2 has the least deviation, 0.29 % at ff, 0.04 points more than 2.5. R1/R2 = 2.5 reaches the span only with lower resistors. With R1 of 6 fingers in parallel (354.2 ohm) and R2 of 15 (141.7 ohm), 4.53 nV/sqrt(Hz), it gave 273.4 MHz, 218.2 MHz and 344.8 MHz of fmid and 160.5 MHz, 123.4 MHz and 199.3 MHz of span at tt, ss and ff, a worst deviation of 0.22 % (ss), 1.40 % at ss_cold_low, and 0.838 V at vin = 1.0 V there (records lower_x8_2.5, lower_cold_x8_2.5 and lower_headroom_x8_2.5). It draws 518 uA from vdd and 1062 uA from vin at 0.6 V at tt, against 413 uA and 615 uA for R1/R2 = 2, so the network takes 0.55 mA more for 0.07 points less deviation at the specification's corners, and R2 would be an odd number of fingers. The design therefore takes R1/R2 = 2, R1 of 4 unit fingers in parallel (531.3 ohm) and R2 of 8 (265.7 ohm), both even.

### The first sweep at the 4x size

The sweep was run first on the ring of the 4x delay cell (`--wn 1.2 --wp 2.4 --wn-aux 0.6 --wp-aux 1.2`, record names x4), at nine input levels and the same resistors.

| R1/R2 | R1 (fingers, ohm) | R2 (fingers, ohm) | noise (nV/sqrt(Hz)) | ring voltage at 1.0 V, ss_cold_low | headroom margin | worst INL, 9 points |
| --- | --- | --- | --- | --- | --- | --- |
| 0.5 | 1/2, 1062.7 | 1, 2125.3 | 5.14 | stops |  | stops |
| 1 | 3/8, 797.0 | 3/8, 797.0 | 5.14 | 0.637 V |  | 2.22 % |
| 1.5 | 3/10, 637.6 | 1/5, 425.1 | 5.14 | 0.733 V |  | 0.99 % |
| 2 | 1/4, 531.3 | 1/8, 265.7 | 5.14 | 0.797 V |  | 0.54 % |
| 3 | 3/16, 398.5 | 1/16, 132.8 | 5.14 | 0.879 V |  | 0.23 % |

| R1/R2 | corner | fmid (MHz) | span (MHz) | fmax (MHz) | INL, 9 points | INL, 17 points |
| --- | --- | --- | --- | --- | --- | --- |
| 0.5 | tt | stops | | | | |
| 0.5 | ss | stops | | | | |
| 0.5 | ff | 92.3 | 203.2 | 210.9 | 6.55 % |  |
| 1 | tt | 124.4 | 171.9 | 215.2 | 2.22 % |  |
| 1 | ss | 101.8 | 136.4 | 173.3 | 1.97 % |  |
| 1 | ff | 157.1 | 209.8 | 267.6 | 2.09 % |  |
| 1.5 | tt | 164.0 | 159.1 | 245.3 | 0.94 % |  |
| 1.5 | ss | 132.2 | 123.9 | 195.0 | 0.71 % |  |
| 1.5 | ff | 207.3 | 196.0 | 307.8 | 0.99 % |  |
| 2 | tt | 193.8 | 144.0 | 266.5 | 0.44 % |  |
| 2 | ss | 154.5 | 110.7 | 210.0 | 0.23 % |  |
| 2 | ff | 245.7 | 179.2 | 336.5 | 0.54 % |  |
| 3 | tt | 234.2 | 117.8 | 293.1 | 0.08 % |  |
| 3 | ss | 184.3 | 88.9 | 228.5 | 0.23 % |  |
| 3 | ff | 298.6 | 148.8 | 373.3 | 0.18 % |  |

The lowest running voltage of the 4x ring at ss_cold_low was not swept, so its table has no headroom margin. At the 4x size only R1/R2 = 1.5 reaches an fmid and a span of 120 MHz at ss (132.2 MHz and 123.9 MHz), and it deviates from the line by 0.99 % at ff, beyond the 0.6 % of the stretch row linearity_target. The ratios of smaller deviation leave the span short (110.7 MHz at R1/R2 = 2, 88.9 MHz at 3). At twice the 4x size R1/R2 = 2 reaches both with 187.1 MHz and 129.0 MHz at ss and deviates by at most 0.29 %, and the rings' share of the pair's mismatch falls with the device area. The delay cell was therefore widened to twice the 4x size, whose main PMOS of 4.8 um is the widest that the delay cell draws.

## Sizes

| quantity | value |
| --- | --- |
| delay cell | wn 2.4 um, wp 4.8 um, wn-aux 1.2 um, wp-aux 2.4 um, 0.13 um long, 4 main and 2 auxiliary fingers a half |
| stages | 15 (30 phases) |
| R1 | 4 unit fingers in parallel, 531.3 ohm at tt |
| R2 | 8 unit fingers in parallel, 265.7 ohm at tt |
| unit finger | rppd, 1 um by 8 um |
| input-referred noise of R1 and R2 | 5.14 nV/sqrt(Hz) at 27 C |

The chosen design was run at 17 inputs at the three corners (record ratio_x8_2) and at the six crossings of the VCO document (record crossings_x8): ff with low resistance at 1.26 V at -40 C and 125 C (ff_cold_high, ff_hot_high), ff at 125 C and 1.14 V (ff_hot_low), ss with high resistance at 1.14 V and -40 C (ss_cold_low), ss with low resistance (ss_low_res, 125 C, 1.2 V) and ff with high resistance (ff_high_res, -40 C, 1.2 V). Every run reached one wavefront, and vin = 1.0 V was entered from power-up in each.

| corner | fmid (MHz) | span (MHz) | fmax (MHz) | INL, 9 points | current at 0.6 V | from vin at 0.6 V | ring voltage at 1.0 V |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 231.1 | 164.7 | 313.7 | 0.23 % | 413 uA | 615 uA | 0.825 V |
| ss | 187.1 | 129.0 | 251.4 | 0.18 % | 337 uA | 562 uA | 0.828 V |
| ff | 289.0 | 201.3 | 390.2 | 0.29 % | 517 uA | 667 uA | 0.819 V |
| ff_cold_high | 330.0 | 200.9 | 430.0 | 0.21 % | 622 uA | 632 uA | 0.866 V |
| ff_hot_high | 342.8 | 162.5 | 422.4 | 0.63 % | 673 uA | 596 uA | 0.853 V |
| ff_hot_low | 275.9 | 167.0 | 358.8 | 0.29 % | 487 uA | 658 uA | 0.759 V |
| ss_cold_low | 138.2 | 150.7 | 217.5 | 1.86 % | 228 uA | 616 uA | 0.788 V |
| ss_low_res | 193.1 | 134.6 | 260.3 | 0.15 % | 352 uA | 703 uA | 0.834 V |
| ff_high_res | 276.4 | 189.7 | 371.6 | 0.22 % | 488 uA | 529 uA | 0.812 V |

At the worst of the corners and crossings the design gives fmid 138.2 MHz (ss_cold_low), span 129.0 MHz (ss), fmax 430.0 MHz (ff_cold_high) and a supply current of 673 uA at 0.6 V (ff_hot_high), against the sizes' 120 MHz, 120 MHz, 930 MHz and 1.0 mA. The input network draws another 529 uA to 703 uA from vin at 0.6 V, so the total of 1.03 mA at tt is above 1.0 mA, the limit of the stretch row for the current from vdd and vin together that the VCO's tune bench will carry. The nine-point deviation stays at or below 0.29 % at tt, ss and ff, where the linearity rows are judged, but reaches 0.63 % at ff_hot_high and 1.86 % at ss_cold_low. At ss_cold_low the ring runs at 0.788 V at vin = 1.0 V, where its frequency bends up most against the ring voltage. The linearity rows are judged at tt, ss and ff, and the crossings are held to the frequency rows only (VCO document, Supply and temperature range), so no row misses, but the finding is written into the row glade:crossings:vco of signoff/pending for the VCO's tune bench at the crossings. R1/R2 = 2.5 with the lower resistors gives 1.40 % there.

### Pair mismatch

Two VCOs of the chosen design, each of a `vco_ring` schematic as `glade prim ring` writes it and R1 and R2 of single rppd fingers with the kit's mismatch models, run at equal inputs of 0.6 V with 12 fF on every phase (study/pair.sp). Start is held low through the operating point and released at 1 ns, and each VCO's frequency is counted over four periods after one. `signoff sim study/study.toml pair --schematic --samples 40 -D size=x8` gave the first row (record pair_x8), and the same with `--at mm_res=0`, which runs the resistors without mismatch, the second (record pair_x8_rings).

| run | samples | sigma of mismatch_pct | mean | fmid of A and B | supply current of A and B |
| --- | --- | --- | --- | --- | --- |
| rings and resistors | 40 | 0.545 % | -0.017 % | 293.0 to 297.9 MHz | 0.410 to 0.416 mA |
| rings alone (resistors without mismatch) | 40 | 0.470 % | -0.125 % | 292.6 to 298.0 MHz | 0.410 to 0.416 mA |

The pair's sigma of 0.545 % meets the budget of 0.8 % and the rings' 0.470 % their share of 0.6 %. The resistors' share is 0.277 % as the root of the difference of the squares, which carries the scatter of two 40-sample estimates, against their share of 0.4 %. By hand, the extracted design's sensitivities from the sizing table at vin = 0.6 V are d ln f / d ln R1 = +0.29 and d ln f / d ln R2 = -0.49, and the example rpair's 0.765 % between two resistors of 12 um2 each (`signoff run signoff/prims.toml`), scaled by the inverse root of the area as Pelgrom's rule has it, gives 0.33 % for R1 (32 um2) and 0.23 % for R2 (64 um2), so the resistors of two VCOs give sqrt(2) sqrt((0.29 x 0.33)^2 + (0.49 x 0.23)^2) = 0.21 %. The two lie within a factor of 1.3 of each other.

The ring's area is 4936 um2 (vco_ring in `signoff run signoff/prims.toml`), so two such rings alone take 99 % of the pair's 10000 um2. The hold cells beside every stage take 41 % to 44 % of each row, and the redraw of the ring moves them into the delay cell's rows (DR27 of the design review). The pair's area row stays open as vco:spec:pair_area.

## Power-up at the chosen ratio

The ring's power-up benches (tb/powerup.sp and tb/powerup_seeded.sp, unchanged) ran on the study ring, drawn a second time under the name `ring` so that the benches take it as they are, through study/powerup.toml, with R1 = 531.3 ohm and R2 = 265.7 ohm of the chosen design as the benches' ideal resistors. At tt every ramp (100 ps, 1 ns, 10 ns) and the seeded three-wavefront start ran at vin = 0.6 V and 1.0 V with 4 mismatch samples each, and the seeded start ran at ss_cold_low and vin = 1.0 V with 4 samples. The benches hold start for two period bounds, 68.6 ns at ss_cold_low, which is 9.8 times 0.47/f at the 67.0 MHz found there.

| record | runs | one wavefront | frequency after the start |
| --- | --- | --- | --- |
| powerup_x8 | 24 | 24 | 148.1 to 231.6 MHz |
| powerup_x8_seeded | 8 | 8 | 148.1 to 231.6 MHz |
| powerup_x8_seeded_cold | 4 | 4 | 67.0 to 67.9 MHz |

Every run ended with one wavefront, at the frequencies of the VCO runs (231.14 MHz and 149.03 MHz at tt without mismatch).

## Sizing module

`glade size --noise D --fmid F` picks R1, R2 and N. R1 follows from the noise target and the ratio of this study, vn^2 = 4kT R1 (1 + R1/R2), as the largest drawable R1 whose noise does not exceed D, each resistor 1 to 64 unit fingers all in series or all in parallel with R1/R2 exactly 2. The ring current and the stage delay against the ring voltage come from src/sizing/vco_ring.csv, which study/fixture.py writes from the voltage sweeps of the extracted vco_ring at tt (0.55 V to 1.25 V) and at ss_cold_low (0.6 V to 1.1 V), with 12 fF on every phase. ln(I) and ln(td) are fitted with sixth-degree polynomials, which hold every point within 0.2 %. v(ctrl) is solved from (v(ctrl) - vin)/R1 + v(ctrl)/R2 = I(vdd - v(ctrl)) at vin = 0.6 V and 1.0 V at tt, and at vin = 1.0 V at ss_cold_low with the resistors at high resistance and -40 C for the headroom rule. N is the largest odd count not above 1 / (2 F td), from equation (2) with Ctot of the next stage, the stage wire and the two sampler inputs that the table's rings carry. A noise target whose R leaves the ring below the headroom limit, an fmid that even 5 stages miss and a noise below the lowest drawable pair are refused with exit code 2.

`glade size --noise 5.5n --fmid 220M` prints the design above: R1 of 4 fingers in parallel, R2 of 8, N = 15 (15.77 exact), fmid 231.2 MHz, ring voltages of 0.927 V and 0.825 V at vin = 0.6 V and 1.0 V at tt, 0.788 V at the headroom point, and 5.14 nV/sqrt(Hz). The ratio sweep's run of the same design gave 231.14 MHz and 0.927 V.

| check | where | result |
| --- | --- | --- |
| noise against 4kT R1 (1 + R1/R2) and against ngspice .noise on the resistor network | tests/test_sizing_noise.py, at 5 nV and 16 nV (parallel and series fingers) | within 0.1 % and 0.5 % |
| N against simulated VCOs at two noise targets (S3) | `sizing` bench of signoff/prims.toml: vco_ring extracted with the resistors that glade size prints for 5.5 nV at 220 MHz (4 and 8 fingers in parallel) and 8 nV at 180 MHz (2 and 4), rows sizing_stage_error_5n5 and sizing_stage_error_8n, at most 1 stage | 0.0099 and 0.0026 stages (`.ci/run` on a clean clone at 9854953): simulated 231.15 MHz and 194.85 MHz against predicted N_exact of 15.77 and 16.24 |
| headroom rule, a target just inside and one just outside | `headroom_just_either_side` in src/sizing/mod.rs | the outside one is refused with the ring voltage it leaves |
| fmid out of reach, just inside and just outside 5 stages | `fmid_above_reach` in src/sizing/mod.rs | refused with the highest fmid |

The bench's simulated N is 15 f_sim / F, since f is inversely proportional to N at one ring voltage, and it is held to the predicted N_exact.

## Transient step

| corner | steps a period | fmid (MHz) | INL, 9 points | fmid moved | INL moved |
| --- | --- | --- | --- | --- | --- |
| tt | 300 | 230.93 | 0.226 % | |  |
| tt | 600 | 231.14 | 0.226 % | +0.091 % | +0.000 points |
| tt | 1200 | 231.20 | 0.224 % | +0.026 % | -0.002 points |
| ss | 300 | 186.92 | 0.181 % | |  |
| ss | 600 | 187.09 | 0.185 % | +0.091 % | +0.004 points |
| ss | 1200 | 187.13 | 0.186 % | +0.021 % | +0.001 points |
| ff | 300 | 288.74 | 0.293 % | |  |
| ff | 600 | 288.97 | 0.292 % | +0.080 % | -0.001 points |
| ff | 1200 | 289.04 | 0.293 % | +0.024 % | +0.001 points |

Halving the step from a three-hundredth of the period to a six-hundredth moved fmid by 0.08 % to 0.09 %, more than the 0.05 % that the check allows, and halving it again moved fmid by at most 0.026 % and the nine-point deviation by at most 0.002 points of span. vco.sp, resistive.sp and pair.sp therefore take a six-hundredth of the period (`steps = 600`), the coarsest step that the check allows, and voltage.sp and current.sp keep the nine-hundredth of the ring bench, which the ring's own check chose (Transient step of the ring and power-up benches). The check ran the chosen design's nine levels at tt, ss and ff (record step_x8) with an earlier form of vco.sp that entered every level from power-up and was not committed. The committed deck, which starts every level below 1.0 V from the operating point, gave the same 231.14 MHz at tt and vin = 0.6 V (record ratio_x8_2).

One level at tt and vin = 0.6 V cost 81.6 CPU-s in `signoff sim -j 1` at 600 steps and 132.3 CPU-s at 1200 steps (record cost_x8). The measured run lasts 31.3 ns, so its 600 steps a period cost about 1.6 CPU-s per simulated ns at a 7.2 ps step, taking the cost as proportional to the step count. The rest, about 31 CPU-s, is the extraction and the coarse run.

## Measurement

scripts/counter.py counts the rising crossings of p[0] minus p[15] in a run's wrdata record, with hysteresis at 0.6 of the half swing, and gives the frequency over whole counted periods. A differential swing under 0.1 V fails, named as a common-mode oscillation when p[0] or p[15] swings alone and as stopped otherwise, and so do fewer whole periods than asked (four unless `--periods` says otherwise) and a missing or garbled record. The ring bench of signoff/prims.toml holds it to the deck's .meas frequency of the same run within 0.5 % (row ring_counter_agreement). tests/test_counter.py covers it on synthetic records and on an ngspice run of two sine sources.

scripts/inl.py fits the least-squares line through a tuning curve and gives span_mhz (the magnitude of f at the lowest input minus f at the highest), inl_pct (the largest deviation in % of the span's magnitude), fmid_mhz and fmax_mhz. tests/test_inl.py holds it to a parabola worked by hand, a falling curve, a case just past and just under 1.5 % and garbled inputs.

## Runs

Every record is the printout of one `signoff sim`, with its command on its first line, made by the targets of study/study.mk (`make study-cells`, then `make study-control study-ratio-x8 study-ratio-x4 study-crossings study-pair study-powerup study-lower`) at e27ba25 and the commits before it that changed no deck, outside CI. `python3 study/analyse.py control|ratio_x8|ratio_x4|step` prints the tables and `python3 study/plot.py` draws the two plots, which need matplotlib.

| record | runs |
| --- | --- |
| voltage_x8_tt, voltage_x8_tt_schematic, voltage_x8_ss_cold_low | voltage control at 29, 17 and 27 ring voltages |
| current_x8_tt, current_x8_tt_schematic | current control at 17 currents |
| resistive_x8_tt, resistive_x8_tt_schematic | ideal R1 and R2 at 17 inputs |
| ratio_x8_R, headroom_x8_R | vco.sp at 17 inputs at tt, ss and ff, and at vin = 1.0 V at ss_cold_low, for each ratio R |
| ratio_x4_R, headroom_x4_R | the same at nine inputs on the 4x ring |
| lower_x8_2.5, lower_headroom_x8_2.5 | R1/R2 = 2.5 with R1 of 6 fingers in parallel |
| crossings_x8 | the chosen design at the six crossings |
| pair_x8, pair_x8_rings | the pair on the schematic, 40 mismatch samples, with and without resistor mismatch |
| powerup_x8, powerup_x8_seeded, powerup_x8_seeded_cold | the ring's power-up benches with the chosen resistors |
| step_x8, cost_x8 | the transient step check and the timing |
