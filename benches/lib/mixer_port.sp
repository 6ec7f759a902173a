* mixer_port -- the running mixer's load on the pole outputs (architecture section 2, R2)
* ports: ip in qp qn (the I and Q paths' pole outputs, the mixer inputs)
* Each mixer input recharges the 1 pF RF load from the level the previous LO phase left
* (phase order I+, Q+, I-, Q- on rfp): i(I+) = kG (v(I+) - v(Q-)), i(Q+) = kG (v(Q+) - v(I+)),
* i(I-) = kG (v(I-) - v(Q+)), i(Q-) = kG (v(Q-) - v(I-)), G = 2 fLO CL = 2.8 mS; ssb measures k
* (1.02-1.19 over the corners) and each bench sets it. Noiseless VCCS (bench-only helper): each current flows out of its node to ground.
* With upper-sideband drive (I = cos, Q = -sin) the load per side is kG (1 + j).
.subckt mixer_port ip in qp qn g=2.8m k=1
gip ip 0 ip qn {k*g}
gqp qp 0 qp ip {k*g}
gin in 0 in qp {k*g}
gqn qn 0 qn in {k*g}
.ends mixer_port
