# Folded ring

The ring is the oscillator of the VCO: N delay cells in a loop, N odd, each cell inverting differentially, so the loop closes straight. `glade prim ring --stages 15 --wn 0.3 --wp 0.6 --wn-aux 0.15 --wp-aux 0.3` draws the example ring, which signoff/prims.toml holds as `ring`. The stage count runs from 5 to 31. An even count is refused, because an even ring closes crossed and may latch, until a bench shows that it cannot.

## Ports

| port | direction | meaning |
| --- | --- | --- |
| p[0] to p[2N-1] | out | phases, numbered in the order of their rising edges, one stage delay apart |
| start | in | low holds the ring with one wavefront in it, high lets it run |
| vdd | supply | 1.2 V, on Metal1 between the rows |
| ctrl | supply | bottom rail of every delay cell, on a Metal4 strap from the middle of each row |
| vss | ground | substrate and NMOS bodies, on Metal4 straps at both ends |

Stage s drives p[s] and p[s+N]. Its outp is p[s] for even s and p[s+N] for odd s.

## Circuit

Each stage is a delay cell (the cell of the reference paper, drawn as `ring_delay`) and a hold cell (`ring_hold`) beside its outputs. The hold cell holds two PMOS, each from vdd to one output, each twice the main PMOS width in twice its fingers. Their gates are tied to vdd in every stage except two: the PMOS on outp of stage N-1 and the one on outn of stage 0 have their gates on start. While start is low these two hold outp(N-1) and outn(0) high against the main NMOS that would pull them low. The loop is then broken at stage 0, every other stage settles to the state that its inputs give, and the one place where outputs and inputs disagree is a single wavefront waiting at stage 0. When start rises the two devices turn off, and that wavefront runs around the loop alone. Every stage carries the same hold cell, so every phase sees the same drain capacitance, and the gates of the tied devices sit at vdd, as start does while the ring runs.

Plain ngspice runs of a stand-in schematic with 12 fF on every phase (not kept) found the ring still with start low at 0 V and 0.5 V on ctrl, and in the fundamental mode after start rose, also from three seeded wavefronts at vin = 1.0 V through 1.333 kohm and 0.667 kohm. With hold devices only as wide as the main PMOS the held nodes sat near mid-rail at a 1.2 V ring voltage, which is why they are twice as wide.

Start must stay low for a time after the supply is up; the power-up record below gives it.

## Layout

The ring has two facing rows. The lower row is placed as drawn, with the signal running left to right; the upper row is the same drawing turned by 180 degrees, with the signal running right to left, and the vdd rails of the two rows face each other across a 2 um channel. The rows hold stages 0 to (N-1)/2 and (N+1)/2 to N-1. The upper row, one stage shorter, is padded with a dummy at the fold and shifted by half a cell pitch, which keeps the fold and the return as short as each other. Every row ends in a dummy delay cell with its hold cell, its inp tied to vss and its inn to vdd, so that every stage has the same neighbours and the dummies' outputs rest apart. Cells of a row sit one pitch apart with a 2.62 um gap, which holds the stage wires.

Every stage wire has the same drawn length, layers and cuts: a Metal2 step from the output pin to a Via2, a Metal3 leg, a Metal2 run, a Metal3 leg and a Metal2 step into the next input, with four Via2 cuts. Wires inside a row are U shapes below their row. The fold (last stage of the lower row to the first of the upper) and the return (last of the upper row to stage 0) cross the channel, where their Metal2 runs lie in its middle, over a micrometre from the cells' drain landings. The wires differ in shape but not in length: the U depth is set so that every wire has the length of the fold. The outn wire of a stage is offset from its outp wire so that the two wires of a stage couple alike inside a row and across the channel.

ctrl carries the whole ring current. A via stack in the hold cell of a middle stage of each row joins the row's ctrl rail to a Metal4 strap, narrow over the cells, where it passes between the hold's drain straps, and 1 um wide across the channel. The two rows' vdd rails are joined by Metal1 across the channel between the return and the fold. start reaches the two held stages on Metal2 outside the rows, away from every stage wire, and the two tracks meet on Metal3 beyond the left end.

## Benches

The benches connect the ring's phases to plain nodes p0 to p29, each loaded with 12 fF, the load of two sampler inputs.

| bench | deck | stimulus | figures |
| --- | --- | --- | --- |
| ring | tb/ring.sp | ideal source on ctrl at vdd minus vring, for vring of 1.2, 0.9 and 0.7 V; operating point with start low, start released at 1 ns | f_mhz, idd_ua, wavefronts, mode_f_mhz, phase_spacing_pct, counter_f_mhz, counter_error_pct |
| powerup | tb/powerup.sp | supply ramped in 100 ps, 1 ns or 10 ns from a discharged ring, start released after the hold | wavefronts, mode_f_mhz |
| powerup_seeded | tb/powerup_seeded.sp | supply up, three wavefronts set by .ic, start released after the hold | wavefronts, mode_f_mhz |

In the power-up benches, ctrl is fed from vin (0.6 V and 1.0 V) through R1 = 1.333 kohm, and R2 = 0.667 kohm runs from ctrl to vss. The hold lasts two period bounds after the end of the ramp, which is 32 ns at vin = 0.6 V and 52 ns at vin = 1.0 V, about four times the 15 stage delays that the extracted ring needs to clear at tt and vin = 1.0 V (the record below finds the hold that the slowest point needs). The seeded start sets the phases in runs of five at vdd and five at the unloaded ctrl level, which places three wavefronts ten phases apart. The operating point holds them, and they are let go at the start of the transient. When the hold is cut to 1 ps, every seeded run stays in the three-wavefront mode, so the bench tells a trapped ring from a good one.

Every run has two transients. The coarse one, with a step of a hundredth of a period bound, finds the period from the second and third rising crossings of p0 minus p15 after the release. The measured run then lasts a whole number of periods after the release, 8 in the ring bench and 6 in the power-up benches, with a step of one nine-hundredth of the period in the ring bench and one six-hundredth in the power-up benches. The period bound is 4 ns times vring / (vring - 0.5 V)^2, which is about 1.5 times the period of the schematic ring at ss and 1.1 times that of the extracted ring. The power-up benches take vring there as the ring voltage that the resistors give without ring current, so their bound is about one period of the extracted ring at tt and vin = 1.0 V. The coarse run lasts four bounds after the release and needs three crossings in that time. The step was checked at every corner and ring voltage (Transient step of the ring and power-up benches, section Check).

The ring bench lets 2 periods settle and counts the next 5. The frequency is 5 over the time between the 3rd and the 8th rising crossing of p0 minus p15 through 0.6 vring after the release, and the supply current is the mean current from vdd over the same periods. The wavefronts and the phase spacing are read by the post scripts from the last half of the record. The zero-crossing counter (scripts/counter.py) reads the last three quarters of the same record, and `counter_error_pct` is its difference from the deck's f_mhz in % of f_mhz, which the row ring_counter_agreement holds to 0.5 %. The deck writes f_mhz to meas_f_mhz.txt in its run folder for it.

### Phase spacing

scripts/phase_spacing.py reads the same record and takes the mid-swing level of each phase as the mean of its highest and lowest value over the window (the last third unless `--window` gives another fraction). It finds the last whole period of p0 in the window, from one rising crossing of that level to the next, and the first rising crossing of p1, p2, up to p29 each after the one before. The 30 intervals of that chain close the period, and the figure `phase_spacing_pct` is the largest deviation of an interval from a thirtieth of the period, in % of a thirtieth. The record fails with one line on stderr and no figure when it cannot be read, when a phase swings less than 0.1 V in the window, when p0 has fewer than two rising crossings in it, or when a phase has no rising crossing between the one before it and the end of the period, as in a ring with more than one wavefront. tests/test_phase_spacing.py checks it on synthetic records, among them intervals just past and just under 2 % and a hand-worked case of one phase 3 ps late in a 6 ns period (1.5 %).

## Figures

The figures come from `signoff run signoff/prims.toml` in `.ci/run` on a clean clone at 4343106, on the extracted ring with 12 fF on every phase, and the run at 094dab5 gave the same. The frequency that the deck measures and the one the mode finder reads from the same record agree within 0.01 % in every run. The zero-crossing counter agrees with the deck within 0.0001 % in every run of the ring bench, with the ring's other figures unchanged (row ring_counter_agreement, `.ci/run` on a clean clone at 9854953).

| figure, ring voltage | tt, 27 C | ss, 125 C | ff, -40 C |
| --- | --- | --- | --- |
| frequency, 1.2 V | 143.36 MHz | 109.00 MHz | 189.13 MHz |
| frequency, 0.9 V | 63.54 MHz | 49.35 MHz | 85.39 MHz |
| frequency, 0.7 V | 20.37 MHz | 16.04 MHz | 29.69 MHz |
| supply current, 1.2 V | 148.5 uA | 112.3 uA | 198.2 uA |
| supply current, 0.9 V | 46.2 uA | 35.6 uA | 63.5 uA |
| supply current, 0.7 V | 11.3 uA | 8.9 uA | 16.7 uA |
| wavefronts, every ring voltage (row: exactly 1) | 1 | 1 | 1 |
| phase spacing, 1.2 V (row: at most 2 %) | 0.82 % | 0.81 % | 0.82 % |
| phase spacing, 0.9 V | 0.91 % | 0.97 % | 0.89 % |
| phase spacing, 0.7 V | 1.24 % | 1.26 % | 1.19 % |

The schematic ring runs about 35 % faster (193.8 MHz at tt and 1.2 V), and its phase spacing stays below 0.04 % at every corner (`signoff sim` on a scratch configuration at b0a0cb4, before the dummies' ties changed). The spacing error of the extracted ring therefore comes from the wiring. An earlier layout whose dummies had both inputs on vss drew 676.6 uA at tt and 1.2 V, most of it through the dummies' latches. The dummies now tie inp to vss and inn to vdd, so their outputs rest apart and draw no current.

In the power-up rows, at tt with two mismatch samples, every run ended with one wavefront. The ring settled at 81.4 to 82.1 MHz for vin = 0.6 V and 51.0 to 51.4 MHz for vin = 1.0 V, the same after every ramp and after the seeded start.

| bench | runs in CI | CPU time (extracted, `signoff sim -j 3` at b0a0cb4) |
| --- | --- | --- |
| ring | tt, ss and ff, 3 ring voltages each | 223 s |
| powerup | tt, 2 samples, 3 ramps and 2 inputs | 224 s |
| powerup_seeded | tt, 2 samples, 2 inputs | 82 s |

With the delay and rpair benches (108 s) the primitives and the ring took about 5.5 CPU-minutes at b0a0cb4 against a budget of 7, and the power-up benches 5.1 against a budget of 8. These times were taken before the dummies' ties changed. CI prints the time of each configuration: on a clean clone at 094dab5 pinned to 2 cores, `signoff run signoff/prims.toml` took 381 s and the whole of `.ci/run` 559 s.

## Stage wire check

`scripts/ring_wires.py` holds the ring to equal stage wires. `make wires` runs it on the drawn ring and on the netlist that the signoff run extracts (build/signoff/prims/netlists/ring.spice).

The drawn check finds every stage net by its p[j] label, follows it through the top cell's own Metal2, Via2 and Metal3 shapes and measures the union area of each metal divided by the wire width. It fails when two nets differ by a grid step or more in that length, in the layers they use or in their number of cuts, and when a row does not start and end with a dummy. At 4343106 every one of the 30 nets measures 12.720 um, the 11.27 um between pin and via centres plus the ends of five segments, with four Via2 cuts each. tests/ring.rs compares one wire of the 5-stage ring with a count of its drawn coordinates by hand (0 + 4325 + 2270 + 4325 + 350 = 11270 nm), and rings of 5, 15 and 31 stages and the 4x size passed the drawn check, DRC, LVS and LEF outside CI at c8b3e5a, before the dummies' ties changed.

The extracted check adds up every capacitance that touches each stage net and fails when the largest exceeds the least by more than 2 %. The example ring does not meet it. At 4343106 the nets spread by 10.50 %:

| stage nets | extracted capacitance |
| --- | --- |
| outn wires inside a row | 4.975 to 4.985 fF |
| outp wires inside a row | 5.100 to 5.126 fF |
| outn and outp of the stages beside the ctrl stacks | 5.013 to 5.166 fF |
| stage 0, held by start (outp, outn) | 5.212 fF, 4.988 fF |
| fold (outp, outn) | 5.146 fF, 5.309 fF |
| return (outp, outn) | 5.335 fF, 5.497 fF |

The wires have one length but not one shape. A wire inside a row runs mostly on Metal3, in its stubs below the row, while the fold and the return run 4 to 6 um of their length on Metal2 across the channel, beside both rows' edges. The outp and outn wires of a row differ because the next cell's first drain strap, which is outp, lies beside the input stubs. The row remains open as `glade:check:wire_lengths:extracted` in signoff/pending, and `make wires` fails once the spread is met and the row is still there. The phase spacing, which this spread would disturb, stays within its 2 % row at every corner and ring voltage.

Some of the layouts tried on the way, each extracted with `signoff extract` on a scratch configuration outside CI:

| layout | spread |
| --- | --- |
| first layout, start track in the channel beside the return | 29.5 % |
| start outside the rows, ctrl strap from a hold cell, equal Metal3 in both hold drains | 8.7 % |
| input stubs of the in-row wires set 0.35 um into the gap | 7.4 % |
| gap of 2.2 um, the fold's and return's stubs set in alike | 7.2 % |
| channel of 2 um with the fold and return in its middle, and no Metal1 under them | 13.6 % |
| outn stubs 0.82 um from outp stubs in every wire, gap of 2.62 um | 14.5 % |
| the same at 0.62 um | 9.4 % |
| dummies tied to vss and vdd (this layout) | 10.5 % |

## Power-up record

The record ran outside CI on the extracted ring of 4343106, with the decks of af37216 (of f8c07d2 for the ramps, which write the same hold without its hold_bounds parameter), through tests/cases/powerup_record.toml, which adds the corner ss_cold_low (ss, -40 C, 1.14 V, high resistance and capacitance) to the configured ones. `held = 0` leaves start high from the beginning, which shows what the hold changes.

### Hold at the slowest point

At ss, -40 C, 1.14 V and vin = 1.0 V the ring is slowest. There the seeded three-wavefront start was run without mismatch for holds of 0.01 to 1 period bounds, the bound being 34.35 ns at that point (`signoff sim tests/cases/powerup_record.toml powerup_seeded --corner ss_cold_low --at vin=1.0 --at hold_bounds=0.01,0.02,0.05,0.1,0.2,0.5,1`, and `--at hold_bounds=0.25,0.3,0.35,0.4,0.45`).

| hold | wavefronts at the end |
| --- | --- |
| 0.34 ns to 10.3 ns (0.01 to 0.3 bounds) | 3, at 59.4 MHz |
| 12.0 ns (0.35 bounds) | no reading: the run, sized from the still-trapped coarse run, ended after one crossing |
| 13.7 ns to 34.4 ns (0.4 to 1 bound) | 1, at 21.52 MHz |

Over the 40 mismatch samples below, the lowest frequency there is f = 20.56 MHz, so 0.47/f is 22.9 ns. The ring needed between 10.3 and 13.7 ns, 0.45 to 0.6 times 0.47/f. The benches hold start for two period bounds after the supply is up, 68.7 ns at this point, which is 3.0 times 0.47/f. **Start must stay low for at least 3 x 0.47/f after the supply is up, f being the lowest frequency at which the ring is started.**

### Mismatch samples

| stimulus | corner, vin | samples | with the hold | start high from the beginning |
| --- | --- | --- | --- | --- |
| three wavefronts seeded | ss, -40 C, 1.14 V, 1.0 V | 40 | 40 end with one wavefront, 20.56 to 22.18 MHz | 40 stay in the third-harmonic mode, 56.4 to 62.2 MHz |
| supply ramp of 100 ps | tt, 0.6 V | 40 | 40 end with one wavefront | 33 one, 7 in the third-harmonic mode |
| supply ramp of 100 ps | tt, 1.0 V | 40 | 40 | 35 one, 4 third-harmonic, 1 unread |
| supply ramp of 1 ns | tt, 0.6 V | 40 | 40 | 35 one, 5 third-harmonic |
| supply ramp of 1 ns | tt, 1.0 V | 40 | 40 | 36 one, 4 third-harmonic |
| supply ramp of 10 ns | tt, 0.6 V | 40 | 40 | 32 one, 6 third-harmonic, 2 unread |
| supply ramp of 10 ns | tt, 1.0 V | 40 | 40 | 31 one, 8 third-harmonic, 1 unread |

With the hold every ramp run settled at 80.2 to 83.0 MHz for vin = 0.6 V and 50.0 to 52.3 MHz for vin = 1.0 V. With start high from the beginning 10 % to 20 % of the samples powered up in the third-harmonic mode, as the bare ring of the earlier schematic study did (4 of 24, VCO document, Power-up study), and were still in it at the end of the run. An unread run is one whose mode finder found only two rising crossings in the last half, because its length was sized from a coarse run that had not settled. It counts as neither one nor three wavefronts.

Each row came from `signoff sim tests/cases/powerup_record.toml BENCH --corner CORNER --samples 40 --at ... --at held=1,0` (the commands stand at the head of the configuration), with samples 1 to 40 of its fixed mismatch seeds.
