# Transient step of the ring and power-up benches

tb/ring.sp, tb/powerup.sp and tb/powerup_seeded.sp first run the ring with a coarse step to find its period. The measured run then lasts a whole number of periods after the release of start, with a step of one nine-hundredth of the period in the ring bench (`steps = 900`) and one six-hundredth in the power-up benches (`steps = 600`). On the extracted ring at tt, the ring bench's step is 7.9 ps at a ring voltage of 1.2 V and 55 ps at 0.7 V.

The step is below 20 ps at 1.2 V because a 20 ps step does not converge there. With a fixed step at tt and 1.2 V, halving 20 ps to 10 ps raised the frequency by 0.13 %, and halving 10 ps to 5 ps by 0.03 % (plain ngspice on a stand-in schematic of the ring, before the coarse run was added).

## Check

Halving the step must move the frequency by under 0.05 %. The checks below ran on the ring that `glade prim ring --stages 15 --wn 0.3 --wp 0.6 --wn-aux 0.15 --wp-aux 0.3` writes at c8b3e5a, extracted, through a scratch configuration equal to signoff/prims.toml but for its [library], with the decks of 88ac0cb.

`signoff sim CONFIG ring -j 3 --at steps=900,1800`:

| corner | ring voltage | 900 steps (MHz) | 1800 steps (MHz) | change |
| --- | --- | --- | --- | --- |
| tt | 1.2 V | 143.361 | 143.387 | 0.018 % |
| tt | 0.9 V | 63.546 | 63.549 | 0.005 % |
| tt | 0.7 V | 20.374 | 20.373 | -0.005 % |
| ss | 1.2 V | 109.002 | 109.018 | 0.015 % |
| ss | 0.9 V | 49.356 | 49.358 | 0.003 % |
| ss | 0.7 V | 16.046 | 16.046 | -0.001 % |
| ff | 1.2 V | 189.125 | 189.161 | 0.019 % |
| ff | 0.9 V | 85.396 | 85.401 | 0.007 % |
| ff | 0.7 V | 29.695 | 29.693 | -0.009 % |

The same check with 600 and 1200 steps failed at ff and 0.7 V, where the frequency moved by -0.056 % (29.710 MHz to 29.693 MHz), which is why the ring bench takes 900. On the stand-in schematic, 600 and 1200 steps had moved the frequency by at most 0.029 % at every corner and ring voltage.

`signoff sim CONFIG powerup powerup_seeded -j 3 --corner tt --samples 2 --at steps=600,1200` moved the frequency of the mode finder by 0.022 % to 0.026 % in every run, for both samples, every ramp, the seeded start and both inputs. Every one of the 32 runs ended with one wavefront.

The checks were not run again after the dummies' ties changed (da38210). The ring bench drives ctrl from an ideal source, and its frequencies in `signoff run signoff/prims.toml` at 4343106 lie within 0.03 % of the 900-step column above.
