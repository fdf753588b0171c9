* comparator input offset by bisection

* Supply, clock and the inputs about a common mode of vdd - 0.1 V
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.19n 20p 20p 0.98n 2n)
vcm cm 0 {vdd - 0.1}
vinp inp cm dc 0
vinn inn cm dc 0

xdut vdd vss clk inp inn q qb comparator

* Force a time point every 20 ps for 1 ns after the edge that is read, where the latch
* and then the output stage resolve the split. The 50 ps steps elsewhere are enough, but
* inside the first 320 ps they moved the offset by up to 0.12 mV against a 2 ps run, and
* near the threshold at ss_1v60_125 they left qb 0.16 V off its rail where 10 ps steps
* settle it.
vsteps steps 0 pwl(0 0 2.18n 0 2.20n 0 2.22n 0 2.24n 0 2.26n 0 2.28n 0 2.30n 0 2.32n 0 2.34n 0
+ 2.36n 0 2.38n 0 2.40n 0 2.42n 0 2.44n 0 2.46n 0 2.48n 0 2.50n 0 2.52n 0 2.54n 0 2.56n 0
+ 2.58n 0 2.60n 0 2.62n 0 2.64n 0 2.66n 0 2.68n 0 2.70n 0 2.72n 0 2.74n 0 2.76n 0 2.78n 0
+ 2.80n 0 2.82n 0 2.84n 0 2.86n 0 2.88n 0 2.90n 0 2.92n 0 2.94n 0 2.96n 0 2.98n 0 3n 0 3.02n 0
+ 3.04n 0 3.06n 0 3.08n 0 3.10n 0 3.12n 0 3.14n 0 3.16n 0 3.18n 0 3.20n 0)

* Use KLU, which runs the extracted netlist about 2.5 times faster than Sparse 1.3
* Take 100 pA as the current tolerance instead of 1 pA. With KLU and 1 pA, every
* transient stopped at its first steps (timestep too small) at ff_1v95_125 on the
* extracted netlist of the comparator drawn with the library's resistor array; the
* offsets at the other four corners and of the 40 samples at tt came out the same
* to the printed digit with either tolerance
.option klu abstol=1e-10

.control
* Start from the bracket with neither end confirmed
setplot const
let low = -60e-3
let high = 60e-3
let low_seen = 0
let high_seen = 0
let failed = 0
let step = 0

* Run eleven halvings (120 mV / 2048) and then check any end that no decision has confirmed.
* Each step is its own transient from the operating point with the inputs held, so it
* decides once at 0.2 ns to warm up and once at 2.2 ns for the reading, and q is read
* 1.95 ns after that edge, which leaves room for the 1.15 ns clock-to-Q of the slow corners.
while step lt 13
  if step lt 11
    let input = (low + high) / 2
  else
    if low_seen eq 0
      let input = low
    else
      if high_seen eq 0
        let input = high
      else
        break
      end
    end
  end

  * Set the split and decide. The reset clears the event-driven state that XSPICE
  * devices (as in a behavioural stand-in) otherwise carry into the next transient.
  reset
  let half = input / 2
  let negative = -half
  alter vinp dc = $&half
  alter vinn dc = $&negative
  tran 50p 4.15n

  * Read q and qb, which must sit on opposite rails
  let last = length(v(q)) - 1
  let q_level = v(q)[last]
  let qb_level = v(qb)[last]
  let margin = 0.1 * v(vdd)[last]
  let resolved = (q_level gt (v(vdd)[last] - margin)) * (qb_level lt margin)
  let resolved = resolved + (q_level lt margin) * (qb_level gt (v(vdd)[last] - margin))
  let decision = q_level gt qb_level
  set decided = "$&decision"
  set resolved = "$&resolved"
  set q_level = "$&q_level"
  set qb_level = "$&qb_level"
  setplot const
  destroy all
  let step = step + 1
  echo "offset: step $&step, split $&input V, q $q_level V, qb $qb_level V"
  if $resolved eq 0
    echo "offset: q and qb are not on opposite rails"
    let failed = 1
    break
  end

  * Narrow the bracket, and fail when an end decides against its side
  if $decided
    if input eq low
      echo "offset: q is high at the low end of the bracket"
      let failed = 1
      break
    end
    let high = input
    let high_seen = 1
  else
    if input eq high
      echo "offset: q is low at the high end of the bracket"
      let failed = 1
      break
    end
    let low = input
    let low_seen = 1
  end
end

* Print the midpoint of the last bracket, or exit non-zero
if failed + (low_seen eq 0) + (high_seen eq 0)
  echo "offset: no switch point between -60 and +60 mV"
  quit 1
end
let vos_mv = (low + high) / 2 * 1e3
echo "vos_mv = $&vos_mv"
quit 0
.endc
.end
