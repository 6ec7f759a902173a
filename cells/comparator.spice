* comparator -- calibration comparator: I/Q input mux, input swap, PMOS-input dynamic latch, SR latch
* ports: ip in qp qn selq swap clk out vdd vss
*   selq = 1 picks qp/qn, 0 picks ip/in; swap = 1 exchanges the chosen pair before the latch.
*   The latch decides on clk's rising edge: out = 1 when (chosen p - chosen n) > 0 after the swap;
*   the SR latch holds out until the next rising edge (clk low resets the dynamic latch only).
*   The latch's own offset (and that of the swap switches behind it) changes sign with swap and
*   cancels in the logic's two passes; its noise does not (budget <= 0.3 mV rms, architecture s. 4).
* assumes: inputs at 0.40-0.45 V common mode, driven by the pole's outputs (CP = 200 pF
*   differential; common mode held by A3 through RP, ~21 ohm at 20 MHz: kickback is negligible);
*   selq and swap static for >= 1 clk_cal cycle before a rising edge of clk; clk, selq, swap at
*   0 / vdd; out drives the logic's input (a bridge in the benches).
.subckt comparator ip in qp qn selq swap clk out vdd vss

* ---- control complements ----
xisp selqb selq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          ; static inverters
xisn selqb selq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xiwp swapb swap vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xiwn swapb swap vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xicp clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1            ; clock inverter: drives tail and resets
xicn clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* ---- I/Q mux and swap: transmission gates w 4u / l 0.5u: the longer channel has the lower threshold,
*      1.0-1.8 kohm at 0.40-0.45 V at every corner (l = 0.13u: 7.2 kohm at slow_cold, 0.45 V; R3).
*      Two in series with the 0.5 pF hold caps: tau <= 2 ns, settled to 1e-4 in one 38 ns cycle ----
xmip mp selqb ip vss sg13_lv_nmos w=4u l=0.5u ng=1                ; ip -> mp when selq = 0
xmipp mp selq ip vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmin mn selqb in vss sg13_lv_nmos w=4u l=0.5u ng=1                ; in -> mn when selq = 0
xminp mn selq in vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmqp mp selq qp vss sg13_lv_nmos w=4u l=0.5u ng=1                 ; qp -> mp when selq = 1
xmqpp mp selqb qp vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmqn mn selq qn vss sg13_lv_nmos w=4u l=0.5u ng=1                 ; qn -> mn when selq = 1
xmqnp mn selqb qn vdd sg13_lv_pmos w=4u l=0.5u ng=1
xwpp cp swapb mp vss sg13_lv_nmos w=4u l=0.5u ng=1                ; straight: mp -> cp, mn -> cn (swap = 0)
xwppp cp swap mp vdd sg13_lv_pmos w=4u l=0.5u ng=1
xwnn cn swapb mn vss sg13_lv_nmos w=4u l=0.5u ng=1
xwnnp cn swap mn vdd sg13_lv_pmos w=4u l=0.5u ng=1
xwpn cp swap mn vss sg13_lv_nmos w=4u l=0.5u ng=1                 ; crossed: mn -> cp, mp -> cn (swap = 1)
xwpnp cp swapb mn vdd sg13_lv_pmos w=4u l=0.5u ng=1
xwnp cn swap mp vss sg13_lv_nmos w=4u l=0.5u ng=1
xwnpp cn swapb mp vdd sg13_lv_pmos w=4u l=0.5u ng=1

* ---- dynamic latch (PMOS-input StrongARM): clk low resets x1 x2 d1 d2 t to vss; clk high evaluates.
*      cp > cn: less current in xm1, so x2 rises first and wins: x2 = 1 means (cp - cn) > 0 ----
xmt t clkb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2               ; tail switch: on while clk is high
xm1 d1 cp t t sg13_lv_pmos w=8u l=0.5u ng=2                     ; input pair, separate instances (own mismatch);
xm2 d2 cn t t sg13_lv_pmos w=8u l=0.5u ng=2                     ;  l=0.5u for the lower VT at a 0.42 V input
xch1 cp vss cap_cmim w=18.3u l=18.3u                            ; 0.5 pF hold caps: the tail's step couples through
xch2 cn vss cap_cmim w=18.3u l=18.3u                            ;  Cgs (~40 fF): ~60 mV common kick, not 360 mV
xmc1 x1 x2 d1 t sg13_lv_pmos w=2u l=0.13u ng=1                  ; cross-coupled PMOS (bulk at t, like the pair)
xmc2 x2 x1 d2 t sg13_lv_pmos w=2u l=0.13u ng=1
xmn1 x1 x2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1               ; cross-coupled NMOS
xmn2 x2 x1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmr1 x1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1           ; resets while clk is low
xmr2 x2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr3 d1 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr4 d2 clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmr5 t clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1            ; tail to vss too: no floating node in reset
*                                                                 (a floating t stalled the bench's .op)
xcd1 d1 vss cap_cmim w=5u l=5u                                  ; 37 fF on d1/d2: integration time before
xcd2 d2 vss cap_cmim w=5u l=5u                                  ;  regeneration, less input-referred noise

* ---- latch outputs buffered by equal inverters (an SR gate's input load depends on its state and
*      would bias the next decision); NAND SR latch: x2b low sets, x1b low resets, both high holds ----
xb1p x1b x1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              ; buffer of x1
xb1n x1b x1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb2p x2b x2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              ; buffer of x2
xb2n x2b x2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1p q x2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1               ; q = NAND(x2b, qb)
xs1q q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs1n1 q x2b s1a vss sg13_lv_nmos w=1u l=0.13u ng=1
xs1n2 s1a qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xs2p qb x1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1              ; qb = NAND(x1b, q)
xs2q qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xs2n1 qb x1b s2a vss sg13_lv_nmos w=1u l=0.13u ng=1
xs2n2 s2a q vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo1p ob q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                ; output buffer, two inverters
xo1n ob q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xo2p out ob vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo2n out ob vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator
