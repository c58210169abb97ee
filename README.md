# glade-ring

glade-ring designs the analog blocks of a VCO-based ADC front end on IHP SG13G2 at a 1.2 V supply, using sg13_lv_nmos, sg13_lv_pmos and the rppd poly resistor. The blocks are drawn by `glade`, a Rust program in this repository. Every command of `glade` writes a SPICE subcircuit, a GDS layout and a LEF abstract of each cell it makes, and the cells are judged by the machine's sign-off command `signoff`.

This release draws the interdigitated rppd pair `rpair` and the p+ substrate guard ring `guard_p`.

## Set-up

| command | what it does |
| --- | --- |
| `make` | builds `glade` and every cell into `build/` |
| `make check` | runs the Rust and Python tests, builds every cell from source, runs `signoff run` whole on every configuration in `signoff/`, compares simulated figures with their hand calculations, prints `signoff/pending` and checks the lock |

`make check` is the test command, and CI (`.ci/run`) calls it. `make drc`, `make lvs` and `make pex` run one group of `signoff` on every configuration, and `make sign-off` runs every group.

## Tools

The project needs these on the machine, and CI fails when one is missing:

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that everything that failed stands in `signoff/pending` |
| ngspice, Magic, Netgen, KLayout | simulation, extraction, LVS and DRC, called by `signoff` and by the tests |
| the IHP SG13G2 kit under `$PDK_ROOT` | models, rules and decks |
| Rust (cargo), Python 3 with pytest | `glade` and the tests; `.ci/run` installs pytest |

## Commands

| command | cells written |
| --- | --- |
| `glade prim rpair --dev rppd --w 0.5 --l 6 --fingers 4 --dummies 1 -o build/rpair` | rpair |
| `glade prim guard --kind p [--w 5 --h 5] [-o build/guard_p]` | guard_p |

Lengths are in micrometres and must lie on the 5 nm grid. `--fingers` is the finger count of each resistor and must be even, because the centroids of the two resistors meet at the row centre only for an even count. `--dummies` dummy fingers stand at each end of the row. For `guard` the `--w` and `--h` options give the opening inside the ring's Activ, at least 1 um each. Bad input is refused with a one-line message and exit code 2, and the earlier views in the output folder are left as they were.

## Cells

### rpair

Two rppd resistors A and B of `fingers` parallel unit fingers each, interleaved in the order ABBA along one row, with `dummies` dummy fingers at each end. Every finger has one length and one pitch (0.8 um for w = 0.5 um). The row sits inside a closed p+ substrate ring tied to vss. The heads are joined by four Metal2 rails, and each resistor meets one near rail and one far rail, so the two resistors see the same wiring. The dummies have both heads strapped to the ring.

| port | layer | meaning |
| --- | --- | --- |
| a1 | Metal2 | resistor A, upper end |
| a2 | Metal2 | resistor A, lower end |
| b1 | Metal2 | resistor B, upper end |
| b2 | Metal2 | resistor B, lower end |
| vss | Metal1 | guard ring, substrate, rppd bodies and dummy fingers |

The example cell is 9.68 um by 10.28 um (99.51 um2).

### guard_p

A closed ring of p+ substrate tap (Activ with pSD, contacts and Metal1), 0.36 um wide, around an opening of `--w` by `--h`.

| port | layer | meaning |
| --- | --- | --- |
| vss | Metal1 | the ring |

## Results

| figure | value | run |
| --- | --- | --- |
| rpair mismatch, sigma of 40 samples at tt, extracted | 0.765 % (limit 1.0 %) | `signoff run signoff/prims.toml` in `make check` |
| resistor A at tt, extracted | 796.72 ohm, against 796.72 ohm by hand | `make figures` |
| `glade prim rpair` with the example arguments | under 10 ms | `/usr/bin/time` on the release build, 8 cores |
| `signoff run signoff/prims.toml`, whole | 6 s wall | `.ci/run` on a clean clone, 8 cores |
| `.ci/run`, whole | 40 s wall | the same run |

The hand value comes from the sheet resistance and end resistance of the kit's rppd model (`scripts/rppd_hand.py`), and `tests/test_rppd_hand.py` holds it to ngspice within 3 %.

## Open items

`signoff run signoff/prims.toml` ends in SIGNOFF OPEN, not PASS. Its lvs refuses guard_p because the cell holds no device, only taps, which the analog lvs counts as wires. The row `prims:lvs:guard_p` in `signoff/pending` keeps it open as a fault of the tool, and the test `guard_p_is_one_closed_ring_on_vss` (tests/guard_ring.rs) stands in. It checks that the Activ and Metal1 of the ring each form one closed loop, that pSD covers the Activ, that every side holds contacts and that the vss label sits on the ring metal. Every other open item of the release is listed in `signoff/pending`.
