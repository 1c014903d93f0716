NITAP cmp_offset: sub-ADC comparator threshold error with its ladder taps
* ------------------------------------------------------------------------------
* cmp_offset.sp    StrongARM flip point with its ladder taps
* ------------------------------------------------------------------------------

.options method=gear reltol=1e-4

* ==============================================================================
* Sources
* ==============================================================================

Vdd  vdd  0  {vdd}
Vrp  refp 0  0.8
Vrn  refn 0  0.4
Ven  en   0  {vdd}

* The test level is a DC source. A pulse in series on each side drives the
* first clock of a transient 300 mV to one side to preset the output latch.
Vinp inpd 0    0.6
Vinn innd 0    0.6
Vprp inps inpd pulse(-0.15 0 3.5n 50p 50p 20n 40n)
Vprn inns innd pulse(0.15 0 3.5n 50p 50p 20n 40n)
Rinp inps inp  200
Rinn inns inn  200

* preset edge at 1 ns, test edge at 5 ns, 50 ps edges
Vclk clks 0  pulse(0 {vdd} 1n 50p 50p 1.5n 4n)
Rclk clks clk  100

* ==============================================================================
* Ladder and stage-H comparator
* ==============================================================================

xladder refp refn en t75 t70 t65 t60 t55 t50 t45 vdd 0 nitap_ladder
xcmp inp inn t65 t55 clk q qb valid vdd 0 nitap_sarm
Cq  q  0  5f
Cqb qb 0  5f

* ==============================================================================
* Flip point by bisection
* ==============================================================================

* Each step is a fresh transient with two clocks, a preset decision and then
* the test level, and the mismatch drawn at parse time stays the same. The
* search runs once after Q = 0 and once after Q = 1, and the flip point
* farther from +100 mV is kept, so the latch hysteresis counts as offset.
* Ten halvings of a 256 mV window leave 0.25 mV. A search that ends at a
* window edge means the threshold lies outside it, so 999 is printed.
.control
set num_threads=1
save v(q) v(vdd)
let worst = 0
let side = 0
while side < 2
  if side = 1
    alter @vprp[pulse] = [ 0.15 0 3.5n 50p 50p 20n 40n ]
    alter @vprn[pulse] = [ -0.15 0 3.5n 50p 50p 20n 40n ]
  end
  let low = 0.1 - 0.128
  let high = 0.1 + 0.128
  let step = 0
  while step < 10
    let middle = (low + high) / 2
    let vp = 0.6 + middle / 2
    let vn = 0.6 - middle / 2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 10p 6.5n
    let supply = v(vdd)[0]
    let last = length(v(q)) - 1
    if v(q)[last] > supply / 2
      let high = middle
    else
      let low = middle
    end
    destroy
    let step = step + 1
  end
  let flip = 1000 * ((low + high) / 2 - 0.1)
  if abs(flip) > abs(worst)
    let worst = flip
  end
  if low < 0.1 - 0.1275
    let worst = 999
  end
  if high > 0.1 + 0.1275
    let worst = 999
  end
  echo "flip after preset $&side: $&flip mV"
  let side = side + 1
end
let offset_mv = worst
print offset_mv
.endc

.end
