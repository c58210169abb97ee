# glade-ring

glade-ring designs the analog blocks of a VCO-based ADC front end on IHP SG13G2 at a 1.2 V supply, using sg13_lv_nmos, sg13_lv_pmos and the rppd poly resistor. The blocks are drawn by `glade`, a Rust program in this repository. Every command of `glade` writes a SPICE subcircuit, a GDS layout and a LEF abstract of each cell it makes, and the cells are judged by the machine's sign-off command `signoff`.

This release draws the primitives of the ring VCO: the interdigitated rppd pair `rpair`, the p+ substrate ring `guard_p`, the n-well ring `guard_n`, single transistors `lv_nmos` and `lv_pmos`, the inverter pair `inverter_pair`, the NMOS current mirror `mirror` and the differential delay cell `delay_cell` of the reference paper (A highly linear VCO for use in VCO-ADCs, Fig. 2), the folded ring `ring` and the ring at the VCO's size `vco_ring`. `glade size` picks the VCO's input resistors and stage count from a noise target, from the study at 1.2 V in doc/study.md.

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
| Rust (cargo), Python 3 with pytest and NumPy | `glade` and the tests; `.ci/run` installs pytest and NumPy, and cargo fetches the crates clap, gds21 and lef21 at the versions of Cargo.lock |

## Commands

`glade` parses its command line with clap. `--help` (or `-h`) works on every command, as do `glade help` and `glade help prim rpair`, and prints the options, their defaults and the command's example from the table below.

| command | cells written |
| --- | --- |
| `glade prim rpair --dev rppd --w 0.5 --l 6 --fingers 4 --dummies 1 -o build/rpair` | rpair |
| `glade prim guard --kind p [--w 5 --h 5] [-o build/guard_p]` | guard_p |
| `glade prim guard --kind n [--w 5 --h 5] [-o build/guard_n]` | guard_n |
| `glade prim mos --dev sg13_lv_nmos --w 1 --l 0.5 --ng 4 [-o build/lv_nmos]` | lv_nmos (lv_pmos for `--dev sg13_lv_pmos`) |
| `glade prim inverter-pair --wn 0.3 --wp 0.6 [-o build/inverter_pair]` | inverter_pair |
| `glade prim mirror --w 1 --l 0.5 --fingers 4 --dummies 1 [-o build/mirror]` | mirror |
| `glade prim delay --wn 0.3 --wp 0.6 --wn-aux 0.15 --wp-aux 0.3 [--name delay_cell] [-o build/delay_cell]` | delay_cell (or the name given) |
| `glade prim delay --wn 1.2 --wp 2.4 --wn-aux 0.6 --wp-aux 1.2 --name delay_cell_x4 [-o build/delay_cell_x4]` | delay_cell_x4 |
| `glade prim ring --stages 15 --wn 0.3 --wp 0.6 --wn-aux 0.15 --wp-aux 0.3 [--name ring] [-o build/ring]` | ring, with its cells ring_delay and ring_hold |
| `glade prim ring --stages 15 --wn 2.4 --wp 4.8 --wn-aux 1.2 --wp-aux 2.4 --name vco_ring [-o build/vco_ring]` | vco_ring, the ring at the VCO's size, with vco_ring_delay and vco_ring_hold |
| `glade size --noise 5.5n --fmid 220M` | none: prints R1, R2, N and the operating points that the sizing module picks |

Lengths are in micrometres and must lie on the 5 nm grid, and counts are whole numbers. Each option may be given once. The values below are accepted, and every other value is refused.

| command | option | accepted | default |
| --- | --- | --- | --- |
| `rpair` | `--dev` | rppd | rppd |
| `rpair` | `--w` | 0.5 um to 10 um | 0.5 |
| `rpair` | `--l` | 0.5 um to 100 um | 6 |
| `rpair` | `--fingers` | even, 2 to 64 | 4 |
| `rpair` | `--dummies` | 0 to 8 | 1 |
| `guard` | `--kind` | p or n, required | |
| `guard` | `--w`, `--h` | 1 um to 1000 um (p), 1.1 um to 1000 um (n) | 5 |
| `mos` | `--dev` | sg13_lv_nmos or sg13_lv_pmos, required | |
| `mos` | `--w` | 0.15 um to 10 um | 1 |
| `mos` | `--l` | 0.13 um to 10 um | 0.13 |
| `mos` | `--ng` | 1 to 64 | 1 |
| `inverter-pair` | `--wn`, `--wp` | 0.3 um to 5 um | 0.3, 0.6 |
| `mirror` | `--w` | 0.3 um to 10 um | 1 |
| `mirror` | `--l` | 0.13 um to 10 um | 0.5 |
| `mirror` | `--fingers` | a multiple of 4, 4 to 64 | 4 |
| `mirror` | `--dummies` | 0 to 8 | 1 |
| `delay` | `--wn`, `--wp` | 0.3 um to 4.8 um | 0.3, 0.6 |
| `delay` | `--wn-aux` | 0.15 um up to `--wn` | 0.15 |
| `delay` | `--wp-aux` | 0.15 um up to `--wp` | 0.3 |
| `delay` | `--name` | a lower-case letter, then up to 31 lower-case letters, digits or `_`, but no kit device name | delay_cell |
| `ring` | `--stages` | odd, 5 to 31 | 15 |
| `ring` | `--wn`, `--wp`, `--wn-aux`, `--wp-aux` | as for `delay` | 0.3, 0.6, 0.15, 0.3 |
| `ring` | `--name` | as for `delay`, up to 26 characters | ring |
| `size` | `--noise` | input-referred noise density in V/sqrt(Hz), a positive number with an optional suffix f, p, n, u, m, k, M or G (M is mega, m milli), required | |
| `size` | `--fmid` | ring frequency at vin = 0.6 V in Hz, written the same way, required | |

For `rpair`, `--fingers` is the finger count of each resistor and must be even, because the centroids of the two resistors meet at the row centre only for an even count, and `--dummies` dummy fingers stand at each end of the row. For `guard` the `--w` and `--h` options give the opening inside the ring's Activ. For `mos`, `--w` is the width of one finger and `--ng` the number of fingers. For `mirror`, `--fingers` is the finger count of each device and must be a multiple of 4, because fingers that share a drain go in pairs and the pairs go in the order ABBA. The inverter pair and the delay cell draw every device at a length of 0.13 um.

The delay cell splits each of its widths into fingers of equal width on the grid, at most 1.2 um wide. The main NMOS and PMOS of a half share one finger count, and so do the auxiliary pair. The main and auxiliary fingers of a half must add up to an even count of at most 8, every main finger must be at least 0.3 um wide, and auxiliary fingers narrower than 0.3 um are only drawn as a single finger. The fewest fingers that meet these rules are drawn, and a set of widths that no count meets is refused (for example `--wn 1.205 --wp 1.2`, or `--wn 0.9 --wp 2.5`). `--name` names the cell, its subcircuit and its views, and with it the default output folder.

The ring draws its delay cells from the same widths, under the name `NAME_delay`, and a hold cell `NAME_hold` beside each. An even `--stages` is refused, because an even ring closes crossed and may latch, until a bench shows that it cannot.

`-o` (or `--out`) names the output folder, which is `build/` followed by the cell name unless given, and which is created when missing. Each cell is written as `NAME.spice`, `NAME.gds` and `NAME.lef` in that folder. All views are first written to hidden temporary files in the folder (`.NAME.gds.tmp-` followed by the process id), and each is renamed over its old version only when all are written. Other files and folders in the output folder are left as they are, so one folder can hold many cells (`-o build`). The output path must name a folder of its own, which excludes the empty path, a path whose last component is `.` or `..` (such as `./` or `out/..`), a file and a path under a file.

Every transistor follows the project's own drawer (src/prim/mos.rs): `--w` is the width of one finger, the fingers share source and drain columns of contacts, and the gate contacts sit outside the Activ on one poly head. A finger narrower than 0.3 um gets Activ widened to 0.3 um around each contact (a dog-bone), and a finger whose width is an odd number of 5 nm steps has its contacts one grid step below the centre.

## Exit codes

`glade` exits with 0 when it has written the views or printed help. Any other outcome prints one line on stderr that starts with `glade: `, and a message about the output folder names it as it was given. A refused value is named by its command, its option and the value as given, followed by the cause, which gives the limit that was missed:

```
glade: prim delay: --wn-aux 0.145: 0.145 um is below the 0.15 um minimum of sg13_lv_nmos width
glade: prim rpair: --fingers 3: 3 is no multiple of 2, because the centroids of A and B meet at the row centre only for an even count
glade: prim mos: --w 0.2951: 0.2951 um is off the 5 nm grid
```

| code | cause | examples |
| --- | --- | --- |
| 2 | bad input | an unknown command or option, a missing or repeated option, a value that is no number or lies off the grid, a size outside the limits above, a bad output path |
| 1 | fault of the environment | an output folder that cannot be created or written, a failed write or rename |

Bad input is refused before anything is written. A fault while the temporary files are written removes them and leaves the earlier views as they were. Only a rename that fails after an earlier one has succeeded leaves a mix of old and new views, and its message names the file that was not replaced.

## Cells

Every cell starts at the origin, or where it has a boundary, the boundary does, and its ports are labelled on their metal. A label lies at the centre of its pin, or half a grid step below or left of it where the pin is an odd number of grid steps wide or high. The LEF abstract puts the metal of each port under its PIN and all other metal under OBS. It also obstructs the devices, so that a router keeps off them: every rppd body (the PolyRes area) on every routing layer of the kit (Metal1 to Metal5, TopMetal1 and TopMetal2), and every transistor channel on Metal1. Port metal of the same layer is cut out of these areas, so that every pin stays reachable.

Blocks are built by placing cells as instances, never by drawing their devices again. An instance holds its cell, a name, one of the eight orientations with an offset, and the nets of the block that its ports are connected to. A port of an instance is reached through the instance, which gives the pin shapes of the child in the block's coordinates. An exported port becomes a port of the block, with a pin shape and label in the block on every placed pin shape of the child. The GDS holds every cell of the hierarchy once, leaves first, and the SPICE file every subcircuit once in the same order. Two different cells or subcircuits under one name are refused. The LEF abstract is written for the top cell alone from the flattened hierarchy: metal of a child port that is connected to a port of the block goes under that PIN, and all other metal of every level goes under OBS. A cell may have a boundary, the abutment box by which cells in a row or ring are placed, and rails may reach past it. Where a cell has a boundary, the boundary is its LEF SIZE and the lower left corner of the boundary is placed at the origin, so shapes may lie at negative coordinates. Without one, the SIZE is the bounding box of the whole hierarchy. No cell of this release places another yet. The tile of the delay cell's tiling check does (see Results).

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

### guard_p and guard_n

guard_p is a closed ring of p+ substrate tap (Activ with pSD, contacts and Metal1), 0.36 um wide, around an opening of `--w` by `--h`. guard_n is the same ring of n+ tap inside its own NWell ring, which reaches 0.24 um beyond the tap on both sides.

| cell | port | layer | meaning |
| --- | --- | --- | --- |
| guard_p | vss | Metal1 | the ring |
| guard_n | vdd | Metal1 | the ring and its NWell |

### lv_nmos and lv_pmos

One transistor of `--ng` fingers with its body tap below it. The sources join a Metal1 bar below the device and the drains a Metal2 bar across it. The PMOS sits in an NWell tied by an n+ tap, the NMOS on the substrate with a p+ tap. The cells signed off are an NMOS of 4 fingers of 1 um by 0.5 um and a PMOS of 2 fingers of 0.295 um by 0.13 um, which has a dog-bone and contacts one grid step below the centre.

| port | layer | meaning |
| --- | --- | --- |
| d | Metal2 | drain bar |
| g | Metal1 | gate pad |
| s | Metal1 | source bar |
| b | Metal1 | body tap |

### inverter_pair

Two inverters of one finger each (L 0.13 um) sharing a vss rail with its p+ tap below and a vdd rail with its n+ tap above, drawn mirror-symmetric about the vertical centre line. The example cell is 2.45 um by 3.05 um.

| port | layer | meaning |
| --- | --- | --- |
| in1, in2 | Metal1 | inputs, on the gate pads |
| out1, out2 | Metal1 | outputs, on the drain straps |
| vdd | Metal1 | upper rail, PMOS sources and the NWell |
| vss | Metal1 | lower rail, NMOS sources and the substrate |

### mirror

An NMOS current mirror of a diode-connected reference and an output device of equal fingers on one Activ strip. Neighbouring fingers share diffusion, so the fingers of one drain go in pairs, and the pairs are interdigitated in the order ABBA, which puts both devices' centroids on the row centre. Dummy fingers at both ends have gate, source and drain on vss. The example cell is 9.16 um by 2.31 um.

| port | layer | meaning |
| --- | --- | --- |
| iref | Metal1 | reference drain and all gates |
| iout | Metal2 | output drain |
| vss | Metal1 | sources, dummies and the substrate |

### delay_cell

The differential delay cell of the reference paper (A highly linear VCO for use in VCO-ADCs, Fig. 2). The main inverters drive outp from inp and outn from inn, and two auxiliary inverters back to back between outp and outn align the edges. The PMOS sources are on vdd and the NMOS sources on ctrl, so the cell runs on vdd minus v(ctrl), while the NMOS bodies stay on vss.

The cell is drawn to tile into the ring. Its two halves hold the same devices in the same orientation, the second half being the first moved by half the cell width. A half is a row of NMOS fingers over ctrl and a row of PMOS fingers under vdd, main fingers first and auxiliary ones after them, all on one 0.57 um pitch. Every source column is shared with the next half, or with the next cell at the cell's sides, so main and auxiliary fingers together are an even number in each half. The drains of each column are joined on Metal3. The inputs and outputs are Metal2 tracks that run across the cell: inp and outp lie on one track and inn and outn on another, the inputs at the left edge and the outputs at the right edge. Abutted cells therefore join each output to the next input with no wire of their own. Two cross tracks of equal length carry each output to the auxiliary gates in the other half, so that outp and outn, each with the next cell's input, have the same metal on every layer. The tracks are ordered so that no track runs beside one that switches the opposite way. vss and vdd are centred on the lower and upper edges of the cell's boundary, each over its tap, and ctrl runs above vss. Cells abut side by side, and a row flipped about its vdd or vss rail shares that rail with the row before it. Rails, wells, implants and tap contacts that cross an edge lie exactly on those of the neighbour.

The widths are split into fingers as given under Commands, and `--name` lets two sizes stand in one library. The example cell (one main and one auxiliary finger) is 2.28 um by 4.46 um and delay_cell_x4 (`--wn 1.2 --wp 2.4 --wn-aux 0.6 --wp-aux 1.2`, two fingers each) is 4.56 um by 5.34 um, both measured on the boundary.

| port | direction | layer | meaning |
| --- | --- | --- | --- |
| inp, inn | in | Metal2 | differential input, at the left edge |
| outp, outn | out | Metal2 | differential output, at the right edge on the inputs' tracks |
| vdd | supply | Metal1 | 1.2 V, on the upper edge |
| ctrl | supply | Metal1 | bottom rail of the ring |
| vss | ground | Metal1 | substrate and NMOS bodies, on the lower edge |

### ring

The folded ring of the VCO, N delay cells in two facing rows with a dummy at every row end, a hold cell beside every delay cell and a start input that leaves one wavefront in the loop. Every stage wire has the same drawn length, layers and Via2 cuts. The design, its benches, its figures and its power-up record are in doc/ring.md. The example ring of 15 stages is 90.625 um by 15.35 um (1391 um2).

| port | direction | layer | meaning |
| --- | --- | --- | --- |
| p[0] to p[2N-1] | out | Metal2 | phases in the order of their rising edges; p[j] and p[j+N] are the outputs of stage j |
| start | in | Metal2 | low holds the ring with one wavefront, high lets it run |
| vdd | supply | Metal1 | 1.2 V, between the rows |
| ctrl | supply | Metal4 | bottom rail of the delay cells |
| vss | ground | Metal4 | substrate and NMOS bodies |

### vco_ring

The same ring at the VCO's size, every delay cell at twice the 4x size (`--wn 2.4 --wp 4.8 --wn-aux 1.2 --wp-aux 2.4`), with the ports of `ring`. The study at 1.2 V (doc/study.md) chose this size, and the sizing check of `glade size` runs on it. It is 4936 um2 (`signoff run signoff/prims.toml`).

## Results

The figures below come from `signoff run signoff/prims.toml` in `.ci/run` on a clean clone at 3afe6a5 unless a row names another run. All are on the extracted cells. The rows "before the redraw" hold the figures of the previous delay_cell layout, with inputs at the outer edges and mirrored halves, from the same run at 04d99a4.

| figure | tt, 27 C | ss, 125 C | ff, -40 C |
| --- | --- | --- | --- |
| rpair mismatch, sigma of 40 samples (limit 1.0 %) | 0.765 % | | |
| resistor A of rpair (`make figures`; the hand calculation gives 796.72 ohm) | 796.72 ohm | | |

| figure, ring voltage | tt, 27 C | ss, 125 C | ff, -40 C |
| --- | --- | --- | --- |
| delay_cell stage delay, 1.2 V | 67.1 ps | 87.5 ps | 51.3 ps |
| the same before the redraw | 53.9 ps | 70.1 ps | 41.3 ps |
| delay_cell_x4 stage delay, 1.2 V | 43.8 ps | 56.7 ps | 34.2 ps |
| delay_cell stage delay, 0.8 V | 237 ps | 302 ps | 173 ps |
| the same before the redraw | 188 ps | 239 ps | 138 ps |
| delay_cell_x4 stage delay, 0.8 V | 157 ps | 192 ps | 121 ps |
| delay_cell stage delay, 0.6 V | 1378 ps | 1743 ps | 830 ps |
| the same before the redraw | 1078 ps | 1358 ps | 655 ps |
| delay_cell_x4 stage delay, 0.6 V | 960 ps | 1059 ps | 658 ps |
| delay_cell output skew, 1.2 V | 3.8 ps | 8.2 ps | 2.9 ps |
| the same before the redraw | 2.0 ps | 5.4 ps | 1.6 ps |
| delay_cell_x4 output skew, 1.2 V | 3.2 ps | 5.2 ps | 2.7 ps |
| delay_cell output skew, 0.8 V | 56.0 ps | 72.9 ps | 41.2 ps |
| the same before the redraw | 48.5 ps | 63.6 ps | 35.2 ps |
| delay_cell_x4 output skew, 0.8 V | 27.7 ps | 31.5 ps | 24.2 ps |
| delay_cell output skew, 0.6 V | 542 ps | 658 ps | 333 ps |
| the same before the redraw | 459 ps | 563 ps | 281 ps |
| delay_cell_x4 output skew, 0.6 V | 316 ps | 322 ps | 233 ps |
| lowest ring voltage at which delay_cell toggles within 20 ns | 0.500 V | 0.500 V | 0.475 V |
| the same before the redraw | 0.500 V | 0.500 V | 0.475 V |
| the same for delay_cell_x4 | 0.500 V | 0.475 V | 0.475 V |

The delay bench (tb/delay.sp) drives a chain of four cells of each size differentially and measures the second cell against the first, and the skew is the time between the mid-rail crossings of the second cell's two outputs. The output that rises on its PMOS leads, and the gap grows as the ring voltage falls, because the NMOS sources sit above their bodies. The lowest ring voltage is stepped down in 25 mV steps from the supply (tb/delay_vmin.sp).

The redrawn cell is slower at the example sizes. Its schematic gives 42.0 ps at tt and 1.2 V and delay_cell_x4's 35.5 ps (`signoff sim signoff/prims.toml delay --corner tt --schematic` at 0612f54), so the wiring adds 60 % at the example sizes and 23 % at the 4x size. The extra wiring is the price of tiling: both inputs and outputs run across the cell on Metal2, each output has a cross track to the other half, and the drains rise to Metal3 through via stacks. The largest extracted coupling in the example cell is 0.74 fF between outp and outn. In delay_cell_x4 it is 1.09 fF while the devices are four times as wide, which is why the 4x size loses less (`signoff extract signoff/prims.toml` at 0612f54).

For the headroom rule, the lowest ring voltage is taken at ss, -40 C, 1.14 V and high resistance, a crossing outside the configured corners. There both extracted cells need 0.600 V, and their schematics 0.600 V (delay_cell) and 0.575 V (delay_cell_x4) (`signoff sim tests/cases/delay_headroom.toml delay_vmin --corner ss_cold_low`, with and without `--schematic`, at 0612f54, outside CI). At these sizes the rule therefore asks for at least 0.700 V on the ring at vin = 1.0 V.

The tiling was checked on a tile of four cells written as one GDS cell by `cargo run --release --example delay_tile`: two cells side by side, and above them two more flipped about the first row's vdd rail, for both sizes. `signoff run tests/cases/delay_tile.toml --only drc` passed both tiles (2 of 2 items) at 0612f54, outside CI. In CI, `abutting_rails_and_wells_overlap_exactly` in tests/delay_cell.rs writes the same tiles, reads them back and checks that the rails, wells, implants, tap diffusion and tap contacts that cross each shared edge lie exactly on the neighbour's.

The resistor's hand value comes from the sheet and end resistance of the kit's rppd model (`scripts/rppd_hand.py`), and `tests/test_rppd_hand.py` holds it to ngspice within 3 %. A hand calculation of the stage delay at tt and 1.2 V from the devices' drive currents and the node capacitance (`scripts/delay_hand.py`) gives 46.1 ps, against 42.0 ps for the schematic chain, and `tests/test_delay_hand.py` holds the ratio between 0.7 and 1.4.

Sizes other than the examples were drawn by `glade` and checked by `signoff run` in a scratch configuration with the same corners, outside CI. The delay sizes passed `--only drc,lvs,lef` at 0612f54, and the others `--only drc,lvs` at 04d99a4:

| command | sizes |
| --- | --- |
| `prim delay` | `--wn 0.6 --wp 1.2 --wn-aux 0.3 --wp-aux 0.6`, `--wn 1.005 --wp 2.01 --wn-aux 0.295 --wp-aux 0.15` (three main fingers and one auxiliary), `--wn 1.2 --wp 2.4 --wn-aux 0.15 --wp-aux 0.15`, `--wn 0.9 --wp 1.8 --wn-aux 0.45 --wp-aux 0.9`, `--wn 0.5 --wp 0.7 --wn-aux 0.25 --wp-aux 0.35`, `--wn 1.8 --wp 3.6 --wn-aux 0.9 --wp-aux 1.8`, `--wn 2.4 --wp 4.8 --wn-aux 2.4 --wp-aux 4.8`, `--wn 4.8 --wp 4.8 --wn-aux 0.15 --wp-aux 0.15`, `--wn 0.3 --wp 0.3 --wn-aux 0.15 --wp-aux 0.15` and `--wn 4.8 --wp 1.2 --wn-aux 4.8 --wp-aux 1.2` |
| `prim inverter-pair` | `--wn 1 --wp 2.005`, and `--wn 0.6 --wp 0.3` |
| `prim mirror` | `--w 0.3 --l 0.13 --fingers 8 --dummies 2`, `--w 2.005 --l 1 --fingers 4 --dummies 0`, and `--w 0.645 --l 0.135 --fingers 4 --dummies 1` |
| `prim mos` | NMOS `--w 0.15 --ng 1`, PMOS `--w 0.6 --ng 3`, and NMOS `--w 0.645 --l 0.135 --ng 2` |

The delay cell of `--wn 1.005 --wp 2 --wn-aux 0.295 --wp-aux 0.15`, which passed DRC and LVS before the redraw, is refused now. Its `--wp 2` needs two fingers, 1.005 um splits into no two fingers on the grid, and no larger even count of fingers works for all four widths.

The ring's figures at three corners are in doc/ring.md (Figures), from `.ci/run` on a clean clone at 4343106. At tt it runs at 143.4 MHz on a 1.2 V ring voltage, 63.5 MHz on 0.9 V and 20.4 MHz on 0.7 V with 12 fF on every phase, with one wavefront after start in every run, and the largest phase-spacing error over the three corners and ring voltages is 1.26 % against the 2 % row. Every power-up run of the rows ends with one wavefront.

The study at 1.2 V (doc/study.md, outside CI) swept vco_ring under voltage control, current control and the resistive input, and R1/R2 from 0.25 to 4 at tt, ss and ff on the extracted ring. Its chosen design is vco_ring with R1/R2 = 2, R1 of 4 and R2 of 8 rppd unit fingers of 1 um by 8 um in parallel (531.3 ohm and 265.7 ohm) and 15 stages, which gives fmid 231.1 MHz, span 164.7 MHz and a deviation of 0.23 % from the line at tt, at least 138.2 MHz of fmid and 129.0 MHz of span and at most 430.0 MHz over the three corners and six crossings, and a pair mismatch of 0.545 % sigma over 40 schematic samples. In CI, the `sizing` bench of signoff/prims.toml holds the stage count that `glade size` predicts to a simulated vco_ring within one stage at two noise targets (0.0099 and 0.0026 stages at 9854953).

| run | time |
| --- | --- |
| `glade prim rpair` with the example arguments (`/usr/bin/time` on the release build at 04d99a4) | under 10 ms |
| `signoff run signoff/prims.toml`, whole, on 8 cores | 27 s (`.ci/run` on a clean clone at 3afe6a5, empty HOME) |
| `signoff run signoff/prims.toml`, whole, on 2 cores | 67 s (`.ci/run` on a clean clone at 4a44f4c under `taskset -c 0,1`) |
| `.ci/run`, whole | 95 s on 8 cores at 3afe6a5 and 178 s on 2 cores at 4a44f4c, building the crate and fetching its crates into an empty cargo cache |
| `signoff run signoff/prims.toml`, whole, with the ring and its benches, on 8 cores | 90 s (`.ci/run` on a clean clone at 4343106) |
| `signoff run signoff/prims.toml`, whole, with the ring and its benches, on 2 cores | 381 s (`.ci/run` on a clean clone at 094dab5 under `taskset -c 0,1`, empty HOME) |
| `.ci/run`, whole, with the ring | 181 s on 8 cores at 4343106, and 559 s on 2 cores at 094dab5 |
| `signoff run signoff/prims.toml`, whole, with vco_ring and the sizing bench | 316 s on 8 cores (`.ci/run` on a clean clone at e103ae1, empty HOME, while study runs used the other cores) and 587 s on 2 cores (the same commit under `taskset -c 0,1`) |
| `.ci/run`, whole, with vco_ring and the sizing bench | 450 s on 8 cores and 804 s on 2 cores at e103ae1 |

## Tests

`make check` runs `cargo test` and `pytest` before the sign-off. Besides the unit tests of each module, these hold the views and the scripts:

| test | what it holds |
| --- | --- |
| tests/cli.rs, with the table tests/cases/refused_commands.txt | every refused command line exits with its code and one line and leaves every earlier file in the folder byte for byte, an accepted call leaves the files of other cells, and the help of every command shows its example |
| tests/drawn_sizes.rs | for the 23 cells of tests/every_cell (the ten examples, the ring among them, vco_ring, other sizes of the cells above, a delay cell of 4.8 um on every device and a second rpair), every transistor finger is drawn at its schematic's gate length and width and every rppd body at its w and l, and every schematic port has exactly one pin in the GDS and one in the LEF |
| tests/views.rs | the GDS and LEF read back, every label lies on the grid inside its pin, no instance carries m=, and the LEF obstructions or port metal cover every rppd body and channel while no obstruction covers a pin |
| tests/cells.rs, tests/rpair_geometry.rs, tests/guard_ring.rs | symmetry, centroids, channel widths and closed guard rings |
| tests/hierarchy.rs | a cell placed MXR90 inside a cell placed R270 and a second placement, against hand-worked rectangles: the instance's pin shapes, the bounding box, the LEF SIZE, PIN and OBS, the GDS references and the flattened shapes and labels, boundaries, and the refused ports, names and GDS references |
| tests/delay_cell.rs | at 27 sizes of the delay cell, with one to four fingers an inverter: inputs and outputs on opposite edges of the boundary at the same tracks, the second half the first moved by half the width, width and height in whole 10 nm steps, outp and outn with the next cell's inputs carrying the same metal on Metal1, Metal2 and Metal3, and written and read-back 2 by 2 tiles of three sizes (the example, the 4x size and 2.4/4.8 um), whose rails, wells, implants and taps overlap exactly across every shared edge |
| tests/symmetry.rs | rpair, mirror and inverter_pair mirror onto themselves to the nanometre on Activ, GatPoly, Cont and PolyRes about their axes, except the gate contacts of a mirror whose gate exceeds its contact by an odd number of grid steps, which sit exactly one step off |
| tests/ring.rs | rings of 5, 15 and 31 stages and of the 4x size, read back from their GDS: every stage wire's segments add up to the one drawn length with four Via2 cuts (and one wire of the 5-stage ring against a count by hand), every row starts and ends with a dummy whose inputs are tied to vss and vdd, the upper row holds the padding dummy, slots sit one pitch apart and the upper row half a pitch off, and the schematic's ports, phases, loop and start gates; each check also fails on a planted copy (a longer wire, a missing cut, a missing end dummy, open inputs, a shifted row, a moved start gate, a swapped phase) |
| tests/test_ring_wires.py | the stage wire check (scripts/ring_wires.py) on synthetic rings and planted netlists: a spread just past and just under 2 %, the largest and least net first and last, a wire one grid step longer, a missing end dummy, a missing cut, and missing, garbled and incomplete inputs |
| tests/test_counter.py, tests/test_inl.py | the zero-crossing counter (scripts/counter.py) on synthetic records, among them a common-mode waveform, too few periods, a missing and a garbled record, and held to ngspice's .meas on one run; the INL fit (scripts/inl.py) on a parabola worked by hand, a falling curve, cases just past and under 1.5 % and garbled inputs |
| tests/size.rs, tests/test_sizing_noise.py, src/sizing/mod.rs | `glade size`: its printed lines, the noise against 4kT R1 (1 + R1/R2) by hand and against ngspice .noise on the resistor network, the fits against their points, a noise target just inside and one just outside the headroom rule, an fmid out of reach and the refused values |
| tests/test_study.py, tests/test_sizing_check.py | the study's reading of signoff printouts, its tuning figures, lowest running voltage, ratio picks and second-order bow, and the sizing check of signoff/prims.toml, on synthetic inputs |
| tests/test_study_records.py | the committed study records against the product: the sizing table is what study/fixture.py writes from them, the ratio and lowest running voltage of src/sizing/mod.rs are the ones they give, and the chosen sizes meet their targets at every corner and crossing and the pair's mismatch budget |
| tests/test_*.py | the hand calculations, the rpair hand check, the mode finder and its sign-off figures, the phase spacing of the ring and the review table |

## Open items

`signoff run signoff/prims.toml` ends in SIGNOFF OPEN, not PASS. Its lvs refuses guard_p and guard_n because these cells hold no device, only taps, which the analog lvs counts as wires. The row `prims:lvs:guard_*` in `signoff/pending` keeps them open as a fault of the tool, and the tests `guard_p_is_one_closed_ring_on_vss` and `guard_n_is_one_closed_ring_on_vdd` (tests/guard_ring.rs) stand in. They check that the Activ, the Metal1 and, for guard_n, the NWell of the ring each close around the opening, that the implant or well covers the tap, that every side holds contacts and that the port's label sits on the ring metal. Every other open item of the release is listed in `signoff/pending`, and the rules that the VCO must meet beyond its rows are in doc/vco.md.

`make wires` runs the stage wire check in CI. Its extracted part does not meet the 2 % limit on the example ring (10.50 % at 4343106) and stays open as `glade:check:wire_lengths:extracted` in signoff/pending, with the reasons in doc/ring.md (Stage wire check). `make wires` fails if the spread is met while the row stands, and fails on a drawn fault or an input it cannot read in every case.

Five test cases fail and are kept as listed misses that do not fail CI:

| test | what fails |
| --- | --- |
| `test_unequal_fronts_frequency` (tests/test_powerup_mode.py, strict xfail) | the mode finder's frequency with unequally spaced wavefronts (doc/vco.md, Mode finder) |
| `earlier_delay_sizes_are_drawn` (tests/cli.rs, ignored) | the delay cell of `--wn 1.005 --wp 2 --wn-aux 0.295 --wp-aux 0.15`, which passed DRC and LVS before the split into fingers and is refused since |
| `earlier_delay_limit_is_accepted` (tests/cli.rs, ignored) | the former upper limit `--wn 3 --wp 0.3 --wn-aux 3 --wp-aux 0.15`, refused since the main NMOS and PMOS share one finger count |
| `test_a_wire_of_equal_area_on_other_layers_fails` (tests/test_ring_wires.py, strict xfail) | the drawn check sums the length over all metals, so a wire that trades Metal3 for an equal area of wider Metal2 passes it |
| `test_an_end_cell_with_open_inputs_fails` (tests/test_ring_wires.py, strict xfail) | the drawn check takes an end cell whose inputs reach no stage net for a dummy without following its ties; tests/ring.rs does follow them |

The review table of the design review, with the state of every finding in this repository, is doc/design_review.rst.
