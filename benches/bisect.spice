* Bisection subcircuit of the comparator and trim benches, included by both.

* 0 before x = a and 1 from a two-hundredth of a clock period (1 ps) after it, linear between: each input's
* change, which the decks' VBRK brackets with a time point at each end, as a stop of the transient did before.
* Changes of 5 ps without those time points stopped 8 of 40 samples at slow at a 0.5 V change of the delay
* presets, time step too small in the preamplifier's pair (design review, finding 8).
.func ramp(s, a) {min(max((s - a) * 200, 0), 1)}

* One side of a bisection: the trial value t, from the centre cen and the decisions of the trials before it.
* The trial of step k ends at x = off + 1 + 4 k. Its decision, the comparator's output difference, is tracked
* onto b<k> (5 ps time constant) over the last 50 ps of that cycle and held from its end; from x = off + 3 + 4 k,
* the start of the side's next preset, it moves the trial down by span / 2^(k+1) after a high decision and up
* after a low one: the bisection's next midpoint. The log reads each decision from b<k>, so that the decision
* logged is the one that moved the trial.
.subckt bisect x dp dn cen t off=1 sense=1 span=16m
BW0 w0 0 V = ramp(v(x), {off + 0.75}) - ramp(v(x), {off + 1})
BW1 w1 0 V = ramp(v(x), {off + 4.75}) - ramp(v(x), {off + 5})
BW2 w2 0 V = ramp(v(x), {off + 8.75}) - ramp(v(x), {off + 9})
BW3 w3 0 V = ramp(v(x), {off + 12.75}) - ramp(v(x), {off + 13})
BW4 w4 0 V = ramp(v(x), {off + 16.75}) - ramp(v(x), {off + 17})
BW5 w5 0 V = ramp(v(x), {off + 20.75}) - ramp(v(x), {off + 21})
BW6 w6 0 V = ramp(v(x), {off + 24.75}) - ramp(v(x), {off + 25})
BW7 w7 0 V = ramp(v(x), {off + 28.75}) - ramp(v(x), {off + 29})
BB0 0 b0 I = 0.2 * v(w0) * ({sense} * (v(dp) - v(dn)) - v(b0))
BB1 0 b1 I = 0.2 * v(w1) * ({sense} * (v(dp) - v(dn)) - v(b1))
BB2 0 b2 I = 0.2 * v(w2) * ({sense} * (v(dp) - v(dn)) - v(b2))
BB3 0 b3 I = 0.2 * v(w3) * ({sense} * (v(dp) - v(dn)) - v(b3))
BB4 0 b4 I = 0.2 * v(w4) * ({sense} * (v(dp) - v(dn)) - v(b4))
BB5 0 b5 I = 0.2 * v(w5) * ({sense} * (v(dp) - v(dn)) - v(b5))
BB6 0 b6 I = 0.2 * v(w6) * ({sense} * (v(dp) - v(dn)) - v(b6))
BB7 0 b7 I = 0.2 * v(w7) * ({sense} * (v(dp) - v(dn)) - v(b7))
CB0 b0 0 1p
CB1 b1 0 1p
CB2 b2 0 1p
CB3 b3 0 1p
CB4 b4 0 1p
CB5 b5 0 1p
CB6 b6 0 1p
CB7 b7 0 1p
RB0 b0 0 1g
RB1 b1 0 1g
RB2 b2 0 1g
RB3 b3 0 1g
RB4 b4 0 1g
RB5 b5 0 1g
RB6 b6 0 1g
RB7 b7 0 1g
BT t 0 V = v(cen) + ramp(v(x), {off + 3}) * (v(b0) > 0 ? {-span / 2} : {span / 2})
+ + ramp(v(x), {off + 7}) * (v(b1) > 0 ? {-span / 4} : {span / 4})
+ + ramp(v(x), {off + 11}) * (v(b2) > 0 ? {-span / 8} : {span / 8})
+ + ramp(v(x), {off + 15}) * (v(b3) > 0 ? {-span / 16} : {span / 16})
+ + ramp(v(x), {off + 19}) * (v(b4) > 0 ? {-span / 32} : {span / 32})
+ + ramp(v(x), {off + 23}) * (v(b5) > 0 ? {-span / 64} : {span / 64})
+ + ramp(v(x), {off + 27}) * (v(b6) > 0 ? {-span / 128} : {span / 128})
.ends
