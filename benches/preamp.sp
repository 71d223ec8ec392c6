Preamplifier step bench

* The corner's .param vdd comes after this one and wins.
.param vdd=2.5
.include build/dfe/cmp_thr/cmp_thr.spice
.include build/dfe/cmp_zero/cmp_zero.spice

* supply and reference, ramped from zero as in the comparator bench
VDD vdd 0 pwl(0 0 1n {vdd})
IREF vdd vbn pwl(0 10u 1n 4m)
XMREF vbn vbn 0 0 sg13_hv_nmos w=640u l=1u ng=80 m=1

* clock held with CKN high, so the master tracks and loads the preamplifier as it does before a decision
VCKCM ckcm 0 pwl(0 0 1n {vdd-0.92})
VCKP ckp ckcm dc -0.15
VCKN ckn ckcm dc 0.15

* Each preamplifier is held at its balance by a servo that integrates PP - PN into its input until 3.9 ns and
* then keeps its value; at 4 ns a 2 mV differential step is added to every input. The gain is the change of
* PP - PN over the step after 1.5 ns, and tau_P the time to 63.2 % of that change.
VCM cm 0 pwl(0 0 1n {vdd-0.2})
VRUN run 0 pwl(0 1 3.9n 1 3.91n 0)
VSTEP step 0 pwl(0 0 4n 0 4.001n 2m)
VTHI dhi_t step dc 66.7m
BSHI dhi dhi_t V = v(fbhi)
BFBHI 0 fbhi I = -5m * v(run) * (v(xhi.pp) - v(xhi.pn))
CFBHI fbhi 0 1p
RFBHI fbhi 0 1g
EHIP inp_hi cm dhi 0 0.5
EHIN inn_hi cm dhi 0 -0.5
VTMID dmid_t step dc 0
BSMID dmid dmid_t V = v(fbmid)
BFBMID 0 fbmid I = -5m * v(run) * (v(xmid.pp) - v(xmid.pn))
CFBMID fbmid 0 1p
RFBMID fbmid 0 1g
EMIDP inp_mid cm dmid 0 0.5
EMIDN inn_mid cm dmid 0 -0.5

* cmp_thr and cmp_zero at trim code +0
XHI inp_hi inn_hi ckp ckn cop_hi con_hi vbn 0 0 0 0 0 0 vdd 0 cmp_thr
XMID inp_mid inn_mid ckp ckn cop_mid con_mid vbn 0 0 0 0 0 0 vdd 0 cmp_zero

.control
save xhi.pp xhi.pn xmid.pp xmid.pn
tran 0.5p 5.5n 0 2p
let out_hi = v(xhi.pp) - v(xhi.pn)
let out_mid = v(xmid.pp) - v(xmid.pn)
foreach c hi mid
  meas tran before_$c find out_$c at=3.99n
  meas tran after_$c find out_$c at=5.5n
  let gain = (after_$c - before_$c) / 2m
  let level = before_$c + 0.632 * (after_$c - before_$c)
  meas tran cross_$c when out_$c = $&level cross=1 from=4n
  let tau = (cross_$c - 4.0005n) * 1e12
  echo pre_gain_$c = $&gain
  echo pre_tau_{$c}_ps = $&tau
end
.endc
.end
