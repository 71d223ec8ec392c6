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

* 5 GHz clock at the clock buffer's levels, CKP rising at 25 ps
* Draw the trapezoids with behavioural sources, which set no breakpoints: the corners of pulse sources
* each cut the time step and cost 15 % more time points for the same thresholds.
VCKCM ckcm 0 pwl(0 0 1n {vdd-0.92})
BCKP ckp ckcm V = pwl(time - 200p * floor(time / 200p), 0, -0.15, 10p, -0.15, 40p, 0.15, 110p, 0.15, 140p, -0.15, 200p, -0.15)
BCKN ckn ckcm V = pwl(time - 200p * floor(time / 200p), 0, 0.15, 10p, 0.15, 40p, -0.15, 110p, -0.15, 140p, 0.15, 200p, 0.15)

* summing-node common mode, the preset and one trial source a comparator
VCM cm 0 pwl(0 0 1n {vdd-0.2})
VPRESET preset 0 dc 0
VTHI dhi preset dc 66.7m
EHIP inp_hi cm dhi 0 0.5
EHIN inn_hi cm dhi 0 -0.5
VTMID dmid preset dc 0
EMIDP inp_mid cm dmid 0 0.5
EMIDN inn_mid cm dmid 0 -0.5
VTLO dlo preset dc -66.7m
ELOP inp_lo cm dlo 0 0.5
ELON inn_lo cm dlo 0 -0.5

* cmp_hi, cmp_mid, and cmp_lo as cmp_thr with inputs and outputs swapped
* (cop and con are each cell's own OUTP and OUTN), all at trim code +0
XHI inp_hi inn_hi ckp ckn cop_hi con_hi vbn 0 0 0 0 0 0 vdd 0 cmp_thr
XMID inp_mid inn_mid ckp ckn cop_mid con_mid vbn 0 0 0 0 0 0 vdd 0 cmp_zero
XLO inn_lo inp_lo ckp ckn cop_lo con_lo vbn 0 0 0 0 0 0 vdd 0 cmp_thr


.control
set comparators = ( hi mid lo )
save vdd cop_hi con_hi cop_mid con_mid cop_lo con_lo
foreach c $comparators
  save x{$c}.mn x{$c}.mp x{$c}.esm x{$c}.erm x{$c}.tm x{$c}.ess x{$c}.ers x{$c}.ts x{$c}.trs x{$c}.trk x{$c}.trv
end

* bisection set-up, each bracket centred on its target
let target_hi = 66.7e-3
let target_mid = 0
let target_lo = -66.7e-3
let sense_hi = 1
let sense_mid = 1
let sense_lo = -1
let span = 120e-3
let steps = 12
let warm = 7
let period = 200e-12
let boundary = 115e-12 + warm * period
let trials = 2 * steps * 2
let finish = boundary + (trials + 1) * period
echo bench_bisect span_v $&span steps $&steps
let cycle = 0
let next = 0
let value = 0
let held = 0
let decision = 0
foreach c $comparators
  let trial_$c = 0
end

* ramp up over the first 5 clock cycles and settle for 2 more
* Keep the maximum step at 5 ps: it moves no threshold by more than one bisection step from 2 ps and,
* with the clock's breakpoints gone, reads the largest Vce about 4 mV low; at 10 ps a latch lost its preset.
delete all
stop when time > $&boundary
tran 1p $&finish 0 5p

* Bisect after a low and after a high decision, step by step in turn, so that both searches see the
* same self-heating history (the thermal time constant of an instance is about 5 ns).
let level_n = -0.25
let level_p = 0.25
foreach side n p
  foreach c $comparators
    let low_{$side}_{$c} = target_$c - span
    let high_{$side}_{$c} = target_$c + span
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

* largest collector-emitter voltage of every npn13G2 group, by its collector and emitter nets
let finished = time[length(time) - 1] * 1e9
echo simulated_ns $&finished
foreach c $comparators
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
  let vce = vecmax(v(x{$c}.mn) - v(vdd))
  echo bench_vce $c qbm $&vce
  let vce = vecmax(v(cop_$c) - v(x{$c}.mp))
  echo bench_vce $c qnsa $&vce
  let vce = vecmax(v(con_$c) - v(x{$c}.mn))
  echo bench_vce $c qnsb $&vce
  let vce = vecmax(v(x{$c}.trs) - v(x{$c}.trk))
  echo bench_vce $c qtc $&vce
  let vce = vecmax(v(x{$c}.trv) - v(x{$c}.trk))
  echo bench_vce $c qtd $&vce
  let vce = vecmax(v(vdd) - v(x{$c}.trv))
  echo bench_vce $c qtv $&vce
  let vce = vecmax(v(x{$c}.mp) - v(x{$c}.trs))
  echo bench_vce $c qkp $&vce
  let vce = vecmax(v(x{$c}.mn) - v(x{$c}.trs))
  echo bench_vce $c qkn $&vce
end
echo bench_end cycles $&cycle
.endc
.end
