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

Each stage is a delay cell (the cell of the reference paper, drawn as `ring_delay`) and a hold cell (`ring_hold`) beside its outputs. The hold cell holds two PMOS, each from vdd to one output, each twice the main PMOS width in twice its fingers. Their gates are tied to vdd in every stage except two: the PMOS on outp of stage N-1 and the one on outn of stage 0 have their gates on start. While start is low these two hold outp(N-1) and outn(0) high. Stage 0 then sees both of its inputs against both of its outputs, which stores one wavefront at stage 0 and stops the ring. When start rises the two devices turn off, and the stored wavefront runs around the loop alone. Every stage carries the same hold cell, so every phase sees the same drain capacitance, and the gates of the tied devices sit at vdd as start does while the ring runs.

A first schematic run of this hold with 12 fF on every phase found the ring still with start low, at 0 V and at 0.5 V on ctrl, and in the fundamental mode after start rose, also from three seeded wavefronts at vin = 1.0 V through 1.333 kohm and 0.667 kohm. With hold devices as wide as the main PMOS the held node sat near mid-rail at a 1.2 V ring voltage, which is why they are twice as wide.

Start must stay low for a time after the supply is up; the power-up record below gives it.

## Layout

The ring has two facing rows. The lower row is placed as drawn, with the signal running left to right; the upper row is the same drawing turned by 180 degrees, with the signal running right to left, so the vdd rails of the two rows face each other across a 2 um channel. The rows hold stages 0 to (N-1)/2 and (N+1)/2 to N-1. The upper row, one stage shorter, is padded with a dummy at the fold and shifted by half a cell pitch, which keeps the fold and the return as short as each other. Every row ends in a dummy delay cell with its hold cell, both inputs tied to vss, so that every stage has the same neighbours. Cells of a row sit one pitch apart with a 2.62 um gap, which holds the stage wires.

Every stage wire has the same drawn length, layers and cuts: a Metal2 step from the output pin to a Via2, a Metal3 leg, a Metal2 run, a Metal3 leg and a Metal2 step into the next input, with four Via2 cuts. Wires inside a row are U shapes below their row. The fold (last stage of the lower row to the first of the upper) and the return (last of the upper row to stage 0) cross the channel, where their Metal2 runs lie in its middle, over a micrometre from the cells' drain landings. The lengths differ in shape but not in sum: the U depth is set so that every wire has the length of the fold. The outn wire of a stage is offset from its outp wire so that the two wires of a stage couple alike inside a row and across the channel.

ctrl carries the whole ring current. A via stack in the hold cell of a middle stage of each row joins the row's ctrl rail to a Metal4 strap, narrow over the cells, where it passes between the hold's drain straps, and 1 um wide across the channel. The two rows' vdd rails are joined by Metal1 across the channel between the return and the fold. start reaches the two held stages on Metal2 outside the rows, away from every stage wire, and the two tracks meet on Metal3 beyond the left end.

## Figures

FIGURES

## Stage wire check

CHECK

## Power-up record

POWERUP
