Tap weight bench

* The corner's .param vdd comes after this one and wins.
.param vdd=2.5
.include build/dfe/summer/summer.spice
.include build/dfe/xor/xor.spice
.include build/dfe/tap_unit/tap_unit.spice

* One DC sweep of INDEX walks every point, each solved from the one before. The operating point at full
* supply failed at typ on the schematic cells (NaN in the npn13G2 self-heating, then gmin and source
* stepping), so the sweep starts at -5 with the supply at zero and ramps it to VDD at 0.
* The whole values of INDEX are stages: stages 0 to 43 are points 0 to 43, stages 44 to 54 turn TAPSGN
* over in twelfths of VDD with every unit at code 0, and stages 55 to 96 are points 44 to 85. Point 0 holds
* every unit at code 0 and point 1 adds the R_S test current. Points 2 to 43 have TAPSGN at 0 and points 44
* to 85 at VDD, each half with 14 points a unit, 7 a decision (DP high, then low) and one a code (0, 1, 2,
* 4, 8, 16, 31).
VINDEX index 0 dc -5
.func pointat(s) {s < 44 ? max(s, 0) : s < 55 ? -1 : s - 11}
.func within(n) {n - 2 - 42 * floor((n - 2) / 42)}
.func unitat(n) {n < 2 ? 0 : floor(within(n) / 14) + 1}
.func lowat(n) {n < 2 ? 0 : floor(within(n) / 7) - 2 * floor(within(n) / 14)}
.func stepat(n) {n < 2 ? -1 : within(n) - 7 * floor(within(n) / 7)}
.func signat(s) {min(max((s - 43) / 12, 0), 1)}
.func bitat(s, u, k) {unitat(pointat(s)) == u && (stepat(pointat(s)) == k + 1 || stepat(pointat(s)) == 6) ? 1 : 0}
.func decisionat(s, u) {unitat(pointat(s < 44 || s > 54 ? s : 55)) == u ? 1 - lowat(pointat(s < 44 || s > 54 ? s : 55)) : lowat(pointat(s < 44 || s > 54 ? s : 55))}

* Between two stages every line moves in 16 steps of the sweep, and holds each stage's value within half
* a step of it. A TAP bit or TAPSGN that jumped by VDD or 0.3 V from one point to the next failed to
* converge, and with 8 steps the sweep still fell back to gmin stepping or a transient operating point
* at slow and cold_low on the extracted cells. TAPSGN turns over in twelfths because steps of 0.09 V
* failed near the trip point of the XORs' sign inverters. Each line reads INDEX itself: lines that read
* a rounded index from another node failed where that node's rounding flipped between iterations.
.func moved(a, b, x) {a + (b - a) * min(max((x - floor(x) - 0.03125) / 0.9375, 0), 1)}

* supply, from zero at INDEX -5 to VDD at 0
BSUPPLY vdd 0 V = {vdd} * min(max(1 + v(index) / 5, 0), 1)

* the point and its unit under test, for the log; -1 between stages, on the ramp and on the turn of TAPSGN
BPOINT point 0 V = abs(v(index) - floor(v(index) + 0.5)) < 1e-3 && v(index) > -0.5 ? pointat(floor(v(index) + 0.5)) : -1
BUNIT unit 0 V = unitat(floor(v(point) + 0.5))

* the sized reference that sets the DAC's LSB: 100 uA into one 16 um device, l = 1 um
IREF vdd vbn dc 100u
XMREF vbn vbn 0 0 sg13_hv_nmos w=16u l=1u ng=2 m=1

* summer inputs at its common mode, with no difference
VINP vdd inp dc 0.4
VINN vdd inn dc 0.4

* R_S test current, drawn out of SUMP as a tap unit draws its own
BRSTEST rstest 0 V = 200u * moved(floor(v(index)) == 1, floor(v(index)) + 1 == 1, v(index))
BRS sump 0 I = v(rstest)

* shared sign, as in the slice
BSIGNLINE tapsgn 0 V = v(vdd) * moved(signat(floor(v(index))), signat(floor(v(index)) + 1), v(index))

* Each XOR's decision at CML levels. The units not under test take the other decision, so that a tap unit
* on the wrong XOR would turn its shift over. DN is DP mirrored about VDD - 0.15 V.
BDP1 dp1 0 V = v(vdd) - 0.3 * (1 - moved(decisionat(floor(v(index)), 1), decisionat(floor(v(index)) + 1, 1), v(index)))
BDN1 dn1 0 V = 2 * v(vdd) - 0.3 - v(dp1)
BDP2 dp2 0 V = v(vdd) - 0.3 * (1 - moved(decisionat(floor(v(index)), 2), decisionat(floor(v(index)) + 1, 2), v(index)))
BDN2 dn2 0 V = 2 * v(vdd) - 0.3 - v(dp2)
BDP3 dp3 0 V = v(vdd) - 0.3 * (1 - moved(decisionat(floor(v(index)), 3), decisionat(floor(v(index)) + 1, 3), v(index)))
BDN3 dn3 0 V = 2 * v(vdd) - 0.3 - v(dp3)

* each unit's own code: bit k alone at step k + 1 and every bit at step 6, on the unit under test only
BTAP1B0 tap1_0 0 V = v(vdd) * moved(bitat(floor(v(index)), 1, 0), bitat(floor(v(index)) + 1, 1, 0), v(index))
BTAP1B1 tap1_1 0 V = v(vdd) * moved(bitat(floor(v(index)), 1, 1), bitat(floor(v(index)) + 1, 1, 1), v(index))
BTAP1B2 tap1_2 0 V = v(vdd) * moved(bitat(floor(v(index)), 1, 2), bitat(floor(v(index)) + 1, 1, 2), v(index))
BTAP1B3 tap1_3 0 V = v(vdd) * moved(bitat(floor(v(index)), 1, 3), bitat(floor(v(index)) + 1, 1, 3), v(index))
BTAP1B4 tap1_4 0 V = v(vdd) * moved(bitat(floor(v(index)), 1, 4), bitat(floor(v(index)) + 1, 1, 4), v(index))
BTAP2B0 tap2_0 0 V = v(vdd) * moved(bitat(floor(v(index)), 2, 0), bitat(floor(v(index)) + 1, 2, 0), v(index))
BTAP2B1 tap2_1 0 V = v(vdd) * moved(bitat(floor(v(index)), 2, 1), bitat(floor(v(index)) + 1, 2, 1), v(index))
BTAP2B2 tap2_2 0 V = v(vdd) * moved(bitat(floor(v(index)), 2, 2), bitat(floor(v(index)) + 1, 2, 2), v(index))
BTAP2B3 tap2_3 0 V = v(vdd) * moved(bitat(floor(v(index)), 2, 3), bitat(floor(v(index)) + 1, 2, 3), v(index))
BTAP2B4 tap2_4 0 V = v(vdd) * moved(bitat(floor(v(index)), 2, 4), bitat(floor(v(index)) + 1, 2, 4), v(index))
BTAP3B0 tap3_0 0 V = v(vdd) * moved(bitat(floor(v(index)), 3, 0), bitat(floor(v(index)) + 1, 3, 0), v(index))
BTAP3B1 tap3_1 0 V = v(vdd) * moved(bitat(floor(v(index)), 3, 1), bitat(floor(v(index)) + 1, 3, 1), v(index))
BTAP3B2 tap3_2 0 V = v(vdd) * moved(bitat(floor(v(index)), 3, 2), bitat(floor(v(index)) + 1, 3, 2), v(index))
BTAP3B3 tap3_3 0 V = v(vdd) * moved(bitat(floor(v(index)), 3, 3), bitat(floor(v(index)) + 1, 3, 3), v(index))
BTAP3B4 tap3_4 0 V = v(vdd) * moved(bitat(floor(v(index)), 3, 4), bitat(floor(v(index)) + 1, 3, 4), v(index))

* summer, and each XOR into its tap unit on the summing node
XSUMMER inp inn sump sumn vbn vdd 0 summer
XXOR1 dp1 dn1 xp1 xn1 tapsgn vbn vdd 0 xor
XXOR2 dp2 dn2 xp2 xn2 tapsgn vbn vdd 0 xor
XXOR3 dp3 dn3 xp3 xn3 tapsgn vbn vdd 0 xor
XTAP1 xp1 xn1 sump sumn tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 vbn 0 tap_unit
XTAP2 xp2 xn2 sump sumn tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 vbn 0 tap_unit
XTAP3 xp3 xn3 sump sumn tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 vbn 0 tap_unit


.control
save vdd point unit rstest sump sumn tapsgn dp1 dn1 dp2 dn2 dp3 dn3
save tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap3_0 tap3_1 tap3_2 tap3_3 tap3_4
dc vindex -5 96 0.0625

* read back each unit's code, decision and the sign from the lines that the cells see
let half = v(vdd) / 2
let code1 = (v(tap1_0) gt half) + 2 * (v(tap1_1) gt half) + 4 * (v(tap1_2) gt half) + 8 * (v(tap1_3) gt half) + 16 * (v(tap1_4) gt half)
let code2 = (v(tap2_0) gt half) + 2 * (v(tap2_1) gt half) + 4 * (v(tap2_2) gt half) + 8 * (v(tap2_3) gt half) + 16 * (v(tap2_4) gt half)
let code3 = (v(tap3_0) gt half) + 2 * (v(tap3_1) gt half) + 4 * (v(tap3_2) gt half) + 8 * (v(tap3_3) gt half) + 16 * (v(tap3_4) gt half)
let units = floor(v(unit) + 0.5)
let code = code1 * (units eq 1) + code2 * (units eq 2) + code3 * (units eq 3)
let others = code1 + code2 + code3 - code
let decided = (v(dp1) - v(dn1)) * (units eq 1) + (v(dp2) - v(dn2)) * (units eq 2) + (v(dp3) - v(dn3)) * (units eq 3)
let raised = v(tapsgn) gt half
let current = v(rstest)
let difference = v(sump) - v(sumn)
let points = floor(v(point) + 0.5)

* one line a point: the R_S step at code 0, then unit, sign, decision, code and SUMP - SUMN
let last = length(difference) - 1
let i = 0
let count = 0
let n = 0
let u = 0
let c = 0
let value = 0
let amps = 0
while i le last
  let n = points[i]
  if n ge 0
    let u = units[i]
    let c = code[i]
    let value = difference[i]
    if others[i] ne 0
      echo bench_fault a unit other than unit $&u is not at code 0 at point $&n
    end
    if u eq 0
      if c ne 0
        echo bench_fault a unit is not at code 0 at the R_S point $&n
      end
      let amps = current[i]
      echo bench_rs $&amps $&value
    else
      set level = 0
      if raised[i] gt 0
        set level = vdd
      end
      set word = low
      if decided[i] gt 0
        set word = high
      end
      echo bench_point $&u $level $word $&c $&value
      let count = count + 1
    end
  end
  let i = i + 1
end
echo bench_end points $&count
.endc
.end
