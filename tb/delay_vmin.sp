delay_cell and delay_cell_x4 lowest ring voltage at which the second cell of a chain still toggles

.param vring=1.2
.param edge=50p
.param start=1n
.param half=20n
.csparam supply={vdd}
.csparam first_end={start + half - edge}
.csparam second_end={start + 2 * half - edge}

vsupply vdd 0 {vdd}
vctrl ctrl 0 {vdd - vring}
vinp inp 0 pulse({vdd - vring} {vdd} {start} {edge} {edge} {half - edge} {2 * half})
vinn inn 0 pulse({vdd} {vdd - vring} {start} {edge} {edge} {half - edge} {2 * half})

x1 inp inn p1 n1 vdd ctrl 0 delay_cell
x2 p1 n1 p2 n2 vdd ctrl 0 delay_cell
x3 p2 n2 p3 n3 vdd ctrl 0 delay_cell
x4 p3 n3 p4 n4 vdd ctrl 0 delay_cell

xw1 inp inn q1 m1 vdd ctrl 0 delay_cell_x4
xw2 q1 m1 q2 m2 vdd ctrl 0 delay_cell_x4
xw3 q2 m2 q3 m3 vdd ctrl 0 delay_cell_x4
xw4 q3 m3 q4 m4 vdd ctrl 0 delay_cell_x4

.tran 100p {start + 2 * half}

.control
* a toggle puts each output of the second cell a quarter of the ring voltage
* past mid-rail by the end of each half period, so a cell too slow for the
* window counts as stuck; each size keeps the last ring voltage it toggled at
let steps = floor(supply / 0.025 + 1e-6)
let lowest = 0
let lowest_x4 = 0
let stuck = 0
let stuck_x4 = 0
while steps gt 0
  let ring = steps * 0.025
  alterparam vring = $&ring
  reset
  run

  meas tran p2_first find v(p2) at=$&first_end
  meas tran n2_first find v(n2) at=$&first_end
  meas tran p2_second find v(p2) at=$&second_end
  meas tran n2_second find v(n2) at=$&second_end
  meas tran q2_first find v(q2) at=$&first_end
  meas tran m2_first find v(m2) at=$&first_end
  meas tran q2_second find v(q2) at=$&second_end
  meas tran m2_second find v(m2) at=$&second_end

  let upper = supply - ring / 4
  let lower = supply - 3 * ring / 4
  if stuck eq 0
    if (p2_first gt upper) & (n2_first lt lower) & (p2_second lt lower) & (n2_second gt upper)
      let lowest = ring
    else
      let stuck = 1
    end
  end
  if stuck_x4 eq 0
    if (q2_first gt upper) & (m2_first lt lower) & (q2_second lt lower) & (m2_second gt upper)
      let lowest_x4 = ring
    else
      let stuck_x4 = 1
    end
  end
  if (stuck eq 1) & (stuck_x4 eq 1)
    break
  end
  let steps = steps - 1
end

if (stuck eq 1) & (lowest gt 0)
  echo "vring_min_v = $&lowest"
else
  echo "vring_min_v = failed"
end
if (stuck_x4 eq 1) & (lowest_x4 gt 0)
  echo "vring_min_x4_v = $&lowest_x4"
else
  echo "vring_min_x4_v = failed"
end
.endc

.end
