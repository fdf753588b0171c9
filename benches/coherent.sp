* comparator coherent sampling on bin 31 of 64

* Supply and a 500 MHz clock, rising through vdd/2 at 0.2 ns + 2k ns
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.19n 20p 20p 0.98n 2n)

* Differential input about vdd - 0.1 V. The control block sets the split's level
* or step (vsplit) and the sine's amplitude and phase at t = 0 (vswing, vangle).
* The sine runs at 31/64 of the clock, 242.1875 MHz.
vsplit split 0 pwl(0 0 1n 0)
vswing swing 0 dc 0
vangle angle 0 dc 0
bdiff diff 0 v = v(split) + v(swing) * sin(2*pi*242.1875e6*time + v(angle))
binp inp 0 v = {vdd - 0.1} + 0.5*v(diff)
binn inn 0 v = {vdd - 0.1} - 0.5*v(diff)

xdut vdd vss clk inp inn q qb comparator

* Load q and qb as the overdrive bench does
cq q 0 5f
cqb qb 0 5f

* Use KLU with a pivot tolerance of 0.1 and a current tolerance of 100 pA, as the offset
* bench does. With KLU's defaults every aperture transient on the core of commit 2f885d0
* stopped at 0.4 ps at tt_1v80_27 (timestep too small).
.option klu abstol=1e-10 pivrel=0.1

.control
* Set the stimulus and the search brackets
setplot const
let amplitude = 0.12
let reference = 0.05
let least_allowed = 2e-3
let frequency = 242.1875e6
let bin_angle = 2 * pi / 64
let record_edge = 4.2e-9
let read_edge = 2.2e-9
let step_half = 5e-3
let ramp = 10e-12
let failed = 0

* Find the offset by bisection on a DC split from -30 to +30 mV, ten halvings and then
* any end of the bracket that no decision has confirmed. Each step is its own
* transient with a warm-up decision at 0.2 ns and the reading at 2.2 ns, and q is read
* 1.95 ns after that edge, past the 1.15 ns clock-to-Q of the slow corners. The step is
* capped at 20 ps throughout, as in the offset bench.
let low = -30e-3
let high = 30e-3
let low_seen = 0
let high_seen = 0
let step = 0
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

  * Decide on the split
  reset
  alter @vsplit[pwl] = [ 0 $&input 1n $&input ]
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
  echo "coherent: offset step $&step, split $&input V, q $q_level V, qb $qb_level V"
  if $resolved eq 0
    echo "coherent: q and qb are not on opposite rails"
    let failed = 1
    break
  end

  * Narrow the bracket, and fail when an end decides against its side
  if $decided
    if input eq low
      echo "coherent: q is high at the low end of the offset bracket"
      let failed = 1
      break
    end
    let high = input
    let high_seen = 1
  else
    if input eq high
      echo "coherent: q is low at the high end of the offset bracket"
      let failed = 1
      break
    end
    let low = input
    let low_seen = 1
  end
end
if failed + (low_seen eq 0) + (high_seen eq 0)
  echo "coherent: no switch point between -30 and +30 mV"
  quit 1
end
let vos = (low + high) / 2

* Find the aperture delay by bisection on the time of a step from vos - 5 mV to
* vos + 5 mV (a 10 ps ramp, timed at its middle), from 500 ps before to 500 ps after
* the edge at 2.2 ns. A step before the sampling instant leaves q high, a later one
* leaves it low. Nine halvings resolve 2 ps, and the ends are checked as above.
let below = vos - step_half
let above = vos + step_half
let early = -500e-12
let late = 500e-12
let early_seen = 0
let late_seen = 0
let step = 0
while step lt 11
  if step lt 9
    let delay = (early + late) / 2
  else
    if early_seen eq 0
      let delay = early
    else
      if late_seen eq 0
        let delay = late
      else
        break
      end
    end
  end

  * Decide on the step
  let ramp_start = read_edge + delay - ramp / 2
  let ramp_end = read_edge + delay + ramp / 2
  reset
  alter @vsplit[pwl] = [ 0 $&below $&ramp_start $&below $&ramp_end $&above ]
  tran 20p 4.15n 0 20p

  * Read q and qb as above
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
  let delay_ps = delay * 1e12
  echo "coherent: aperture step $&step, step at $&delay_ps ps, q $q_level V, qb $qb_level V"
  if $resolved eq 0
    echo "coherent: q and qb are not on opposite rails"
    let failed = 1
    break
  end

  * Narrow the bracket
  if $decided
    if delay eq late
      echo "coherent: q is high with the step at the late end of the aperture bracket"
      let failed = 1
      break
    end
    let early = delay
    let early_seen = 1
  else
    if delay eq early
      echo "coherent: q is low with the step at the early end of the aperture bracket"
      let failed = 1
      break
    end
    let late = delay
    let late_seen = 1
  end
end
if failed + (early_seen eq 0) + (late_seen eq 0)
  echo "coherent: no sampling instant between -500 and +500 ps of the edge"
  quit 1
end
let aperture = (early + late) / 2

* Choose the phase at the first sampling instant. On bin 31 the 64 samples take the
* phases phase + k 5.625 degrees, k = 0 to 63, in some order, so only phases within one
* 5.625 degree step need a trial. Keep the trial whose nearest sample lies farthest
* from the threshold, and fail when that is under 2 mV.
let threshold = reference + vos
let turns = vector(64)
let best_margin = -1
let best_phase = 0
let trial = 0
while trial lt 128
  let phase = trial * bin_angle / 128
  let distances = abs(amplitude * sin(phase + turns * bin_angle) - threshold)
  let least = vecmin(distances)
  if least gt best_margin
    let best_margin = least
    let best_phase = phase
  end
  let trial = trial + 1
end
let vos_mv = vos * 1e3
let aperture_ps = aperture * 1e12
let phase_deg = best_phase * 180 / pi
let margin_mv = best_margin * 1e3
echo "coherent_vos_mv = $&vos_mv"
echo "aperture_ps = $&aperture_ps"
echo "coherent: phase $&phase_deg degrees keeps every sample $&margin_mv mV from the threshold"
if best_margin lt least_allowed
  echo "coherent: no phase keeps every sample 2 mV from the threshold"
  quit 1
end
echo "phase_deg = $&phase_deg"

* Run two warm-up cycles and the 64 decisions from the edge at 4.2 ns, and stop 10 ps
* before the edge after the last one
let start_angle = best_phase - 2 * pi * frequency * (record_edge + aperture)
let level = -reference
reset
alter @vsplit[pwl] = [ 0 $&level 1n $&level ]
alter vswing dc = $&amplitude
alter vangle dc = $&start_angle
tran 50p 132.19n

* Write the waveforms and the measured setup for the post script
set wr_singlescale
set wr_vecnames
wrdata coherent.txt v(clk) v(q) v(qb) v(vdd) v(inp) v(inn)
let amplitude_mv = amplitude * 1e3
let reference_mv = reference * 1e3
echo "vos_mv = $&vos_mv" > coherent_setup.txt
echo "aperture_ps = $&aperture_ps" >> coherent_setup.txt
echo "phase_deg = $&phase_deg" >> coherent_setup.txt
echo "amplitude_mv = $&amplitude_mv" >> coherent_setup.txt
echo "reference_mv = $&reference_mv" >> coherent_setup.txt
quit 0
.endc
.end
