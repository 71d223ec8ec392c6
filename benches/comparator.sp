Comparator threshold bench

* The corner's .param vdd comes after this one and wins.
.param vdd=2.5
.include build/cmp_thr/cmp_thr.spice
.include build/cmp_zero/cmp_zero.spice

* Every source ramps up from zero within 1 ns, so the operating point is the trivial one near zero.
* The bistable latches made the operating point at full supply fail at some corners and samples.

* supply, and a reference 40 times the cells' unit (the tail's ratio kept) so that the six tail
* gates settle within the ramp
VDD vdd 0 pwl(0 0 1n {vdd})
IREF vdd vbn pwl(0 10u 1n 4m)
XMREF vbn vbn 0 0 sg13_hv_nmos w=640u l=1u ng=80 m=1

* 5 GHz clock at the clock buffer's levels, CKP rising at 25 ps; held with CKN high (the master tracks)
* while a servo finds each comparator's static threshold, about which the clocked search is centred.
* Draw the trapezoids with behavioural sources, which set no breakpoints: the corners of pulse sources
* each cut the time step and cost 15 % more time points for the same thresholds.
VCKCM ckcm 0 pwl(0 0 1n {vdd-0.92})
VHOLD hold 0 dc 0
BCKP ckp ckcm V = v(hold) > 0.5 ? -0.15 : pwl(time - 200p * floor(time / 200p), 0, -0.15, 10p, -0.15, 40p, 0.15, 110p, 0.15, 140p, -0.15, 200p, -0.15)
BCKN ckn ckcm V = v(hold) > 0.5 ? 0.15 : pwl(time - 200p * floor(time / 200p), 0, 0.15, 10p, 0.15, 40p, -0.15, 110p, -0.15, 140p, 0.15, 200p, 0.15)

* summing-node common mode, the preset and one trial source a comparator. While the clock is held, a servo
* adds to each trial source the input that balances the master's outputs: it integrates the outputs'
* difference on 1 pF (about 0.2 ns with the master's track gain of 2) and is shorted out otherwise. 1 Gohm
* gives each integrator's node a DC path: without it the clocked transient's operating point failed at slow.
VCM cm 0 pwl(0 0 1n {vdd-0.2})
VSERVO servo 0 dc 0
VPRESET preset 0 dc 0
VTHI dhi_t preset dc 66.7m
BSHI dhi dhi_t V = v(servo) * v(fbhi)
BFBHI 0 fbhi I = -2.5m * v(servo) * (v(xhi.mp) - v(xhi.mn))
CFBHI fbhi 0 1p
RFBHI fbhi 0 1g
EHIP inp_hi cm dhi 0 0.5
EHIN inn_hi cm dhi 0 -0.5
VTMID dmid_t preset dc 0
BSMID dmid dmid_t V = v(servo) * v(fbmid)
BFBMID 0 fbmid I = -2.5m * v(servo) * (v(xmid.mp) - v(xmid.mn))
CFBMID fbmid 0 1p
RFBMID fbmid 0 1g
EMIDP inp_mid cm dmid 0 0.5
EMIDN inn_mid cm dmid 0 -0.5
VTLO dlo_t preset dc -66.7m
BSLO dlo dlo_t V = v(servo) * v(fblo)
BFBLO 0 fblo I = 2.5m * v(servo) * (v(xlo.mp) - v(xlo.mn))
CFBLO fblo 0 1p
RFBLO fblo 0 1g
ELOP inp_lo cm dlo 0 0.5
ELON inn_lo cm dlo 0 -0.5

* cmp_hi, cmp_mid, and cmp_lo as cmp_thr with inputs and outputs swapped
* (cop and con are each cell's own OUTP and OUTN), all at trim code +0
XHI inp_hi inn_hi ckp ckn cop_hi con_hi vbn 0 0 0 0 0 0 vdd 0 cmp_thr
XMID inp_mid inn_mid ckp ckn cop_mid con_mid vbn 0 0 0 0 0 0 vdd 0 cmp_zero
XLO inn_lo inp_lo ckp ckn cop_lo con_lo vbn 0 0 0 0 0 0 vdd 0 cmp_thr


.control
set comparators = ( hi mid lo )

* bisection set-up, made here in the constants plot so that both transients read it
let target_hi = 66.7e-3
let target_mid = 0
let target_lo = -66.7e-3
let sense_hi = 1
let sense_mid = 1
let sense_lo = -1
let span = 16e-3
let steps = 8
let warm = 10
let period = 200e-12
let boundary = 115e-12 + warm * period
let trials = 2 * steps * 2
let finish = boundary + (trials + 4) * period
let cycle = 0
let next = 0
let value = 0
let held = 0
let decision = 0
let edge = 0
let turn = 0
let dd = 0
let k = 0
let crossing = 0
let delay = 0
foreach c $comparators
  let trial_$c = 0
  let centre_$c = 0
end

* static threshold of each comparator: the clock held in track and the servo on, 1 ns of ramp and 2 ns to
* settle, at a 50 ps largest step
alter vhold dc = 1
alter vservo dc = 1
save fbhi fbmid fblo
tran 1p 3n 0 50p
let last = length(time) - 1
let centre_hi = target_hi + v(fbhi)[last]
let centre_mid = target_mid + v(fbmid)[last]
let centre_lo = target_lo + v(fblo)[last]
foreach c $comparators
  let value = centre_$c * 1000
  echo bench_centre $c $&value
end
echo bench_bisect span_v $&span steps $&steps
alter vservo dc = 0
alter vhold dc = 0

* clocked transient: ramp up over the first 5 clock cycles and settle for 5 more. The preamplifiers' tails
* and trim units put about 14 pF of gate on VBN, a time constant of about 0.8 ns with the reference mirror:
* with 2 cycles to settle, 12 of 40 samples at slow had a latch that did not hold the first preset.
* Keep the maximum step at 5 ps: it moves no threshold by more than one bisection step from 2 ps and,
* with the clock's breakpoints gone, reads the largest Vce about 4 mV low; at 10 ps a latch lost its preset
* (and, on the cells with the trim DAC, the time step fell too small at typ).
delete all
save vdd cop_hi con_hi cop_mid con_mid cop_lo con_lo
foreach c $comparators
  save x{$c}.mn x{$c}.mp x{$c}.pp x{$c}.pn x{$c}.ep x{$c}.esm x{$c}.erm x{$c}.tm x{$c}.ess x{$c}.ers x{$c}.ts x{$c}.trk
end
stop when time > $&boundary
tran 1p $&finish 0 5p

* Bisect after a low and after a high decision, step by step in turn, so that both searches see the
* same self-heating history (the thermal time constant of an instance is about 5 ns).
let level_n = -0.25
let level_p = 0.25
foreach side n p
  foreach c $comparators
    let low_{$side}_{$c} = centre_$c - span
    let high_{$side}_{$c} = centre_$c + span
  end
end
let step = 0
while step lt steps
  foreach side n p
    * preset cycle, with the trial value already in place
    let value = level_$side
    alter vpreset dc = $&value
    set word = low
    if value gt 0
      set word = high
    end
    foreach c $comparators
      let trial_$c = (low_{$side}_{$c} + high_{$side}_{$c}) / 2
      let value = trial_$c
      alter vt$c dc = $&value
    end
    let cycle = cycle + 1
    let next = boundary + cycle * period
    delete all
    stop when time > $&next
    resume
    foreach c $comparators
      let held = sense_$c * (v(cop_$c)[length(time) - 1] - v(con_$c)[length(time) - 1])
      let value = level_$side
      echo bench_preset $c $&cycle $&value $&held
    end

    * trial cycle
    alter vpreset dc = 0
    let cycle = cycle + 1
    let next = boundary + cycle * period
    delete all
    stop when time > $&next
    resume
    foreach c $comparators
      let decision = sense_$c * (v(cop_$c)[length(time) - 1] - v(con_$c)[length(time) - 1])
      let value = trial_$c * 1000
      echo bench_trial $c $&cycle $word $&step $&value $&decision
      if decision gt 0
        let high_{$side}_{$c} = trial_$c
      else
        let low_{$side}_{$c} = trial_$c
      end
    end
  end
  let step = step + 1
end

* Clock to output: three presets of alternating sign, so that the second and the third each turn a full
* decision over. Each is measured from the clock pair's crossing as CKP rises, 110 ps into the cycle, to the
* outputs' crossing, interpolated between the time points about it, found by walking back from the cycle's
* end (meas fails on a transient that was stopped and resumed). A trial's decision is too weak to start from:
* near the threshold it reads 0.05 to 0.2 V at the end of its cycle.
let turn = 0
foreach level -0.25 0.25 -0.25
  let value = $level
  alter vpreset dc = $&value
  let cycle = cycle + 1
  let next = boundary + cycle * period
  delete all
  stop when time > $&next
  resume
  let turn = turn + 1
  foreach c $comparators
    let held = sense_$c * (v(cop_$c)[length(time) - 1] - v(con_$c)[length(time) - 1])
    echo bench_preset $c $&cycle $&value $&held
    if turn gt 1
      let edge = boundary + (cycle - 1) * period + 110e-12
      let dd = sense_$c * (v(cop_$c) - v(con_$c))
      let k = length(time) - 1
      while dd[k] * value gt 0 and time[k] gt edge
        let k = k - 1
      end
      let crossing = time[k] + (time[k + 1] - time[k]) * dd[k] / (dd[k] - dd[k + 1])
      let delay = (crossing - edge) * 1e12
      echo bench_delay $c $&cycle $&delay
    end
  end
end

* largest collector-emitter voltage of every npn13G2 group, by its collector and emitter nets
let finished = time[length(time) - 1] * 1e9
echo simulated_ns $&finished
foreach c $comparators
  let vce = vecmax(v(x{$c}.pn) - v(x{$c}.ep))
  echo bench_vce $c qpa $&vce
  let vce = vecmax(v(x{$c}.pp) - v(x{$c}.ep))
  echo bench_vce $c qpb $&vce
  let vce = vecmax(v(x{$c}.mn) - v(x{$c}.esm))
  echo bench_vce $c qsma $&vce
  let vce = vecmax(v(x{$c}.mp) - v(x{$c}.esm))
  echo bench_vce $c qsmb $&vce
  let vce = vecmax(v(x{$c}.mn) - v(x{$c}.erm))
  echo bench_vce $c qrma $&vce
  let vce = vecmax(v(x{$c}.mp) - v(x{$c}.erm))
  echo bench_vce $c qrmb $&vce
  let vce = vecmax(v(x{$c}.esm) - v(x{$c}.tm))
  echo bench_vce $c qcma $&vce
  let vce = vecmax(v(x{$c}.erm) - v(x{$c}.tm))
  echo bench_vce $c qcmb $&vce
  let vce = vecmax(v(con_$c) - v(x{$c}.ess))
  echo bench_vce $c qssa $&vce
  let vce = vecmax(v(cop_$c) - v(x{$c}.ess))
  echo bench_vce $c qssb $&vce
  let vce = vecmax(v(con_$c) - v(x{$c}.ers))
  echo bench_vce $c qrsa $&vce
  let vce = vecmax(v(cop_$c) - v(x{$c}.ers))
  echo bench_vce $c qrsb $&vce
  let vce = vecmax(v(x{$c}.ess) - v(x{$c}.ts))
  echo bench_vce $c qcsa $&vce
  let vce = vecmax(v(x{$c}.ers) - v(x{$c}.ts))
  echo bench_vce $c qcsb $&vce
  let vce = vecmax(v(cop_$c) - v(x{$c}.mp))
  echo bench_vce $c qnsa $&vce
  let vce = vecmax(v(con_$c) - v(x{$c}.mn))
  echo bench_vce $c qnsb $&vce
  let vce = vecmax(v(x{$c}.pp) - v(x{$c}.trk))
  echo bench_vce $c qkp $&vce
  let vce = vecmax(v(x{$c}.pn) - v(x{$c}.trk))
  echo bench_vce $c qkn $&vce
end
echo bench_end cycles $&cycle
.endc
.end
