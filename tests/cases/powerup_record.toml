# scratch configuration for the power-up record of the ring, outside CI,
# after make cells and signoff run signoff/prims.toml:
#   signoff sim tests/cases/powerup_record.toml powerup --corner tt --samples 40 --at tramp=100p,1n,10n --at vin=0.6,1.0 --at held=1,0 -j 5
#   signoff sim tests/cases/powerup_record.toml powerup_seeded --corner ss_cold_low --samples 40 --at vin=1.0 --at held=1,0 -j 2
#   signoff sim tests/cases/powerup_record.toml powerup_seeded --corner ss_cold_low --at vin=1.0 --at hold_bounds=0.01,0.02,0.05,0.1,0.2,0.5,1
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 1.14
temp = -40
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.2
temp = -40

[library]
cells = ["ring"]
layout = "build/{cell}/{cell}.gds"
schematic = "build/{cell}/{cell}.spice"
lef = ["build/{cell}/{cell}.lef"]

[[bench]]
name = "powerup"
deck = "tb/powerup.sp"
post = "python3 scripts/mode.py --signoff --window 0.5"
minutes = 5

[[bench]]
name = "powerup_seeded"
deck = "tb/powerup_seeded.sp"
post = "python3 scripts/mode.py --signoff --window 0.5"
minutes = 5
