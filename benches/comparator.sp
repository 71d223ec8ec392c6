Comparator threshold bench

* The corner's .param vdd comes after this one and wins.
.param vdd=2.5
.include build/dfe/cmp_thr/cmp_thr.spice
.include build/dfe/cmp_zero/cmp_zero.spice

* ngspice's KLU solver: on the extracted cells at typ it gives the default solver's figures in about three
* quarters of its CPU time (Comparator bench cost, One transient a search).
.options klu

* The transient starts warm. Its operating point is ngspice's transient operating point (optran in the
* control): 60 ns with every time-dependent source at its value at t = 0, which holds the clock in track,
* while the sources ramp up over the first 2 ns and a servo holds each comparator at its static threshold.
* The small side of each threshold comparator's sense pair heats over tens of nanoseconds at balance, which
* brings the thresholds of cmp_hi and cmp_lo up to 1 mV nearer zero; a search that starts 2 ns after a power-up
* reads them before then. ngspice's DC operating point at full supply fails on these cells (design review, S3).

* supply, and a reference 40 times the cells' unit (the tail's ratio kept) that follows the supply's ramp.
* The reference is a behavioural source: an independent current source reads zero in the transient after
* a ramped optran in this ngspice.
VDD vdd 0 dc {vdd}
BIREF vdd vbn I = 4m * min(max(v(vdd) / {vdd}, 0), 1)
XMREF vbn vbn 0 0 sg13_hv_nmos w=640u l=1u ng=80 m=1

* 5 GHz clock at the clock buffer's levels, CKP rising at 25 ps; CKN is high from t = 0 to 10 ps, so the
* operating point holds the clock in track (the master tracks).
* Draw the trapezoids with behavioural sources, which set no breakpoints: the corners of pulse sources
* each cut the time step and cost 15 % more time points for the same thresholds.
VCKCM ckcm 0 dc {vdd-0.92}
BCKP ckp ckcm V = pwl(time - 200p * floor(time / 200p), 0, -0.15, 10p, -0.15, 40p, 0.15, 110p, 0.15, 140p, -0.15, 200p, -0.15)
BCKN ckn ckcm V = pwl(time - 200p * floor(time / 200p), 0, 0.15, 10p, 0.15, 40p, -0.15, 110p, -0.15, 140p, 0.15, 200p, 0.15)

* The clocked search runs inside one transient, without stopping it: each stop and resume of ngspice sets
* up every compact-model instance again (0.6 to 1.1 s of CPU on these cells), and the deck before stopped 36 times.
* The search is a bisection of 8 steps over centre +- span after a low and after a high preset decision in
* turn, four cycles a step: preset n (-0.25 V), trial n, preset p (+0.25 V), trial p. Cycle c (from 1) of the
* search spans x = c - 1 to c, with x counted in clock periods from SEG, the search's start, which the
* control sets; at its default of 1 s every schedule holds its start. Each input changes in 1 ps at the start
* of a cycle, before the master tracks, between two time points (VBRK).
.param span=16m
VSPAN spanv 0 dc {span}
VSEG seg 0 dc 1
* VBRK's corners, at each cycle's start and 1 ps either side of it, are time points of the clocked
* transient; the control sets them from the search's first cycle (at its default of 1 s there are none)
VBRK brk 0 pulse(0 1 1 1p 1p 198p 200p)
BX x 0 V = max((time - v(seg)) / 200p, -1)
* the phase within a step (0 to 4) of the 32 search cycles, and 0 before them
BQ q 0 V = min(max(v(x), 0), 31.99) - 4 * floor(min(max(v(x), 0), 31.99) / 4)
* the preset level: in the search, and in three presets after it that time the clock-to-output delay
BPRE preset 0 V = -0.25 * (ramp(v(q), 0) - ramp(v(q), 1)) + 0.25 * (ramp(v(q), 2) - ramp(v(q), 3))
+ - 0.25 * (ramp(v(x), 32) - ramp(v(x), 33)) + 0.25 * (ramp(v(x), 33) - ramp(v(x), 34)) - 0.25 * (ramp(v(x), 34) - ramp(v(x), 35))
* the n side's trial in its two cycles of a step, the p side's otherwise
BSELN seln 0 V = ramp(v(q), 0) - ramp(v(q), 2)

.include $ROOT/benches/bisect.spice

* summing-node common mode and, for each comparator, its input: the preset level and its trial about the
* centre. Each centre is the comparator's target and the output of a servo, which is on in the operating
* point only: it integrates the master's output difference on 1 pF at 0.25 mA/V (a loop time constant of about
* 0.5 ns through the preamplifier's and the master's gains of 7 to 9), so the operating point balances the
* master, and from 1 ps the node holds that static threshold. At 2.5 mA/V 2 of the 84 runs stopped with a time
* step too small, one in the operating point and one in the clocked transient. 1 Gohm gives each integrator's
* node a DC path: without it the clocked transient's operating point failed at slow.
VCM cm 0 dc {vdd-0.2}
VSERVO servo 0 pwl(0 1 1p 0)
BCENHI cen_hi 0 V = 66.7m + v(fbhi)
XBNHI x cop_hi con_hi cen_hi tn_hi bisect off=1 sense=1 span={span}
XBPHI x cop_hi con_hi cen_hi tp_hi bisect off=3 sense=1 span={span}
BDHI dhi 0 V = v(preset) + v(seln) * v(tn_hi) + (1 - v(seln)) * v(tp_hi)
BFBHI 0 fbhi I = -250u * v(servo) * (v(xhi.mp) - v(xhi.mn))
CFBHI fbhi 0 1p
RFBHI fbhi 0 1g
EHIP inp_hi cm dhi 0 0.5
EHIN inn_hi cm dhi 0 -0.5
BCENMID cen_mid 0 V = v(fbmid)
XBNMID x cop_mid con_mid cen_mid tn_mid bisect off=1 sense=1 span={span}
XBPMID x cop_mid con_mid cen_mid tp_mid bisect off=3 sense=1 span={span}
BDMID dmid 0 V = v(preset) + v(seln) * v(tn_mid) + (1 - v(seln)) * v(tp_mid)
BFBMID 0 fbmid I = -250u * v(servo) * (v(xmid.mp) - v(xmid.mn))
CFBMID fbmid 0 1p
RFBMID fbmid 0 1g
EMIDP inp_mid cm dmid 0 0.5
EMIDN inn_mid cm dmid 0 -0.5
BCENLO cen_lo 0 V = -66.7m + v(fblo)
XBNLO x cop_lo con_lo cen_lo tn_lo bisect off=1 sense=-1 span={span}
XBPLO x cop_lo con_lo cen_lo tp_lo bisect off=3 sense=-1 span={span}
BDLO dlo 0 V = v(preset) + v(seln) * v(tn_lo) + (1 - v(seln)) * v(tp_lo)
BFBLO 0 fblo I = 250u * v(servo) * (v(xlo.mp) - v(xlo.mn))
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

* the search's set-up, made here in the constants plot so that the transient's plot reads it; the circuit's
* bisection has 8 steps
let target_hi = 66.7e-3
let target_mid = 0
let target_lo = -66.7e-3
let sense_hi = 1
let sense_mid = 1
let sense_lo = -1
let steps = 8
let warm = 10
let period = 200e-12
let boundary = 115e-12 + warm * period
let finish = boundary + (4 * steps + 3) * period + 2e-12
let span = 0
let cycle = 0
let tc = 0
let i = 0
let w = 0
let value = 0
let held = 0
let decision = 0
let edge = 0
let turn = 0
let dd = 0
let k = 0
let crossing = 0
let delay = 0

* the search's schedule, from its first cycle
alter vseg dc = $&boundary
alter @vbrk[pulse] = [ 0 1 $&boundary 1p 1p 198p 200p ]

* warm operating point: skip the Newton and stepping methods, ramp every source up over 2 ns and run 60 ns at
* a 50 ps largest step. The static threshold of cmp_hi then lies within 10 uV of its value after 150 ns at
* every corner, and after 40 ns it was 42 to 55 uV short. At a 100 ps largest step 2 or 3 of the 84 runs
* stopped in it with a time step too small. The deck stops on the schematic cells at typ (Comparator bench
* cost, Warm operating point).
optran 1 0 0 50p 60n 2n

* clocked transient from the warm operating point: 10 cycles for the clocked latches to settle, and search.
* Keep the maximum step at 5 ps: it moves no threshold by more than one bisection step from 2 ps and,
* with the clock's breakpoints gone, reads the largest Vce about 4 mV low; at 10 ps a latch lost its preset
* (and, on the cells with the trim DAC, the time step fell too small at typ).
save vdd spanv cop_hi con_hi cop_mid con_mid cop_lo con_lo tn_hi tp_hi tn_mid tp_mid tn_lo tp_lo cen_hi cen_mid cen_lo
foreach c $comparators
  save xbn{$c}.b0 xbn{$c}.b1 xbn{$c}.b2 xbn{$c}.b3 xbn{$c}.b4 xbn{$c}.b5 xbn{$c}.b6 xbn{$c}.b7
  save xbp{$c}.b0 xbp{$c}.b1 xbp{$c}.b2 xbp{$c}.b3 xbp{$c}.b4 xbp{$c}.b5 xbp{$c}.b6 xbp{$c}.b7
  save x{$c}.mn x{$c}.mp x{$c}.pp x{$c}.pn x{$c}.ep x{$c}.esm x{$c}.erm x{$c}.tm x{$c}.ess x{$c}.ers x{$c}.ts x{$c}.trk
end
tran 1p $&finish 0 5p

* each bracket's centre, the static threshold that the servo held in the operating point
let span = v(spanv)[0]
foreach c $comparators
  let value = v(cen_$c)[0] * 1000
  echo bench_centre $c $&value
end
echo bench_bisect span_v $&span steps $&steps

* Read each cycle's end, interpolated between the time points about it: a preset's held decision, and a trial's
* value; and each trial's decision from its track and hold. Cycle 4 k + 1 is the preset and 4 k + 2 the trial after a low decision of step k,
* 4 k + 3 and 4 k + 4 those after a high one.
let level_n = -0.25
let level_p = 0.25
let step = 0
while step lt steps
  foreach side n p
    let value = level_$side
    set word = low
    if value gt 0
      set word = high
    end
    let cycle = cycle + 1
    let tc = boundary + cycle * period
    let i = floor(mean(time lt tc) * length(time) + 0.5)
    if i lt 1 or i gt length(time) - 1
      echo bench_fault no time points about the end of cycle $&cycle
    end
    let w = (tc - time[i - 1]) / (time[i] - time[i - 1])
    foreach c $comparators
      let dd = sense_$c * (v(cop_$c) - v(con_$c))
      let held = dd[i - 1] + w * (dd[i] - dd[i - 1])
      echo bench_preset $c $&cycle $&value $&held
    end
    let cycle = cycle + 1
    let tc = boundary + cycle * period
    let i = floor(mean(time lt tc) * length(time) + 0.5)
    if i lt 1 or i gt length(time) - 1
      echo bench_fault no time points about the end of cycle $&cycle
    end
    let w = (tc - time[i - 1]) / (time[i] - time[i - 1])
    foreach c $comparators
      let dd = v(xb{$side}{$c}.b{$&step})
      let decision = dd[length(dd) - 1]
      let dd = v(t{$side}_$c)
      let value = (dd[i - 1] + w * (dd[i] - dd[i - 1])) * 1000
      echo bench_trial $c $&cycle $word $&step $&value $&decision
    end
  end
  let step = step + 1
end

* Clock to output: three presets of alternating sign, so that the second and the third each turn a full
* decision over. Each is measured from the clock pair's crossing as CKP rises, 110 ps into the cycle, to the
* outputs' crossing, interpolated between the time points about it, found by walking back from the cycle's
* end. A trial's decision is too weak to start from: near the threshold it reads 0.05 to 0.2 V at the end of
* its cycle.
let turn = 0
foreach level -0.25 0.25 -0.25
  let value = $level
  let cycle = cycle + 1
  let tc = boundary + cycle * period
  let i = floor(mean(time lt tc) * length(time) + 0.5)
  if i lt 1 or i gt length(time) - 1
    echo bench_fault no time points about the end of cycle $&cycle
  end
  let w = (tc - time[i - 1]) / (time[i] - time[i - 1])
  let turn = turn + 1
  foreach c $comparators
    let dd = sense_$c * (v(cop_$c) - v(con_$c))
    let held = dd[i - 1] + w * (dd[i] - dd[i - 1])
    echo bench_preset $c $&cycle $&value $&held
    if turn gt 1
      let edge = tc - period + 110e-12
      let k = i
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
