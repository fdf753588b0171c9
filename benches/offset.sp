* comparator input offset by bisection

* Supply, clock and the inputs about a common mode of vdd - 0.1 V
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.19n 20p 20p 0.98n 2n)
vcm cm 0 {vdd - 0.1}
vinp inp cm dc 0
vinn inn cm dc 0

xdut vdd vss clk inp inn q qb comparator

* Use KLU with a pivot tolerance of 0.1, as the regen bench does, and take 100 pA as
* the current tolerance instead of 1 pA. With KLU and 1 pA, every transient stopped at
* its first steps (timestep too small) at ff_1v95_125 on the extracted netlist of the
* comparator drawn with the library's resistor array
.option klu abstol=1e-10 pivrel=0.1

.control
* Start from the bracket with neither end confirmed
setplot const
let low = -30e-3
let high = 30e-3
let low_seen = 0
let high_seen = 0
let failed = 0
let step = 0

* Run ten halvings (60 mV / 1024) and then check any end that no decision has confirmed.
* Each step is its own transient from the operating point with the inputs held, so it
* decides once at 0.2 ns to warm up and once at 2.2 ns for the reading, and q is read
* 1.95 ns after that edge, which leaves room for the 1.15 ns clock-to-Q of the slow corners.
* The step is capped at 20 ps throughout, because the warm-up decision's memory moves the
* reading. A 50 ps cap with 20 ps steps after the reading edge alone put the offset up to
* 0.29 mV away from a 2 ps run, and 20 ps keeps within one halving of it.
while step lt 12
  if step lt 10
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
  tran 20p 4.15n 0 20p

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
  echo "offset: no switch point between -30 and +30 mV"
  quit 1
end
let vos_mv = (low + high) / 2 * 1e3
echo "vos_mv = $&vos_mv"
quit 0
.endc
.end
