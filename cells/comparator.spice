.subckt comparator ip in qp qn selq swap clk out vdd vss
* selq = 1 reads qp/qn, swap = 1 exchanges the pair; out = 1 when (p - n) > 0 after the swap, decided
* on clk's rising edge and held until the next one. The preamplifier's and the latch's offsets flip
* with swap and cancel in the logic's two passes.

* CONTROL COMPLEMENTS
xisp selqb selq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xisn selqb selq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiwp swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xiwn swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xicp clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1            ; drives the latch's tail and resets
xicn clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* I/Q MUX AND SWAP
* Transmission gates w 4u / l 0.5u, because the longer channel has the lower threshold: 1.0-1.8 kohm
* at 0.40-0.45 V at every corner (7.2 kohm with l = 0.13u at slow_cold). They drive only the
* preamplifier's gates, so no hold capacitor is needed against the latch's kickback.
xmip mp selqb ip vss sg13_lv_nmos w=4u l=0.5u ng=1
xmipp mp selq ip vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmin mn selqb in vss sg13_lv_nmos w=4u l=0.5u ng=1
xminp mn selq in vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmqp mp selq qp vss sg13_lv_nmos w=4u l=0.5u ng=1
xmqpp mp selqb qp vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmqn mn selq qn vss sg13_lv_nmos w=4u l=0.5u ng=1
xmqnp mn selqb qn vdd sg13_lv_pmos w=4u l=0.5u ng=1
xwpp cp swapb mp vss sg13_lv_nmos w=4u l=0.5u ng=1
xwppp cp swap mp vdd sg13_lv_pmos w=4u l=0.5u ng=1
xwnn cn swapb mn vss sg13_lv_nmos w=4u l=0.5u ng=1
xwnnp cn swap mn vdd sg13_lv_pmos w=4u l=0.5u ng=1
xwpn cp swap mn vss sg13_lv_nmos w=4u l=0.5u ng=1
xwpnp cp swapb mn vdd sg13_lv_pmos w=4u l=0.5u ng=1
xwnp cn swap mp vss sg13_lv_nmos w=4u l=0.5u ng=1
xwnpp cn swapb mp vdd sg13_lv_pmos w=4u l=0.5u ng=1

* PREAMPLIFIER BIAS
* Self-biased, so the cell needs no bias pin: Iref = (vdd - VSG) / Rref, 9 uA at typ. Each stage's
* output common mode is the quarter of its side current that the sink leaves, times Rl, a fixed
* fraction of (vdd - VSG) set by a ratio of like resistors: 0.18 V (slow_cold) to 0.30 V (fast_hot),
* low enough for the next PMOS pair and its tail at 1.08 V.
xmbp pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2                  ; reference diode
xrref pb vss vss rhigh w=1u l=50u                               ; Rref = 72 kohm
xmbk nb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2                  ; 10 uA into the sink diode
xmbn nb nb vss vss sg13_lv_nmos w=4u l=2u ng=2                  ; sink diode

* PREAMPLIFIER, STAGE 1
* Two stages, 105 in all at typ and 50-60 at slow_hot, so that the simulator's tolerance no longer
* moves the latch's decision (bench cmpth). Three quarters of each side's current go to an NMOS
* sink, so Rl is four times what the same common mode allows with a resistor alone. Short pairs keep
* the capacitance on Rl small: each stage recovers from the I decision's overload within the one
* clk_cal cycle before the Q strobe.
xmt1 s1 pb vdd vdd sg13_lv_pmos w=16u l=2u ng=4                 ; tail, 20 uA
xm1p o1n cp s1 s1 sg13_lv_pmos w=10u l=0.25u ng=2              ; input pair, moderate inversion
xm1n o1p cn s1 s1 sg13_lv_pmos w=10u l=0.25u ng=2
xk1p o1n nb vss vss sg13_lv_nmos w=3u l=2u ng=1                 ; 7.5 uA sinks, long: low Vdsat
xk1n o1p nb vss vss sg13_lv_nmos w=3u l=2u ng=1
xr1p o1n vss vss rhigh w=1u l=84u                               ; Rl = 120 kohm
xr1n o1p vss vss rhigh w=1u l=84u

* PREAMPLIFIER, STAGE 2
xmt2 s2 pb vdd vdd sg13_lv_pmos w=16u l=2u ng=4                 ; tail, 20 uA
xm2p o2n o1p s2 s2 sg13_lv_pmos w=4u l=0.25u ng=1               ; small: light load on stage 1
xm2n o2p o1n s2 s2 sg13_lv_pmos w=4u l=0.25u ng=1
xk2p o2n nb vss vss sg13_lv_nmos w=3u l=2u ng=1
xk2n o2p nb vss vss sg13_lv_nmos w=3u l=2u ng=1
xr2p o2n vss vss rhigh w=1u l=84u
xr2n o2p vss vss rhigh w=1u l=84u

* DYNAMIC LATCH
* PMOS-input StrongARM: clk low resets x1 x2 d1 d2 t to vss, clk high evaluates. o2p > o2n gives
* less current in xl1, so x2 rises first and wins.
xmt t clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2               ; tail switch
xl1 d1 o2p t t sg13_lv_pmos w=2u l=0.25u ng=1                   ; small: light load on stage 2
xl2 d2 o2n t t sg13_lv_pmos w=2u l=0.25u ng=1
xmc1 x1 x2 d1 t sg13_lv_pmos w=2u l=0.13u ng=1
xmc2 x2 x1 d2 t sg13_lv_pmos w=2u l=0.13u ng=1
xmn1 x1 x2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmn2 x2 x1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmr1 x1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr2 x2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr3 d1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr4 d2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr5 t clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            ; no floating tail in reset

* SR LATCH
* Equal buffers ahead of a NAND SR latch, because an SR gate's state-dependent input load would bias
* the next decision.
xb1p x1b x1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb1n x1b x1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb2p x2b x2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb2n x2b x2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1p q x2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs1q q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs1n1 q x2b s1a vss sg13_lv_nmos w=1u l=0.13u ng=1
xs1n2 s1a qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xs2p qb x1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2q qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2n1 qb x1b s2a vss sg13_lv_nmos w=1u l=0.13u ng=1
xs2n2 s2a q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo1p ob q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xo1n ob q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo2p out ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo2n out ob vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator
