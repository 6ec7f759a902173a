.subckt logen_latch ck ckb d db rst q qb vdd vss

* CLOCKED INVERTERS
* Both internal nodes are driven on both edges while ck is high; ckb is the clock NAND's own output,
* so en = 0 (ck low, ckb high) leaves the latch opaque and the reset alone sets it.
xmd  mb d t1 vss sg13_lv_nmos w=12u l=0.13u ng=6      ; data, mb = not d; 2x for the drawn 30-34 fF on m and mb
xmc1 t1 ck vss vss sg13_lv_nmos w=12u l=0.13u ng=6    ; clock, as xmd
xpd  mb d u1 vdd sg13_lv_pmos w=18u l=0.13u ng=9      ; data pull-up, 2.25x: the drawn latch rose slowest
xpc1 u1 ckb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9   ; clock, as xpd
xmdb m db t2 vss sg13_lv_nmos w=12u l=0.13u ng=6      ; matched to xmd
xmc2 t2 ck vss vss sg13_lv_nmos w=12u l=0.13u ng=6    ; matched to xmc1
xpdb m db u2 vdd sg13_lv_pmos w=18u l=0.13u ng=9      ; matched to xpd
xpc2 u2 ckb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9   ; matched to xpc1

* KEEPER AND RESET
* The keepers finish a half-done write within the hold phase. The first clock after en rises is a
* runt, and with 1 um keepers at slow_cold m stayed at 0.7 V, so the next latch read d = db = 1 and
* the ring locked with q = qb = 1 in both latches.
xkp1 m mb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3      ; holds; at 4 um the ring locked (schematic, slow)
xkn1 m mb vss vss sg13_lv_nmos w=2u l=0.13u
xkp2 mb m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3      ; matched to xkp1
xkn2 mb m vss vss sg13_lv_nmos w=2u l=0.13u           ; matched to xkn1
xrst m rst vss vss sg13_lv_nmos w=4u l=0.13u ng=2     ; q = 0 while en = 0: beats the 6 um keeper

* OUTPUT BUFFERS
xbqn q mb vss vss sg13_lv_nmos w=10u l=0.13u ng=5     ; next latch, a phase gate and 35-37 fF of drawn wire
xbqp q mb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9
xbbn qb m vss vss sg13_lv_nmos w=10u l=0.13u ng=5     ; matched to the q buffer
xbbp qb m vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9
.ends logen_latch

.subckt logen_phase ck sel lo vdd vss

* PHASE GATE
* Full-width clock and the divider output, which is steady while ck is high.
xna1 x ck n1 vss sg13_lv_nmos w=10u l=0.13u ng=5      ; clock at the top of the stack
xna2 n1 sel vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xpa1 x ck vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4      ; end of the phase
xpa2 x sel vdd vdd sg13_lv_pmos w=1u l=0.13u          ; only holds
xyn y x vss vss sg13_lv_nmos w=10u l=0.13u ng=5       ; final stack, its PMOS and the delay
xyp y x vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10

* START DELAY
* The phase starts when y and yd (y delayed) are both high, so only the last two stages carry the
* short pulse. At slow_cold vdd is barely Vtn + |Vtp|, so an inverter fed by a slow ramp stalls
* there, while slow_hot is limited by mobility. The RC is therefore kept short and xd2 is NMOS-heavy,
* so that yd rises once yr falls below Vtn, which comes early at slow_cold.
xd1n yb y vss vss sg13_lv_nmos w=12u l=0.13u ng=6     ; sharp fall into the RC
xd1p yb y vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2      ; only resets yb
xdr yb yr vss rppd w=1u l=1.1u                        ; 0.34 kohm, for the drawn y and zn at slow_cold
xdc yr vss cap_cmim w=3.65u l=3.65u                   ; 20 fF
xd2n yd yr vss vss sg13_lv_nmos w=16u l=0.13u ng=8    ; sets the threshold low on the falling yr
xd2p yd yr vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6    ; the final NAND's 36 um input

* FINAL GATE AND DRIVER
xfa zn yd n2 vss sg13_lv_nmos w=36u l=0.13u ng=18     ; delayed input at the top: sets the start
xfb n2 y vss vss sg13_lv_nmos w=36u l=0.13u ng=18
xfc zn yd vdd vdd sg13_lv_pmos w=2u l=0.13u           ; only holds zn high until y rises
xfd zn y vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14     ; y falls first: sets the end
xi3n lo zn vss vss sg13_lv_nmos w=24u l=0.13u ng=12   ; MIM coupling capacitor, ~0.16 pF effective
xi3p lo zn vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16   ; smallest that keeps 0.1 V high margin at the slow corners
.ends logen_phase

.subckt logen clkp clkn en lo0 lo1 lo2 lo3 vdd vss

* ENABLE
* en = 0 stops every clock and resets the divider to a = b = 0, so that it starts from a known
* state (the symmetric ring otherwise sits on its metastable point).
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u

* LATCH CLOCKS
xbp1a ckpb clkp n1p vss sg13_lv_nmos w=12u l=0.13u ng=6 ; NAND2(clkp, en): inverter, PMOS clocks, 34 fF drawn
xbp1b n1p en vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xbp1c ckpb clkp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xbp1d ckpb en vdd vdd sg13_lv_pmos w=1u l=0.13u       ; only holds ckpb high while en = 0
xbp2n ckp ckpb vss vss sg13_lv_nmos w=10u l=0.13u ng=5 ; a latch's clock devices (24 um), 19-20 fF drawn
xbp2p ckp ckpb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9
xbn1a cknb clkn n1n vss sg13_lv_nmos w=12u l=0.13u ng=6 ; matched to the clkp side
xbn1b n1n en vss vss sg13_lv_nmos w=12u l=0.13u ng=6
xbn1c cknb clkn vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xbn1d cknb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2n ckn cknb vss vss sg13_lv_nmos w=10u l=0.13u ng=5
xbn2p ckn cknb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=9

* PHASE CLOCKS
* Full width, identical for clkp and clkn (I/Q skew); en = 0 holds them low.
xsp1a ckpsb clkp m1p vss sg13_lv_nmos w=8u l=0.13u ng=4 ; NAND2(clkp, en)
xsp1b m1p en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xsp1c ckpsb clkp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xsp1d ckpsb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xsp2n ckps ckpsb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; two phase gates (~36 um)
xsp2p ckps ckpsb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
xsn1a cknsb clkn m1n vss sg13_lv_nmos w=8u l=0.13u ng=4 ; matched to the clkp side
xsn1b m1n en vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xsn1c cknsb clkn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xsn1d cknsb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xsn2n ckns cknsb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xsn2p ckns cknsb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* DIVIDER
* A is transparent on clkp and B on clkn, with one inversion around the ring.
xla ckp ckpb bb b enb a ab vdd vss logen_latch        ; A.d = B.qb
xlb ckn cknb a ab enb b bb vdd vss logen_latch        ; B.d = A.q

* PHASES
* lo0 = clkp.Bb, lo1 = clkn.A, lo2 = clkp.B, lo3 = clkn.Ab
xp0 ckps bb lo0 vdd vss logen_phase              ; I+ to rfp
xp1 ckns a lo1 vdd vss logen_phase               ; Q+ to rfp
xp2 ckps b lo2 vdd vss logen_phase               ; I- to rfp
xp3 ckns ab lo3 vdd vss logen_phase              ; Q- to rfp
.ends logen
