* comparator figure of merit

* Supply and a clock whose period the search sets, rising through vdd/2 at (k + 1/2) periods
.param period = 2n
.param patterns = 1
.param toggle = 0
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {period/2 - 10p} 20p 20p {period/2 - 20p} {period})

* Differential input. With patterns = 1 it is the overdrive bench's stimulus scaled to the
* period, a cosine at half the clock rate that peaks on every rising edge. Its offset and
* amplitude change on the peaks of decisions 8, 15 and 24, where both patterns have the
* same value and zero slope. With patterns = 0 it is the regen bench's fixed 5 mV split,
* which toggle = 1 turns to -5 mV from the first falling edge on.
bdiff diff 0 v = {patterns} * ((0.1025 - 0.005*u(time - {10.5*period}) - 0.2*u(time - {17.5*period})
+ + 0.005*u(time - {26.5*period}))
+ + (0.0975 + 0.005*u(time - {10.5*period}) - 0.2*u(time - {17.5*period}) - 0.005*u(time - {26.5*period}))
+ * cos(pi*(time - {period/2})/{period})) + (1 - {patterns}) * 0.005 * (1 - 2 * {toggle} * u(time - {period}))
binp inp 0 v = {vdd - 0.1} + 0.5*v(diff)
binn inn 0 v = {vdd - 0.1} - 0.5*v(diff)

xdut vdd vss clk inp inn q qb comparator

* Load each output with 5 fF, as in the overdrive bench
cq q 0 5f
cqb qb 0 5f

* Use KLU with a pivot tolerance of 0.1, as the regen bench does, and take 100 pA as the
* current tolerance instead of 1 pA. With KLU and 1 pA, the run at tt stopped at its first
* steps (timestep too small) on the extracted netlist of the comparator drawn with the
* library's resistor array; with 100 pA it gave the same F_c, 5.14e12 samples/J, as the
* earlier drawing did with 1 pA
.option klu abstol=1e-10 pivrel=0.1

.control
* Time a 5 mV decision that toggles q, one 500 MHz cycle after the opposite one. The
* crossings are read off the time points, which the 20 ps step resolves well enough for
* a bracket.
setplot const
alterparam period = 2e-9
alterparam patterns = 0
alterparam toggle = 1
reset
tran 20e-12 4.9e-9 0 20e-12
let half = v(vdd)[0] / 2
let edge = 3e-9
let before = (time gt 2.5e-9) * (time lt edge)
let wrong_before = vecmax(before * ((v(q) lt half) + (v(qb) gt half)))
let q_fall = vecmin(time + 1 - (time gt edge) * (v(q) lt half))
let qb_rise = vecmin(time + 1 - (time gt edge) * (v(qb) gt half))
let toggled = q_fall
if qb_rise gt q_fall
  let toggled = qb_rise
end
let delay = toggled - edge
set wrong_before = "$&wrong_before"
set delay = "$&delay"
setplot const
destroy all
if $wrong_before gt 0
  echo "merit: q is not high after the first 5 mV decision"
  quit 1
end
let clock_to_q = $delay
if clock_to_q gt 1.9e-9
  echo "merit: q or qb does not toggle within 1.9 ns of the second 5 mV decision"
  quit 1
end
let clock_to_q_ps = clock_to_q * 1e12
echo "merit: clock to q $&clock_to_q_ps ps on the toggling 5 mV decision"

* Search between the clock-to-Q and twice it, with neither end confirmed
let low = clock_to_q
let high = 2 * clock_to_q
let low_seen = 0
let high_seen = 0
let failed = 0
let step = 0
alterparam toggle = 0

* Expected q after each of the 32 decisions: +200/+5, +200/-5, -200/-5 and -200/+5 mV
compose expected values 1 1 1 1 1 1 1 1 1 0 1 0 1 0 1 0 0 0 0 0 0 0 0 0 0 1 0 1 0 1 0 1

* Halve the bracket until it is within 1 % of its passing end, and then try any end that
* no run has confirmed. F_c moves by less than its period does, so a 1 % bracket knows F_c
* to 1 %. Each step runs two warm-up cycles and 32 decisions at the trial period and
* judges q and qb 20 ps before the next rising edge, as the overdrive post script does.
while step lt 20
  if high - low gt 0.01 * high
    let trial = (low + high) / 2
  else
    if high_seen eq 0
      let trial = high
    else
      if low_seen eq 0
        let trial = low
      else
        break
      end
    end
  end

  * Simulate the patterns. The reset clears the event-driven state that XSPICE devices
  * (as in a behavioural stand-in) otherwise carry into the next transient.
  alterparam period = $&trial
  alterparam patterns = 1
  reset
  let time_step = trial / 40
  let stop = 34.5 * trial - 10e-12
  tran $&time_step $&stop

  * Judge each decision. The measures go to /dev/null so that their lines are not read
  * as figures of the run.
  let supply = v(vdd)[0]
  let margin = 0.1 * supply
  let errors = 0
  let index = 0
  set wrong = ""
  while index lt 32
    let due = (index + 3.5) * trial - 20e-12
    meas tran q_level find v(q) at=$&due > /dev/null
    meas tran qb_level find v(qb) at=$&due > /dev/null
    let is_high = (q_level gt (supply - margin)) * (qb_level lt margin)
    let is_low = (q_level lt margin) * (qb_level gt (supply - margin))
    let right = expected[index] * is_high + (1 - expected[index]) * is_low
    let errors = errors + 1 - right
    if right eq 0
      set wrong = "$wrong $&index"
    end
    let index = index + 1
  end
  set step_errors = "$&errors"

  * Keep the waveform of every passing step, so the file ends with the shortest period
  if errors eq 0
    set wr_singlescale
    set wr_vecnames
    wrdata merit_patterns.txt v(clk) v(q) v(qb) v(vdd) v(inp) v(inn) i(vdd)
  end
  setplot const
  destroy all
  let step = step + 1
  echo "merit: step $&step, period $&trial s, $step_errors wrong:$wrong"

  * Narrow the bracket, and fail when an end decides against its side
  if $step_errors eq 0
    if trial eq low
      echo "merit: no wrong decision even at the shortest period of the bracket"
      let failed = 1
      break
    end
    let high = trial
    let high_seen = 1
  else
    if trial eq high
      echo "merit: wrong decisions at the longest period of the bracket"
      let failed = 1
      break
    end
    let low = trial
    let low_seen = 1
  end
end

if failed + (low_seen eq 0) + (high_seen eq 0)
  echo "merit: no shortest clock period between one and two clock-to-Q delays"
  quit 1
end
echo "merit: shortest passing period $&high s, longest failing period $&low s"

* Run one latch cycle on the 5 mV split at 500 MHz, as the regen bench does
alterparam period = 2e-9
alterparam patterns = 0
reset
tran 5e-12 2.2e-9 0 5e-12
set wr_singlescale
set wr_vecnames
wrdata merit_regen.txt v(clk) v(inp) v(inn) v(xdut.outp) v(xdut.outn)
quit 0
.endc
.end
