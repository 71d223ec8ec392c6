Summing-node AC bench

* The corner's .param vdd comes after this one and wins.
.param vdd=2.5
.include build/dfe/summer/summer.spice
.include build/dfe/cmp_thr/cmp_thr.spice
.include build/dfe/cmp_zero/cmp_zero.spice
.include build/dfe/xor/xor.spice
.include build/dfe/tap_unit/tap_unit.spice

.options klu

* The response comes from a small input step in a transient, not from ngspice's AC analysis. An AC analysis
* needs the DC operating point of the whole slice at full supply, and gmin and source stepping found it or
* not by chance from one level, corner or shunt option to the next: with the best set tried, 3 of the 40
* points of the schematic cells failed. ngspice also starts every analysis from a fresh operating point,
* so the settled state of a transient can't be handed to an AC analysis. Every source ramps up from zero
* within 1 ns instead, as in the other benches, so that the operating point is the trivial one near zero.
* The step's response is read over 2 ns, so its low-frequency value is the gain above the self-heating
* corner. At typ on the schematic cells, where AC analyses of 0 and +-66.7 mV converged, their f-3dB
* against the 100 MHz gain lay within 1 % of this bench's, and against the 10 MHz gain 2.3 to 2.8 % above
* it: self-heating lowers the gain by 0.8 % below some 30 MHz.

* supply, and a reference 40 times the cells' unit (the tails' ratio kept), after which VBN settles by 8 ns
VDD vdd 0 pwl(0 0 1n {vdd})
IREF vdd vbn pwl(0 10u 1n 4m)
XMREF vbn vbn 0 0 sg13_hv_nmos w=640u l=1u ng=80 m=1

* clock held with CKN high: every master tracks, every slave holds
VCKP ckp 0 pwl(0 0 1n {vdd-0.92-0.15})
VCKN ckn 0 pwl(0 0 1n {vdd-0.92+0.15})

* tap code 0 or 15 on TAP[4:0], shared by the three units, and TAPSGN low
VTAPON tapon 0 dc 0
BTAP tap 0 V = v(tapon) * v(vdd)
VTAPSGN tapsgn 0 dc 0

* Input at common mode VDD - 0.40 V; its difference DIN is the servo's output plus the step. The servo
* integrates the node's error against VTARGET on 1 pF at 5 mA/V (0.2 ns) from the end of the ramp to
* 29 ns and then holds, so that the node sits at its level when the 1 mV step arrives at 30 ns. It is off
* during the ramp, where its 1 Gohm leak would make a DC loop of gain 5e6 around a node with no supply
* yet. The response is taken against v(din), the difference that reaches the summer. A 4 mV step read
* the f-3dB at +33.3 and -33.3 mV 0.6 % apart, a 1 mV one 0.07 %: cmp_hi's and cmp_lo's Miller terms
* change steeply there. The step's later corners only cap the time step after the edge.
VCMIN cmin 0 pwl(0 0 1n {vdd-0.4})
VTARGET target 0 dc 0
VRUN run 0 pwl(0 0 1n 0 1.1n 1 29n 1 29.001n 0)
BSERVO 0 servo I = 5m * v(run) * (v(target) - v(sump) + v(sumn))
CSERVO servo 0 1p
RSERVO servo 0 1g
VSTEP step 0 pwl(0 0 30n 0 30.001n 1m
+ 30002p 1m 30005p 1m 30010p 1m 30016p 1m 30024p 1m 30034p 1m 30046p 1m 30060p 1m
+ 30076p 1m 30094p 1m 30115p 1m 30140p 1m 30170p 1m 30205p 1m 30245p 1m 30290p 1m
+ 30340p 1m 30400p 1m 30470p 1m 30550p 1m 30640p 1m 30740p 1m 30850p 1m 30970p 1m
+ 31100p 1m 31250p 1m 31400p 1m 31550p 1m 31700p 1m 31850p 1m 32000p 1m)
BDIN din 0 V = v(servo) + v(step)
EINP inp cmin din 0 0.5
EINN inn cmin din 0 -0.5

* Latch holders. A slave latch holds either decision with the clock static, so each decision DP - DN is
* pushed to the side that VSIDE gives (+1 high, -1 low), at 10 mA/V while it is short of 0.15 V on that
* side, and from the ramp on the latch never sits near balance. The push grows with the supply, so that the
* operating point at time 0 is the trivial one: a full push into the unpowered cells failed it at typ. The push is a smooth step, which the
* transient needs, and is below 1 nA and 0.1 uS at a held decision of 0.27 V or more.
VSIDEHI side_hi 0 dc -1
BHOLDHI dn_hi dp_hi I = v(side_hi) * 0.1m * v(vdd) / {vdd} * ln(1 + exp((0.15 - v(side_hi) * (v(dp_hi) - v(dn_hi))) / 10m))
VSIDEMID side_mid 0 dc 1
BHOLDMID dn_mid dp_mid I = v(side_mid) * 0.1m * v(vdd) / {vdd} * ln(1 + exp((0.15 - v(side_mid) * (v(dp_mid) - v(dn_mid))) / 10m))
VSIDELO side_lo 0 dc 1
BHOLDLO dn_lo dp_lo I = v(side_lo) * 0.1m * v(vdd) / {vdd} * ln(1 + exp((0.15 - v(side_lo) * (v(dp_lo) - v(dn_lo))) / 10m))

* summer
XSUM inp inn sump sumn vbn vdd 0 summer

* cmp_hi, cmp_mid, and cmp_lo as cmp_thr with inputs and outputs swapped, all at trim code 0; DP and DN
* are each decision's own sides
XHI sump sumn ckp ckn dp_hi dn_hi vbn 0 0 0 0 0 0 vdd 0 cmp_thr
XMID sump sumn ckp ckn dp_mid dn_mid vbn 0 0 0 0 0 0 vdd 0 cmp_zero
XLO sumn sump ckp ckn dn_lo dp_lo vbn 0 0 0 0 0 0 vdd 0 cmp_thr

* a XOR and a tap unit after each comparator
XXHI dp_hi dn_hi xp_hi xn_hi tapsgn vbn vdd 0 xor
XXMID dp_mid dn_mid xp_mid xn_mid tapsgn vbn vdd 0 xor
XXLO dp_lo dn_lo xp_lo xn_lo tapsgn vbn vdd 0 xor
XTHI xp_hi xn_hi sump sumn tap tap tap tap 0 vbn 0 tap_unit
XTMID xp_mid xn_mid sump sumn tap tap tap tap 0 vbn 0 tap_unit
XTLO xp_lo xn_lo sump sumn tap tap tap tap 0 vbn 0 tap_unit


.control
set comparators = ( hi mid lo )

* the points' set-up and the frequency grid, 20 points a decade from 10 MHz to 100 GHz, made here in the
* constants plot so that every transient reads them
let threshold_hi = 66.7
let threshold_mid = 0
let threshold_lo = -66.7
let edge = 30e-9
let fit = 29.2e-9
let grid = 1e7 * 10^(vector(81) / 20)
let mag = vector(81)
let point = 0
let side = 0
let value = 0
let rate = 0
let k = 0
let omega = 0
echo bench_grid_hz $&grid
save sump sumn din dp_hi dn_hi dp_mid dn_mid dp_lo dn_lo xp_hi xn_hi xp_mid xn_mid xp_lo xn_lo

* A decision is high at or above its comparator's threshold, so at +66.7 mV cmp_hi holds high, at 0 mV
* cmp_mid, and at -66.7 mV cmp_lo.
foreach code 0 15
  foreach level 0 33.3 -33.3 66.7 -66.7
    let point = point + 1
    let value = $level / 1000
    alter vtarget dc = $&value
    let value = $code / 15
    alter vtapon dc = $&value
    foreach c $comparators
      let side = 2 * ($level ge threshold_$c) - 1
      alter vside$c dc = $&side
    end
    echo bench_point $&point level_mv $level tap $code

    * Power up, settle and step. After the step the time step is ngspice's own within the step source's
    * corners: at typ the f-3dB came within 0.1 % of runs with four times the corners or a 20 ps maximum
    * step. Keep the maximum step at 50 ps: at 200 ps the ramp stopped at slow (time step too small).
    tran 1p 32n 0 50p

    * operating point at the step: the node level and its drift, each held decision and tap steering
    let last = length(time) - 1
    let i = floor(mean(time lt edge) * length(time) + 0.5)
    let h = floor(mean(time lt fit) * length(time) + 0.5)
    if h lt 1 or i gt last
      echo bench_fault no time points about the step of point $&point
    end
    let w = (edge - time[i - 1]) / (time[i] - time[i - 1])
    let u = (fit - time[h - 1]) / (time[h] - time[h - 1])
    let y = v(sump) - v(sumn)
    let node = y[i - 1] + w * (y[i] - y[i - 1])
    let drift = (node - y[h - 1] - u * (y[h] - y[h - 1])) / (edge - fit)
    let value = node * 1000
    let rate = drift * 1e-3
    foreach c $comparators
      let y = v(dp_$c) - v(dn_$c)
      let decision_$c = y[i - 1] + w * (y[i] - y[i - 1])
      let y = v(xp_$c) - v(xn_$c)
      let steer_$c = y[i - 1] + w * (y[i] - y[i - 1])
    end
    echo bench_dc $&point node_mv $&value drift_uv_ns $&rate decision_v $&decision_hi $&decision_mid $&decision_lo steer_v $&steer_hi $&steer_mid $&steer_lo

    * Fourier transform of the output's and the input's change from the last time point before the step,
    * each taken as straight segments between time points, and their ratio at each frequency. The node's
    * drift while the servo holds, over the 0.8 ns before the step, is taken out of the output: at 30 ns
    * it is still up to 12 uV/ns (self-heating settling), which over the 2 ns would read as 2 % of gain.
    let tw = time[i - 1, last]
    let yw = v(sump)[i - 1, last] - v(sumn)[i - 1, last] - drift * (tw - edge)
    let xw = v(din)[i - 1, last]
    let count = length(tw)
    let dt = tw[1, count - 1] - tw[0, count - 2]
    let sy = (yw[1, count - 1] - yw[0, count - 2]) / dt
    let sx = (xw[1, count - 1] - xw[0, count - 2]) / dt
    let k = 0
    while k lt 81
      let omega = 2 * pi * grid[k]
      let e = exp(j(-omega) * tw)
      let de = e[0, count - 2] - e[1, count - 1]
      let mag[k] = abs(mean(sy * de) / mean(sx * de))
      let k = k + 1
    end
    echo bench_gain $&point $&mag
    destroy all
  end
end
echo bench_end points $&point
.endc
.end
