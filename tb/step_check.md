# Transient step of the ring and power-up benches

tb/ring.sp, tb/powerup.sp and tb/powerup_seeded.sp first run the ring with a coarse step to find its period. The measured run then uses a step of one six-hundredth of that period (`steps = 600`) and lasts a whole number of periods after the release of start. At tt this gives 8.8 ps at a ring voltage of 1.2 V and 61 ps at 0.7 V.

The step is below 20 ps at 1.2 V because a 20 ps step does not converge there. With a fixed step at tt and 1.2 V, halving 20 ps to 10 ps raised the frequency by 0.13 %, and halving 10 ps to 5 ps by 0.03 % (plain ngspice on the stand-in ring below, before the coarse run was added).

## Check

Halving the step must move the frequency by under 0.05 %. The check was run at 3549c88 with `--at steps=600,1200` on a scratch configuration equal to signoff/prims.toml but for its [library], which pointed at a stand-in schematic of the ring. The stand-in has the circuit and ports of `glade prim ring --stages 15 --wn 0.3 --wp 0.6 --wn-aux 0.15 --wp-aux 0.3`, with four dummy cells.

`signoff sim CONFIG ring --schematic -j 3 --at steps=600,1200`:

| corner | ring voltage | 600 steps (MHz) | 1200 steps (MHz) | change |
| --- | --- | --- | --- | --- |
| tt | 1.2 V | 193.759 | 193.803 | 0.023 % |
| tt | 0.9 V | 86.396 | 86.420 | 0.028 % |
| tt | 0.7 V | 27.914 | 27.919 | 0.021 % |
| ss | 1.2 V | 147.823 | 147.857 | 0.023 % |
| ss | 0.9 V | 67.327 | 67.344 | 0.026 % |
| ss | 0.7 V | 22.075 | 22.078 | 0.014 % |
| ff | 1.2 V | 254.341 | 254.398 | 0.022 % |
| ff | 0.9 V | 115.543 | 115.576 | 0.029 % |
| ff | 0.7 V | 40.458 | 40.469 | 0.027 % |

`signoff sim CONFIG powerup powerup_seeded --schematic -j 3 --corner tt --samples 2 --at steps=600,1200` moved the frequency of the mode finder by 0.026 % at vin = 0.6 V and 0.028 % at vin = 1.0 V, the same in each of the two samples and for every ramp and the seeded start. Every one of the 32 runs ended with one wavefront.

Once the ring is in the library, the same commands run on signoff/prims.toml.
