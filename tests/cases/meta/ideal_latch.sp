* Ideal latch for the meta bench tests: two VCCS, two node capacitors and a coupling capacitor.
* tau = (C + 2 Cc) / (gm - 1/r) = (10 fF + 4 fF) / 180 uS = 77.78 ps. While CK is low a conductance gw
* writes a and b from D (a low for D high); while CK is high Q follows the pair once a and b
* are vt apart, and holds otherwise.
.subckt latch_core D CK Q VDD VSS gm=200u r=50k gw=2m k=1 gq=1m vt=0.36 vs=0.02 c=10f cc=2f
EMID mid VSS VDD VSS 0.5
CA a mid {c}
CB b mid {c}
CC a b {cc}
RA a mid {r}
RB b mid {r}
GA a mid b mid {gm}
GB b mid a mid {gm}
BWA a mid I = {gw} * 0.5 * (1 - tanh(v(CK, mid) / {vs})) * (v(a, mid) + {k} * v(D, mid))
BWB b mid I = {gw} * 0.5 * (1 - tanh(v(CK, mid) / {vs})) * (v(b, mid) - {k} * v(D, mid))
BQ Q VSS I = {gq} * 0.5 * (1 + tanh(v(CK, mid) / {vs})) * (0.5 * (1 + tanh((v(a, b) - {vt}) / {vs})) * v(Q, VSS) - 0.5 * (1 + tanh((v(b, a) - {vt}) / {vs})) * v(VDD, Q))
CQ Q VSS 2f
.ends

* Every variant holds the core as X1, so its nodes are x1.a and x1.b
.subckt ideal_latch D CK Q VDD VSS
X1 D CK Q VDD VSS latch_core
.ends

* A Q stage some 300 tau slow, which no window of the bench outlasts
.subckt slow_latch D CK Q VDD VSS
X1 D CK Q VDD VSS latch_core gq=8.5e-8
.ends

* The latch with every node capacitor 4757 times larger: tau = 66.6 pF / 180 uS = 370 ns,
* the loads-off figure of ep_rsync_dff at ss, 0.6 V, -25 C
.subckt huge_latch D CK Q VDD VSS
X1 D CK Q VDD VSS latch_core c=47.57p cc=9.514p
.ends

* A slow write for 0.6 V: tau = 140 fF / 180 uS = 777.8 ps, and a write conductance only
* 70 uS over the pair's net gain, so the write takes over 1 ns
.subckt slow_write_latch D CK Q VDD VSS
X1 D CK Q VDD VSS latch_core c=100f cc=20f gw=250u vt=0.18
.ends

* A flip-flop: the ideal latch as master, and a slave pair of a fifth of its tau,
* (2 fF + 0.8 fF) / 180 uS = 15.56 ps, written from a and b while CK is high and left
* to itself while CK is low. The slave's pair saturates through tanh near 0.6 V from mid,
* so it holds a value, and Q follows the slave (sa low for Q high).
.subckt ideal_flop D CK Q VDD VSS gm=200u r=50k gw=2m k=1 gs=2m ks=1 gq=1m vt=0.36 vs=0.02 vl=0.06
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
CSA sa mid 2f
CSB sb mid 2f
CSC sa sb 0.4f
RSA sa mid {r}
RSB sb mid {r}
BSA sa mid I = {gm} * {vl} * tanh(v(sb, mid) / {vl})
BSB sb mid I = {gm} * {vl} * tanh(v(sa, mid) / {vl})
BWSA sa mid I = {gs} * 0.5 * (1 + tanh(v(CK, mid) / {vs})) * (v(sa, mid) - {ks} * v(a, b))
BWSB sb mid I = {gs} * 0.5 * (1 + tanh(v(CK, mid) / {vs})) * (v(sb, mid) + {ks} * v(a, b))
BQ Q VSS I = {gq} * (0.5 * (1 + tanh((v(sa, sb) - {vt}) / {vs})) * v(Q, VSS) - 0.5 * (1 + tanh((v(sb, sa) - {vt}) / {vs})) * v(VDD, Q))
CQ Q VSS 2f
.ends
