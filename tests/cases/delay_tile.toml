# scratch configuration for the DRC of the delay cell tiles, outside CI:
#   cargo run --release --example delay_tile -- build/tile/delay_cell_tile
#   cargo run --release --example delay_tile -- build/tile/delay_cell_x4_tile 1.2 2.4 0.6 1.2 delay_cell_x4
#   signoff run tests/cases/delay_tile.toml --only drc
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = -40

[library]
cells = ["delay_cell_tile", "delay_cell_x4_tile"]
layout = "build/tile/{cell}/{cell}.gds"
schematic = "build/tile/{cell}/{cell}.spice"
