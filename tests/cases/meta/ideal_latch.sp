* Ideal latch for the meta bench tests: two VCCS, two node capacitors and a coupling capacitor.
* tau = (C + 2 Cc) / (gm - 1/r) = (10 fF + 4 fF) / 180 uS = 77.78 ps. While CK is low a conductance gw
* writes a and b from D (a low for D high); while CK is high Q follows the pair once a and b
* are vt apart, and holds otherwise.
.subckt ideal_latch D CK Q VDD VSS gm=200u r=50k gw=2m k=0.5 gq=1m vt=0.36 vs=0.02
EMID mid VSS VDD VSS 0.5
CA a mid 10f
CB b mid 10f
CC a b 2f
RA a mid {r}
RB b mid {r}
GA a mid b mid {gm}
GB b mid a mid {gm}
BWA a mid I = {gw} * 0.5 * (1 - tanh(v(CK, mid) / {vs})) * (v(a, mid) + {k} * v(D, mid))
BWB b mid I = {gw} * 0.5 * (1 - tanh(v(CK, mid) / {vs})) * (v(b, mid) - {k} * v(D, mid))
BQ Q VSS I = {gq} * 0.5 * (1 + tanh(v(CK, mid) / {vs})) * (0.5 * (1 + tanh((v(a, b) - {vt}) / {vs})) * v(Q, VSS) - 0.5 * (1 + tanh((v(b, a) - {vt}) / {vs})) * v(VDD, Q))
CQ Q VSS 2f
.ends

* The same latch with a Q stage some 300 tau slow, which no window of the bench outlasts
.subckt slow_latch D CK Q VDD VSS
X1 D CK Q VDD VSS ideal_latch gq=8.5e-8
.ends
