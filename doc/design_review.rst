Design review
=============

The table holds the findings of the Design review of the first plan (DR1 to DR12) and of its Review of the changed plan (DR13 to DR25), each with its failing case, its severity (the review's own from DR13 on, and before that high where the case would fail a binding row or give a wrong reading), the fix and the test or run that covers it. A finding is fixed when that test or run exists and passes in this repository, open while its block is not built and its row stands in ``signoff/pending``, and held when the case is recorded and stays open for the reason given.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 24 20 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - DR1
     - With R1 = R2 of about 800 ohm the ring has at most 0.7 V at vin = 1.0 V, and no oscillation was found from 0.8 V up within 80 ns at tt and ss. Three of nine tune points then have no frequency.
     - high
     - A headroom rule in the sizing: at vin = 1.0 V the ring voltage must exceed by at least 100 mV the lowest voltage at which the ring runs at ss, -40 C and high resistance. The study picks R1/R2 under that rule.
     - The row delay_cell_vring_min (``signoff run signoff/prims.toml``, bench delay_vmin), the headroom column of the study's ratio table (doc/study.md, Ratio), ``headroom_just_either_side`` in src/sizing/mod.rs, then the tune bench at every corner and a cold start at ss and -40 C.
     - open as ``glade:crossings:vco``. The study's voltage sweep of the extracted vco_ring at ss, -40 C, 1.14 V and high resistance found one wavefront down to 0.525 V, so the rule asks for 0.625 V at vin = 1.0 V there. Ratios R1/R2 of 0.75 and below stop or miss it, R1 = R2 keeps it by 10 mV, and the chosen R1/R2 = 2 by 163 mV (doc/study.md, Ratio, records ratio_x8_* and headroom_x8_*). ``glade size`` refuses a noise target whose resistors leave the ring below the limit, and ``headroom_just_either_side`` holds a target just inside and one just outside. The tune bench of the VCO is not written.
   * - DR2
     - A ring entered while running keeps oscillating at vin = 1.0 V (116 MHz at tt), but it did not start there from rest. Every planned bench entered the top of the range already running.
     - high
     - The tune staircase descends from 1.0 V to 0.2 V and starts from a supply ramp with no initial condition at every corner, and the crossings include the same start at ss and -40 C.
     - The descending tune bench and the crossing runs.
     - open as ``vco:spec:tuning_span`` and ``glade:crossings:vco``. The tune bench is not written.
   * - DR3
     - With R1 = R2 a fit through 591 MHz at 0.2 V, 338 MHz at 0.6 V and 116 MHz at 1.0 V (tt) deviates by about 2.0 % of span against the 1.5 % row.
     - high
     - R1/R2 is chosen from the nine-point fit on the extracted, loaded VCO at three corners, minimising the worst corner. R1 and R2 are built from one unit finger.
     - The study's ratio table at tt, ss and ff on the extracted ring (doc/study.md, Ratio), and the linearity row of the tune bench.
     - open as ``vco:spec:linearity``. On the extracted vco_ring with 12 fF on every phase, R1 = R2 deviates by 1.54 % at tt, and R1/R2 = 2, the chosen ratio, by at most 0.29 % over tt, ss and ff at nine inputs (0.33 % at 17). The least worst-corner deviation with the headroom is 0.25 % at R1/R2 = 2.5, whose span at ss falls short of the sizes' 120 MHz at the sweep's noise (doc/study.md, Ratio). The VCO layout is not built.
   * - DR4
     - Resistors of 4 fingers of 0.5 by 6 um and ring devices of 0.3 and 0.6 um were estimated at 1.1 % to 1.3 % pair mismatch against the 1.0 % row. A schematic run of two VCOs at these sizes gave a sigma of 2.2 % over the 22 of 24 samples in the fundamental mode.
     - high
     - A budget of 0.8 % true sigma, at most 0.4 % from the resistors and 0.6 % from the rings. Every resistor has an even finger count, and the ring devices are widened until the budget holds.
     - Resistors: ``odd_fingers`` in tests/cli.rs, ``refused_counts`` in src/prim/rpair.rs, ``example_row`` and ``other_rows`` in tests/rpair_geometry.rs (centroids of A and B equal to the nanometre) and the rpair_mismatch row. Pair: ``signoff sim study/study.toml pair --schematic --samples 40 -D size=x8``, ``test_the_pair_meets_its_mismatch_budget_on_the_schematic`` in tests/test_study_records.py and the pair_mismatch row.
     - open for the pair as ``vco:spec:pair_mismatch``. The resistors are fixed: the example rpair has a sigma of 0.765 % over 40 samples at tt against the 1.0 % row (``signoff run signoff/prims.toml``), and the tests above pass. Before layout, two schematic VCOs of the study's design (vco_ring at twice the 4x delay cell, R1 of 4 and R2 of 8 rppd fingers of 1 um by 8 um) gave a sigma of 0.545 % over 40 samples at tt, 0.470 % with the resistors without mismatch, and 0.277 % for the resistors by the difference of the squares, against 0.8 %, 0.6 % and 0.4 % (doc/study.md, Pair mismatch, records pair_x8 and pair_x8_rings). The pair is not built.
   * - DR5
     - Sampler j reads p[j] against p[j + 15], so every phase drives two sampler inputs while the benches counted one of 3 fF. Two VCOs with 8 fF on every phase ran at only 110 MHz to 114 MHz at tt and 0.6 V, so ss would fall below the 100 MHz row.
     - high
     - Every phase is loaded with two sampler inputs in the benches and in the sizing (12 fF on every phase since DR24).
     - The tune bench with two sampler loads per phase, the run of the pair with clocked extracted samplers and the kickback run.
     - open as ``glade:run:sampler_load`` and ``glade:run:kickback``. Every bench of the ring and of the study loads each phase with 12 fF, and the sizing table of ``glade size`` comes from rings with that load, so its Ctot holds the next stage, the stage wire and two sampler inputs (doc/study.md, Sizing module). No sampler exists yet.
   * - DR6
     - One period of the extracted pair costs about 1.6 CPU-s, and the planned benches add up to 85 to 90 CPU-minutes of ngspice and 15 minutes of serial work, more than 60 minutes on two cores.
     - medium
     - CI is planned for 2 cores with about 80 CPU-minutes of ngspice split among the benches (DR20). Every bench is timed with ``signoff sim`` before it joins CI, and CI prints the core count and the time of each configuration.
     - The CI log of ``.ci/run``, which prints the core count and the wall time of each ``signoff run``.
     - open for the VCO and sampler benches (``vco:spec:*`` and ``samp:spec:*``), which carry most of the budget and are not written. The primitives meet it: at commit 4a44f4c, with both delay cell sizes, on a clean clone pinned to 2 cores with an empty HOME, ``.ci/run`` took 178 s and ``signoff run signoff/prims.toml`` 67 s.
   * - DR7
     - The tuning gain is negative, so a span taken as f(1.0 V) minus f(0.2 V) fails. A signed offset fails whenever VCO B is faster, a mismatch printed as a magnitude shows 0.6 of the true sigma, and i(vdd) is negative and shared by both VCOs.
     - medium
     - span_mhz and idd_ma are magnitudes, inl_pct divides by the magnitude of the span, offset_pct is a magnitude and mismatch_pct stays signed. The pair has its own supply pins vdda and vddb.
     - Tests of the figure script with a falling curve and with A and B in both orders.
     - open as ``vco:spec:tuning_span`` and ``vco:spec:pair_offset``. The figure script is not written.
   * - DR8
     - From a symmetric start the ring can oscillate in common mode, which a single-ended measure counts and a differential counter misses. An even N can latch, and a window counted in periods can run past its staircase step at a slow corner.
     - medium
     - The measure and the counter use p[0] minus p[15] with thresholds at a large fraction of the swing, every window is bounded by its step, and an even N needs a bench that shows it cannot latch.
     - ``test_common_mode_fails`` and the other cases of tests/test_counter.py, the row ring_counter_agreement (``signoff run signoff/prims.toml``), and a tune run whose slowest step fits its window.
     - open as ``vco:spec:tuning_span``. The zero-crossing counter (scripts/counter.py) counts p[0] minus p[15] with hysteresis at 0.6 of the half swing and fails on a common-mode waveform, on too few periods and on a missing or garbled record, and it is held to the ring bench's .meas frequency within 0.5 %. The study's decks measure one level a run, so no window spans two inputs. The tune bench is not written.
   * - DR9
     - The noise rule sqrt(8kTR) holds only for R1 = R2, and DR1 moves the ratio well away from 1.
     - medium
     - The input-referred density is vn^2 = 4kT R1 (1 + R1/R2).
     - ``pair_noise_by_hand`` in src/sizing/mod.rs and tests/test_sizing_noise.py, which holds ``glade size`` to 4kT R1 (1 + R1/R2) and to ngspice .noise on the resistor network at two targets.
     - fixed
   * - DR10
     - For odd N the rows of the folded ring differ by one cell, and a half-pitch offset is off the 5 nm grid when the pitch is an odd number of grid steps.
     - medium
     - The shorter row is padded with a dummy slot, and the cell pitch is a multiple of 10 nm.
     - Tiler tests for odd and even N and the stage wire check.
     - fixed for the ring, whose wire check stays open as ``glade:check:wire_lengths:extracted`` (DR13). The upper row of the odd ring is padded with a dummy at the fold and shifted by half a pitch, which lies on the grid because the pitch is a whole number of 20 nm steps (``rows_end_in_dummies_and_sit_a_pitch_apart`` in tests/ring.rs, at 5, 15 and 31 stages and the 4x size). An even stage count is refused (tests/cases/refused_commands.txt). ``Nm`` has no division, and ``Nm::half`` and ``Nm::centre`` refuse an odd step count (``centring_needs_an_even_step_count`` in src/units/mod.rs). Every halving in the generators goes through them, and a deliberate one-step offset is named where it is drawn. The delay cell's width and height are whole 10 nm steps at every size that tests/delay_cell.rs draws (``pitch_and_height_are_whole_10nm_steps``).
   * - DR11
     - At ff and -40 C with the headroom of DR1 the top frequency can exceed the 1 GHz sample clock, and a phase advance of a whole cycle cannot be read without counters.
     - high
     - A binding row max_frequency holds every input and corner at or below 1000 MHz, tightened to 930 MHz by DR21.
     - The max_frequency row of the tune bench.
     - open as ``vco:spec:max_frequency``.
   * - DR12
     - Started with one stage set, 2 of 24 mismatch samples of the pair settled in a mode three times the fundamental (306 MHz and 315 MHz against 112 MHz), which voids their mismatch figure.
     - high
     - Every frequency bench prints the mode from the order of the phase crossings, and a run outside the fundamental mode is void. The kicked start gives way to the start input of DR19.
     - ``test_fundamental`` and ``test_third_harmonic`` in tests/test_powerup_mode.py, the power-up bench of the VCO and the mode check in the tune and pair benches.
     - open as ``glade:cell:vco``. A schematic ring powered up from rest settled in the third-harmonic mode in 4 of 24 mismatch samples (the power-up study of the VCO document). The VCO benches are not written.
   * - DR13
     - The inputs of delay_cell sit at the outer edges and the outputs in the middle, so at the 3.12 um pitch the outn-to-inn wire is 3.57 um against 2.67 um for outp-to-inp, 34 % longer in every stage.
     - high
     - Inputs on one edge and outputs on the opposite edge at the same tracks, halves translated rather than mirrored, and rails centred on the boundaries.
     - The stage wire check on the drawn ring and on the extracted stage nets (within 2 %), and the phase-spacing figure of the ring bench.
     - open as ``glade:check:wire_lengths:extracted``. Every stage wire of the ring has one drawn length, the same layers and four Via2 cuts (``make wires`` in ``.ci/run`` at 4343106, 12.720 um by the check's rule on all 30 nets, and tests/ring.rs), and the phase spacing of the extracted ring is at most 1.26 % over three corners and three ring voltages (row ``ring_phase_spacing``, ``signoff run signoff/prims.toml`` at 4343106). The extracted stage nets spread by 10.50 % against the 2 % limit, the fold and the return being the heaviest (doc/ring.md, Stage wire check). The delay cell is redrawn: its halves are translations of each other, inp and outp lie on one Metal2 track and inn and outn on another, at opposite edges, and outp and outn with the next cell's inputs carry the same metal on every layer (tests/delay_cell.rs). A 2 by 2 tile of two cells side by side and a flipped row passes DRC (README, Results) and its rails and wells overlap exactly (``abutting_rails_and_wells_overlap_exactly``).
   * - DR14
     - The end cells of a row see an NWell edge 0.31 um from the PMOS Activ and open field beyond the outer gate, where inner cells see a neighbour 0.62 um away, so the end stages get another delay.
     - medium
     - A dummy delay cell with its inputs tied off at every row end, and a dummy in the empty slot of an odd ring.
     - The phase-spacing figure of the ring bench and the layout check for dummies.
     - fixed. Every row of the ring starts and ends with a dummy delay cell and its hold cell, inp tied to vss and inn to vdd, and the odd ring's padding slot holds a dummy (``rows_end_in_dummies_and_sit_a_pitch_apart`` and ``a_row_without_its_end_dummy_fails`` in tests/ring.rs, and the row test of the drawn wire check). The phase spacing is at most 1.26 % against its 2 % row (``signoff run signoff/prims.toml`` at 4343106).
   * - DR15
     - A cell holding a 0.2 um square and an instance at x = 5 um wrote ``SIZE 0.200 BY 0.200`` to its LEF with no pin from the child, and the GDS reader drops instance transforms.
     - high
     - Instances hold their cell and transform, the bounding box, LEF and both netlists follow the hierarchy, and a port of an instance is reached through it.
     - Tests of a rotated and mirrored instance (bounding box, LEF size and pins, GDS read back), and the ring built from placed delay cells.
     - open as ``glade:cell:vco_pd``. The library places cells as instances, and tests/hierarchy.rs holds the rotated and mirrored case and the review's square with an instance at x = 5 um. The ring is built from placed delay and hold cells, upper row turned by 180 degrees, and passes DRC, LVS with pins and sizes, extraction and LEF in ``signoff run signoff/prims.toml`` at 4343106. The VCO pair is not drawn.
   * - DR16
     - ``delay::Params`` took a gate length. At 0.2 um the schematic said ``l=0.2u`` while the layout drew 0.13 um poly, which only a full LVS run would catch.
     - medium
     - ``delay::Params`` takes no gate length, so the layout draws the only length the schematic gives (0.13 um).
     - ``every_device_is_drawn_at_its_schematic_size`` and ``every_port_has_one_pin_in_each_view`` in tests/drawn_sizes.rs, run on the 18 cells of tests/every_cell (the eight example cells, the other sizes of the README except the delay cell refused since its widths split into fingers, and a second rpair).
     - fixed
   * - DR17
     - ``glade prim rpair ... -o build`` deleted build/guard_p, build/mirror and every other file in build, because the views were staged in a folder that replaced the target.
     - high
     - Each view is written to a temporary file in the output folder and renamed over its old version. Bad output paths exit with code 2.
     - ``other_cells_and_files_survive`` and ``refused_call_leaves_views`` in tests/cli.rs, and the refused command lines of tests/cases/refused_commands.txt.
     - fixed
   * - DR18
     - A 15-stage VCO of the extracted delay cell with R1 = R2 = 1 kohm and 8 fF per phase, started by a 1 ns supply ramp at vin = 1.0 V, held its balanced point (about 0.89 V, under 10 mV differential) for 172 ns at tt and 137 ns at ss.
     - high
     - The start input, whose held stage puts a full-swing wavefront into the ring on release, and the headroom rule of DR1.
     - The tune bench entering vin = 1.0 V from power-up at every corner, and the powerup bench at the slowest crossing.
     - open as ``glade:cell:vco`` and ``glade:crossings:vco``. The ring has the start input. At ss, -40 C, 1.14 V and vin = 1.0 V the seeded three-wavefront start of the extracted ring ended with one wavefront in 40 of 40 mismatch samples with the benches' hold, and stayed in the third-harmonic mode in 40 of 40 with start high from the beginning (doc/ring.md, Power-up record, outside CI on the ring of 4343106). The VCO is not built.
   * - DR19
     - A kick on one stage excites every ring mode, and when a 2 mV kick has grown to 0.6 V the third harmonic is still about 0.44 of the fundamental, so mismatch picks the mode. At a 1 % trap rate the 86 ring starts of the pair bench in CI would void a run with a high probability.
     - high
     - Every frequency bench holds ``start`` low through the operating point and releases it at a fixed time.
     - The pair, tune and hd3 benches, whose printed mode must be 1 in every run.
     - open as ``glade:cell:vco``, ``vco:spec:pair_mismatch`` and ``glade:stretch:hd3``. The ring and power-up benches of the ring and every deck of the study hold start low through the operating point and release it at a fixed time, or after a hold from power-up, and their mode is 1 in every run of ``signoff run signoff/prims.toml`` and of the study's records where the ring runs (doc/study.md).
   * - DR20
     - The powerup bench had no line in the CI budget, and the tuning rows were never seen over mismatch. A 40-sample tune bench would cost about 267 CPU-minutes, more than twice what 2 cores give in 60 minutes.
     - high
     - The pair bench prints fmid and idd of each VCO in every sample, held to the limits in rows of the project. CI runs one powerup run of each stimulus at tt plus a fixed list of samples, within about 80 CPU-minutes.
     - The CI log with the time of each configuration.
     - open as ``glade:cell:vco`` and ``vco:spec:pair_mismatch``. For the ring, CI runs the power-up benches at tt with two mismatch samples of every stimulus (16 runs, 306 CPU-s on the extracted ring against 8 CPU-minutes) and the ring bench at three corners (223 CPU-s), and prints the time of each configuration (doc/ring.md, Figures).
   * - DR21
     - Without counters the phase advance is read modulo 30 steps. At 980 MHz it is 29.4 steps, so 40 % of samples read 0, a whole cycle off, while the 1000 MHz row passes.
     - medium
     - The project's configuration tightens max_frequency to 930 MHz under [limits], 29/30 of the clock less one step.
     - The tune bench at every corner and at the 1.26 V crossings.
     - open as ``vco:spec:max_frequency`` and ``glade:crossings:vco``. The study's design reaches at most 430.0 MHz, at ff, low resistance, 1.26 V and -40 C (doc/study.md, Sizes, record crossings_x8). The tune bench of the VCO is not written.
   * - DR22
     - The crossings left out ff at 125 C and 1.14 V, ran the sampler bench at none, and never ran the seeded power-up at ss, -40 C, 1.14 V and vin = 1.0 V, where clearing the other wavefronts takes up to 0.47/f (3.1 ns at 150 MHz).
     - medium
     - The three cases are added to the crossings, and the datasheet states the start hold as a multiple of 0.47/f at the lowest frequency.
     - The crossing runs, recorded in the datasheets.
     - open as ``glade:crossings:vco``, ``glade:crossings:samp`` and ``glade:datasheet:vco``. For the ring, the seeded power-up ran at ss, -40 C, 1.14 V and vin = 1.0 V with 40 mismatch samples, and the hold was found there: the ring needed 10.3 to 13.7 ns without mismatch, its lowest frequency over the samples is 20.56 MHz (0.47/f = 22.9 ns), and the ring's document states the hold as at least 3 x 0.47/f, which the benches use (doc/ring.md, Power-up record, outside CI on the ring of 4343106).
   * - DR23
     - scripts/rpair_hand_check.py printed PASS for ``ra_ohm=796.71875, rb_ohm=nan``, because the largest absolute deviation never picks a NaN, and for a line that named ra_ohm twice.
     - medium
     - The script refuses a NaN, an infinity and a repeated figure name with a message on stderr and a non-zero exit.
     - ``test_refused_by_read_figures``, ``test_refused_by_check`` and ``test_command_refuses`` in tests/test_rpair_hand_check.py, with NaN, both infinities and a repeated name among their cases.
     - fixed
   * - DR24
     - A StrongARM with a 1 um input pair carried 3.1 fF to 3.4 fF per input but did not decide 10 mV within the 500 ps half period at ss and 0.6 V common mode. One sized for the offset stretch row (8.4 mV sigma) carried about 21 fF, far beyond the 2 x 4 fF load model.
     - high
     - Binding rows set from that run: decision within 450 ps at 10 mV at 0.65 V and 0.85 V common mode, no wrong decision over an alternating pattern, at most 6 fF per input averaged over a cycle and 2.0 mA for the bank. The VCO benches load every phase with 12 fF, and the offset is reported against its stretch row.
     - The clocked, load and bank benches of the sampler at every corner, and the run of the pair with clocked extracted samplers on every phase.
     - open as ``glade:cell:strongarm``, ``glade:cell:samp``, ``samp:spec:*`` and ``glade:run:sampler_load``.
   * - DR25
     - A 4x ring with 12 fF per phase at a 20 ps step read its frequencies 0.08 % to 0.78 % low against a 2 ps step at ss and ff, which moved the linearity figure by up to 0.2 points of span, a third of the 0.6 % stretch row.
     - high
     - The step of every frequency bench is chosen by a convergence check (halving it moves fmid_mhz by under 0.05 % and inl_pct by under 0.05 points) and recorded with the bench, and the CI budget is timed at that step.
     - The study's convergence record (doc/study.md, Transient step, record step_x8), the convergence records of the tune and pair benches, and the CI log.
     - open as ``vco:spec:linearity`` and ``vco:spec:pair_mismatch``. On the extracted vco_ring at the chosen design, halving a step of a six-hundredth of the period moved fmid by at most 0.026 % and the nine-point deviation by at most 0.002 points at tt, ss and ff, while a three-hundredth was 0.08 % to 0.09 % off, so the study's decks take a six-hundredth. The tune and pair benches are not written.

Second review
-------------

A second reading of the glade-ring architecture raised three more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 24 20 27

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - state
   * - S1
     - The ring can power up in its third-harmonic mode, and no bench starts it the way silicon does.
     - high
     - The start input of the ring, and a power-up bench of the VCO with mismatch, fast ramps and seeded harmonic starts.
     - The schematic power-up study (``study/powerup/run.py`` with powerup.sp, then ``scripts/mode.py``), then the powerup bench of the VCO.
     - held as ``glade:cell:vco`` until the VCO meets the start-up rule of the VCO document. 4 of 24 mismatch samples of a bare schematic ring were trapped after a 100 ps supply ramp.
   * - S2
     - The frequency rows are never run at 1.26 V, where the ring runs fastest, nor at the hardest start.
     - medium
     - The tune bench runs at the crossings of the VCO document and is held to the frequency rows there.
     - The tune bench at the crossings.
     - open as ``glade:crossings:vco``.
   * - S3
     - N is chosen without the effect of R1 and R2 on the ring current.
     - medium
     - N follows from the ring current and stage delay fitted against the ring voltage and solved with R1 and R2 at vin = 0.6 V (VCO document, Sizing).
     - The ``sizing`` bench of signoff/prims.toml: the extracted vco_ring with the resistors that ``glade size`` prints for 5.5 nV/sqrt(Hz) at 220 MHz and for 8 nV/sqrt(Hz) at 180 MHz, rows sizing_stage_error_5n5 and sizing_stage_error_8n (at most one stage).
     - fixed. The simulated stage count of the extracted vco_ring lies 0.0099 and 0.0026 stages from the predicted one (``.ci/run`` on a clean clone at 9854953), and the sizing module predicts the chosen design's fmid at tt as 231.2 MHz against 231.14 MHz simulated (doc/study.md, Sizing module).
