delay_cell lowest ring voltage at which the middle cell of a chain still toggles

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

.tran 100p {start + 2 * half}

.control
* a toggle puts each output of x2 a quarter of the ring voltage past mid-rail
* by the end of each half period, so a cell too slow for the window counts as stuck
let steps = floor(supply / 0.025 + 0.5)
let lowest = 0
let stuck = 0
while steps gt 0
  let ring = steps * 0.025
  alterparam vring = $&ring
  reset
  run

  meas tran p2_first find v(p2) at=$&first_end
  meas tran n2_first find v(n2) at=$&first_end
  meas tran p2_second find v(p2) at=$&second_end
  meas tran n2_second find v(n2) at=$&second_end

  let upper = supply - ring / 4
  let lower = supply - 3 * ring / 4
  if (p2_first gt upper) & (n2_first lt lower) & (p2_second lt lower) & (n2_second gt upper)
    let lowest = ring
  else
    let stuck = 1
    break
  end
  let steps = steps - 1
end

if (stuck eq 1) & (lowest gt 0)
  echo "vring_min_v = $&lowest"
else
  echo "vring_min_v = failed"
end
.endc

.end
