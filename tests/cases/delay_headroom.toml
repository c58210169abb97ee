# scratch configuration for the lowest ring voltage at the point the
# headroom rule is taken at, outside CI, after make cells:
#   signoff sim tests/cases/delay_headroom.toml delay_vmin --corner ss_cold_low
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = -40

[library]
cells = ["delay_cell", "delay_cell_x4"]
layout = "build/{cell}/{cell}.gds"
schematic = "build/{cell}/{cell}.spice"
lef = ["build/{cell}/{cell}.lef"]

[[bench]]
name = "delay_vmin"
deck = "tb/delay_vmin.sp"
minutes = 5
