Offset-trim bench

* The corner's .param vdd comes after this one and wins.
.param vdd=2.5
.include build/dfe/cmp_thr/cmp_thr.spice
.include build/dfe/cmp_zero/cmp_zero.spice

* ngspice's KLU solver: on the extracted cells at typ it gives the default solver's figures in about three
* quarters of its CPU time (Comparator bench cost, One transient a search).
.options klu

* Every source ramps up from zero within 1 ns, so the operating point of each transient is the trivial
* one near zero. ngspice's DC analysis of three cells failed at every corner but fast (singular
* matrices at the dummies' inner nodes, then a time step too small in the sense pair), so the DC
* thresholds are taken in track mode by a servo in a transient that steps slowly through the codes.
* The bench holds cmp_thr (as cmp_hi) and cmp_zero (as cmp_mid). cmp_lo, which the comparator bench runs
* as cmp_thr with its inputs and outputs swapped, is left out: without mismatch its trim is cmp_hi's
* mirrored (on the comparators without a preamplifier, in the clean-clone CI run of 0b11cc1, its figures lay
* within 0.15 mV of cmp_hi's), and a third cell made this bench, the longest of the sign-off, half as slow again.

* supply, one source a comparator so that each cell's current can be read
VDD vdd 0 pwl(0 0 1n {vdd})
VSHI vdd vdd_hi dc 0
VSMID vdd vdd_mid dc 0
* reference 40 times the cells' unit, as in the comparator bench
IREF vdd vbn pwl(0 10u 1n 4m)
XMREF vbn vbn 0 0 sg13_hv_nmos w=640u l=1u ng=80 m=1

* clock: held with CKN high (the master tracks) for the servo staircase; 5 GHz, CKP rising at 25 ps, in
* the clocked transient
VCKCM ckcm 0 pwl(0 0 1n {vdd-0.92})
VHOLD hold 0 dc 1
BCKP ckp ckcm V = v(hold) > 0.5 ? -0.15 : pwl(time - 200p * floor(time / 200p), 0, -0.15, 10p, -0.15, 40p, 0.15, 110p, 0.15, 140p, -0.15, 200p, -0.15)
BCKN ckn ckcm V = v(hold) > 0.5 ? 0.15 : pwl(time - 200p * floor(time / 200p), 0, 0.15, 10p, 0.15, 40p, -0.15, 110p, -0.15, 140p, 0.15, 200p, 0.15)

* the trim code, the same on both comparators. A state from 0 to 63 walks the codes -31 to -0
* and +0 to +31, so that the sign turns over while the magnitude is zero; each table below gives,
* state by state, the signed code, a bit of the magnitude or the sign (TR5 high for a negative code).
* The state walks every code in the servo staircase, a state a nanosecond from 2 ns (state 0 from 0 to 3 ns,
* states 16 and 48 for 2 ns), each change within 1 ps; in the clocked transient VCODE sets it.
.func stair(u) {floor(u) - 1 + min((u - floor(u)) * 1000, 1)}
VWALK walk 0 dc 1
VCODE codestate 0 dc 32
BSTATE state 0 V = v(walk) > 0.5 ? min(max(stair(time * 1e9 - 2), 0), 16) + min(max(stair(time * 1e9 - 3) - 16, 0), 32) + min(max(stair(time * 1e9 - 4) - 48, 0), 15) : v(codestate)
BCODE code 0 V = pwl(v(state), 0, -31, 1, -30, 2, -29, 3, -28, 4, -27, 5, -26, 6, -25, 7, -24, 8, -23, 9, -22, 10, -21, 11, -20, 12, -19, 13, -18, 14, -17, 15, -16, 16, -15, 17, -14, 18, -13, 19, -12, 20, -11, 21, -10, 22, -9, 23, -8, 24, -7, 25, -6, 26, -5, 27, -4, 28, -3, 29, -2, 30, -1, 31, 0, 32, 0, 33, 1, 34, 2, 35, 3, 36, 4, 37, 5, 38, 6, 39, 7, 40, 8, 41, 9, 42, 10, 43, 11, 44, 12, 45, 13, 46, 14, 47, 15, 48, 16, 49, 17, 50, 18, 51, 19, 52, 20, 53, 21, 54, 22, 55, 23, 56, 24, 57, 25, 58, 26, 59, 27, 60, 28, 61, 29, 62, 30, 63, 31)
BTR0 tr0_set 0 V = v(vdd) * pwl(v(state), 0, 1, 1, 0, 2, 1, 3, 0, 4, 1, 5, 0, 6, 1, 7, 0, 8, 1, 9, 0, 10, 1, 11, 0, 12, 1, 13, 0, 14, 1, 15, 0, 16, 1, 17, 0, 18, 1, 19, 0, 20, 1, 21, 0, 22, 1, 23, 0, 24, 1, 25, 0, 26, 1, 27, 0, 28, 1, 29, 0, 30, 1, 31, 0, 32, 0, 33, 1, 34, 0, 35, 1, 36, 0, 37, 1, 38, 0, 39, 1, 40, 0, 41, 1, 42, 0, 43, 1, 44, 0, 45, 1, 46, 0, 47, 1, 48, 0, 49, 1, 50, 0, 51, 1, 52, 0, 53, 1, 54, 0, 55, 1, 56, 0, 57, 1, 58, 0, 59, 1, 60, 0, 61, 1, 62, 0, 63, 1)
BTR1 tr1_set 0 V = v(vdd) * pwl(v(state), 0, 1, 1, 1, 2, 0, 3, 0, 4, 1, 5, 1, 6, 0, 7, 0, 8, 1, 9, 1, 10, 0, 11, 0, 12, 1, 13, 1, 14, 0, 15, 0, 16, 1, 17, 1, 18, 0, 19, 0, 20, 1, 21, 1, 22, 0, 23, 0, 24, 1, 25, 1, 26, 0, 27, 0, 28, 1, 29, 1, 30, 0, 31, 0, 32, 0, 33, 0, 34, 1, 35, 1, 36, 0, 37, 0, 38, 1, 39, 1, 40, 0, 41, 0, 42, 1, 43, 1, 44, 0, 45, 0, 46, 1, 47, 1, 48, 0, 49, 0, 50, 1, 51, 1, 52, 0, 53, 0, 54, 1, 55, 1, 56, 0, 57, 0, 58, 1, 59, 1, 60, 0, 61, 0, 62, 1, 63, 1)
BTR2 tr2_set 0 V = v(vdd) * pwl(v(state), 0, 1, 1, 1, 2, 1, 3, 1, 4, 0, 5, 0, 6, 0, 7, 0, 8, 1, 9, 1, 10, 1, 11, 1, 12, 0, 13, 0, 14, 0, 15, 0, 16, 1, 17, 1, 18, 1, 19, 1, 20, 0, 21, 0, 22, 0, 23, 0, 24, 1, 25, 1, 26, 1, 27, 1, 28, 0, 29, 0, 30, 0, 31, 0, 32, 0, 33, 0, 34, 0, 35, 0, 36, 1, 37, 1, 38, 1, 39, 1, 40, 0, 41, 0, 42, 0, 43, 0, 44, 1, 45, 1, 46, 1, 47, 1, 48, 0, 49, 0, 50, 0, 51, 0, 52, 1, 53, 1, 54, 1, 55, 1, 56, 0, 57, 0, 58, 0, 59, 0, 60, 1, 61, 1, 62, 1, 63, 1)
BTR3 tr3_set 0 V = v(vdd) * pwl(v(state), 0, 1, 1, 1, 2, 1, 3, 1, 4, 1, 5, 1, 6, 1, 7, 1, 8, 0, 9, 0, 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0, 16, 1, 17, 1, 18, 1, 19, 1, 20, 1, 21, 1, 22, 1, 23, 1, 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 0, 31, 0, 32, 0, 33, 0, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0, 40, 1, 41, 1, 42, 1, 43, 1, 44, 1, 45, 1, 46, 1, 47, 1, 48, 0, 49, 0, 50, 0, 51, 0, 52, 0, 53, 0, 54, 0, 55, 0, 56, 1, 57, 1, 58, 1, 59, 1, 60, 1, 61, 1, 62, 1, 63, 1)
BTR4 tr4_set 0 V = v(vdd) * pwl(v(state), 0, 1, 1, 1, 2, 1, 3, 1, 4, 1, 5, 1, 6, 1, 7, 1, 8, 1, 9, 1, 10, 1, 11, 1, 12, 1, 13, 1, 14, 1, 15, 1, 16, 0, 17, 0, 18, 0, 19, 0, 20, 0, 21, 0, 22, 0, 23, 0, 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0, 30, 0, 31, 0, 32, 0, 33, 0, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0, 40, 0, 41, 0, 42, 0, 43, 0, 44, 0, 45, 0, 46, 0, 47, 0, 48, 1, 49, 1, 50, 1, 51, 1, 52, 1, 53, 1, 54, 1, 55, 1, 56, 1, 57, 1, 58, 1, 59, 1, 60, 1, 61, 1, 62, 1, 63, 1)
BTR5 tr5_set 0 V = v(vdd) * pwl(v(state), 0, 1, 1, 1, 2, 1, 3, 1, 4, 1, 5, 1, 6, 1, 7, 1, 8, 1, 9, 1, 10, 1, 11, 1, 12, 1, 13, 1, 14, 1, 15, 1, 16, 1, 17, 1, 18, 1, 19, 1, 20, 1, 21, 1, 22, 1, 23, 1, 24, 1, 25, 1, 26, 1, 27, 1, 28, 1, 29, 1, 30, 1, 31, 1, 32, 0, 33, 0, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0, 40, 0, 41, 0, 42, 0, 43, 0, 44, 0, 45, 0, 46, 0, 47, 0, 48, 0, 49, 0, 50, 0, 51, 0, 52, 0, 53, 0, 54, 0, 55, 0, 56, 0, 57, 0, 58, 0, 59, 0, 60, 0, 61, 0, 62, 0, 63, 0)

* the code's lines reach the cells through 50 ps of RC, as from static logic: an instant step of a
* gate stopped the transient at a code change (time step too small on a bit's drain)
RTR0 tr0_set tr0 1k
CTR0 tr0 0 50f
RTR1 tr1_set tr1 1k
CTR1 tr1 0 50f
RTR2 tr2_set tr2 1k
CTR2 tr2 0 50f
RTR3 tr3_set tr3 1k
CTR3 tr3 0 50f
RTR4 tr4_set tr4 1k
CTR4 tr4 0 50f
RTR5 tr5_set tr5 1k
CTR5 tr5 0 50f

* The clocked searches run inside the transient, one resume a code: each stop and resume of ngspice sets up
* every compact-model instance again (0.6 to 1.1 s of CPU on these cells). A search is a bisection of 7 steps
* over centre +- span after a low and after a high preset decision in turn, four cycles a step: preset n
* (-0.25 V), trial n, preset p (+0.25 V), trial p. Cycle c (from 1) of a search spans x = c - 1 to c, with x
* counted in clock periods from SEG, the search's start, which the control sets for each code; at its default
* of 1 s every schedule holds its start. Each input changes in 1 ps at the start of a cycle, before the
* master tracks, between two time points (VBRK).
.include $ROOT/benches/bisect.spice
.param span=8m
VSPAN spanv 0 dc {span}
VSEG seg 0 dc 1
* VBRK's corners, at each cycle's start and 1 ps either side of it, are time points of the clocked
* transient; the control sets them from the search's first cycle (at its default of 1 s there are none)
VBRK brk 0 pulse(0 1 1 1p 1p 198p 200p)
BX x 0 V = max((time - v(seg)) / 200p, -1)
* the phase within a step (0 to 4) of the 28 search cycles, and 0 before them
BQ q 0 V = min(max(v(x), 0), 27.99) - 4 * floor(min(max(v(x), 0), 27.99) / 4)
BPRE preset 0 V = -0.25 * (ramp(v(q), 0) - ramp(v(q), 1)) + 0.25 * (ramp(v(q), 2) - ramp(v(q), 3))
* the n side's trial in its two cycles of a step, the p side's otherwise
BSELN seln 0 V = ramp(v(q), 0) - ramp(v(q), 2)

* summing-node common mode and, for each comparator, its input: the preset level and its trial, or the target
* and a servo. In the staircase the servo adds the input that balances the master's outputs: it integrates
* the outputs' difference on 1 pF and is shorted out otherwise, at 5 mA/V (at 2.5 mA/V and 1 ns a code, 0.2 to
* 0.4 mV was left between the master's outputs at some codes after extraction). 1 Gohm gives each
* integrator's node a DC path, so that the clocked transient's operating point needs no fallback. Each centre
* source holds the comparator's target for the servo and is then set to each code's bracket centre.
VCM cm 0 pwl(0 0 1n {vdd-0.2})
VSERVO servo 0 dc 0
VCENHI cen_hi 0 dc 66.7m
XBNHI x cop_hi con_hi cen_hi tn_hi bisect off=1 sense=1 span={span}
XBPHI x cop_hi con_hi cen_hi tp_hi bisect off=3 sense=1 span={span}
BDHI dhi 0 V = v(preset) + v(seln) * v(tn_hi) + (1 - v(seln)) * v(tp_hi) + v(servo) * v(fbhi)
BFBHI 0 fbhi I = -5m * v(servo) * (v(xhi.mp) - v(xhi.mn))
CFBHI fbhi 0 1p
RFBHI fbhi 0 1g
EHIP inp_hi cm dhi 0 0.5
EHIN inn_hi cm dhi 0 -0.5
VCENMID cen_mid 0 dc 0
XBNMID x cop_mid con_mid cen_mid tn_mid bisect off=1 sense=1 span={span}
XBPMID x cop_mid con_mid cen_mid tp_mid bisect off=3 sense=1 span={span}
BDMID dmid 0 V = v(preset) + v(seln) * v(tn_mid) + (1 - v(seln)) * v(tp_mid) + v(servo) * v(fbmid)
BFBMID 0 fbmid I = -5m * v(servo) * (v(xmid.mp) - v(xmid.mn))
CFBMID fbmid 0 1p
RFBMID fbmid 0 1g
EMIDP inp_mid cm dmid 0 0.5
EMIDN inn_mid cm dmid 0 -0.5

* cmp_hi and cmp_mid
XHI inp_hi inn_hi ckp ckn cop_hi con_hi vbn tr0 tr1 tr2 tr3 tr4 tr5 vdd_hi 0 cmp_thr
XMID inp_mid inn_mid ckp ckn cop_mid con_mid vbn tr0 tr1 tr2 tr3 tr4 tr5 vdd_mid 0 cmp_zero


.control
set comparators = ( hi mid )
let target_hi = 66.7e-3
let target_mid = 0
let sense_hi = 1
let sense_mid = 1

* Clocked bisection at codes 0, 1, 16, 30 and 31 of each sign, after a low and after a high decision in
* turn, each code over +-span (8 mV) in 7 steps (0.125 mV). Code 0 is searched about its DC threshold from the
* staircase, which runs first, and every other code about code 0's clocked threshold moved by that code's DC
* shift: the trim DAC is static, so the clocked threshold moves with the DC one. Every vector the transients
* read is made here, in the constants plot, because one made after the first transient would stay in its plot.
let span = 0
let steps = 7
let share = 1
let settle = 1
* The clocked transient starts from a new power-up, so it runs 70 cycles (14 ns, about three of the
* instances' thermal time constants of 5 ns) before the first search. With 7, code 0, searched first, read
* 0.5 to 0.7 mV above the DC walk at typ and fast, where the codes searched later did not, and the clocked
* step from 0 to -1 grew by as much.
let warm = 70
let period = 200e-12
let boundary = 115e-12 + warm * period
let finish = boundary + 9 * (settle + 4 * steps) * period + 2e-12
let cycle = 0
let next = 0
let tc = 0
let i = 0
let w = 0
let dd = 0
let value = 0
let held = 0
let decision = 0
let level_n = -0.25
let level_p = 0.25
foreach c $comparators
  let trial_$c = 0
  let clocked0_$c = 0
  let dc_$c = vector(64) * 0
end


* servo staircase in track over every code: each code is held for 1 ns, and the servo's input at its end is
* that comparator's threshold. The changes from -16 to -15 and from +15 to +16 turn over every bit at once and
* are held 2 ns: on the comparators without a preamplifier +15 to +16 still left 0.37 to 0.70 mV between the
* master's outputs after 1 ns, and on the preamplified ones -16 to -15 left 0.53 mV at cold_low. At typ the walk
* at 1 ns a code gave the same ranges as at 2 ns within 0.2 mV. Each code is read at its last time point
* (at most 50 ps before its end).
alter vservo dc = 1
save vdd vshi#branch vsmid#branch fbhi fbmid spanv
foreach c $comparators
  save x{$c}.mn x{$c}.mp
end
tran 1p 68n 0 50p
let span = v(spanv)[0]
let state = 0
let tc = 3e-9
while state lt 64
  let i = floor(mean(time le tc) * length(time) + 0.5) - 1
  if i lt 0
    echo bench_fault no time point before the end of state $&state
  end
  let value_hi = (target_hi + v(fbhi)[i]) * 1000
  let value_mid = (target_mid + v(fbmid)[i]) * 1000
  let balance = abs(v(xhi.mp)[i] - v(xhi.mn)[i]) + abs(v(xmid.mp)[i] - v(xmid.mn)[i])
  echo bench_dc $&state $&value_hi $&value_mid $&balance
  let dc_hi[$&state] = value_hi / 1000
  let dc_mid[$&state] = value_mid / 1000
  if state eq 32
    foreach c $comparators
      let value = vs{$c}#branch[i]
      echo bench_supply $c $&value
    end
  end
  let state = state + 1
  let tc = tc + 1e-9
  if state eq 16 or state eq 48
    let tc = tc + 1e-9
  end
end
echo bench_dc_end states $&state
alter vservo dc = 0
alter vwalk dc = 0

alter vhold dc = 0
alter vcode dc = 32
delete all
save vdd cop_hi con_hi cop_mid con_mid tn_hi tp_hi tn_mid tp_mid
foreach c $comparators
  save x{$c}.mn x{$c}.mp x{$c}.pp x{$c}.pn x{$c}.ep x{$c}.esm x{$c}.erm x{$c}.tm x{$c}.ess x{$c}.ers x{$c}.ts x{$c}.trk
  save xbn{$c}.b0 xbn{$c}.b1 xbn{$c}.b2 xbn{$c}.b3 xbn{$c}.b4 xbn{$c}.b5 xbn{$c}.b6
  save xbp{$c}.b0 xbp{$c}.b1 xbp{$c}.b2 xbp{$c}.b3 xbp{$c}.b4 xbp{$c}.b5 xbp{$c}.b6
end
alter @vbrk[pulse] = [ 0 1 $&boundary 1p 1p 198p 200p ]
stop when time > $&boundary
tran 1p $&finish 0 5p

foreach code 0 1 16 30 31 -1 -16 -30 -31
  let now = $code
  let state = now + 32
  if now lt 0
    let state = now + 31
  end
  alter vcode dc = $&state

  * brackets: code 0 about its DC threshold, the others about code 0 moved by a share of their DC shift
  foreach c $comparators
    let centre_$c = dc_{$c}[32]
    if now ne 0
      let centre_$c = clocked0_$c + share * (dc_{$c}[$&state] - dc_{$c}[32])
    end
    let value = centre_$c
    alter vcen$c dc = $&value
    let value = centre_$c * 1000
    echo bench_centre $code $c $&value
    foreach side n p
      let low_{$side}_{$c} = centre_$c - span
      let high_{$side}_{$c} = centre_$c + span
    end
  end
  echo bench_bisect $code span_v $&span steps $&steps

  * let the code settle for one cycle, before the first preset cycle: at typ, ten cycles gave the same clocked
  * thresholds at codes 0, 1, 16, 30, 31 and -1 within one step (0.125 mV), the change of sign included
  let cycle = cycle + settle
  let next = boundary + cycle * period
  alter vseg dc = $&next
  echo bench_settled $code $&cycle
  let next = boundary + (cycle + 4 * steps) * period
  delete all
  stop when time > $&next
  resume

  * read the code's cycles: each preset's held decision and each trial's value at its cycle's end, between
  * the time points about it, and each trial's decision from its track and hold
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
        echo bench_preset $code $c $&cycle $&value $&held
      end
      let cycle = cycle + 1
      let tc = boundary + cycle * period
      let i = floor(mean(time lt tc) * length(time) + 0.5)
      if i lt 1 or i gt length(time) - 1
        echo bench_fault no time points about the end of cycle $&cycle
      end
      let w = (tc - time[i - 1]) / (time[i] - time[i - 1])
      foreach c $comparators
        let dd = v(t{$side}_$c)
        let trial_$c = dd[i - 1] + w * (dd[i] - dd[i - 1])
        let dd = v(xb{$side}{$c}.b{$&step})
        let decision = dd[length(dd) - 1]
        let value = trial_$c * 1000
        echo bench_trial $code $c $&cycle $word $&step $&value $&decision
        if decision gt 0
          let high_{$side}_{$c} = trial_$c
        else
          let low_{$side}_{$c} = trial_$c
        end
      end
    end
    let step = step + 1
  end

  * code 0's clocked threshold, the midpoint of both searches, about which the other codes are searched
  if now eq 0
    foreach c $comparators
      let clocked0_$c = (low_n_$c + high_n_$c + low_p_$c + high_p_$c) / 4
    end
  end
end

* largest collector-emitter voltage of every npn13G2 group in the clocked transient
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
