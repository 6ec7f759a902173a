* mixer — 25 % passive voltage-sampling quadrature mixer: 8 NMOS switches, AC-coupled gates
* ports: ip in qp qn lo0 lo1 lo2 lo3 en vcm rfp rfn ibias vdd vss
*   ip in qp qn  baseband inputs (the pole's CP nodes, 200 pF per side, common mode vcm)
*   lo0..lo3     25 % LO phases from logen (0/vdd), each a quarter period after the one before
*   en           0/vdd; en = 0 clamps the gate bias (and through it the gates) to vss (R6); the bias
*                branches keep running (0.19 mW), so the gates reach their level ~30 ns after en rises
*   vcm          0.40-0.45 V reference from the bias cell, high impedance: it reaches one PMOS gate of
*                the bias OTA only (gate leakage, pA)
*   rfp rfn      RF outputs into 1 pF per side
*   ibias        10 uA sourced in by the bias cell's PMOS mirror (ib_mx), sunk here by an NMOS diode
* phases (to rfp / to rfn): lo0 I+/I-, lo1 Q+/Q-, lo2 I-/I+, lo3 Q-/Q+
* assumes: lo0..lo3 low while en = 0 (logen does it), so the coupling capacitors restart empty.
* Gate levels: each gate averages vb, with the LO coupled on top (0.93 of the driver swing): low level
* vb - 1/4, high level vb + 3/4 of the coupled swing. vb = vcm - 0.30 V + Vgs of a replica switch
* (body at vss) follows the switches' threshold one for one, so at the -0.35 V input crest a switch
* starts to conduct 0.13-0.15 of the way up its gate edge at every corner (ssb): neighbouring conduction
* windows stay apart at the crests (second review), and at the +0.35 V crest the switches still conduct.

.subckt mixer ip in qp qn lo0 lo1 lo2 lo3 en vcm rfp rfn ibias vdd vss

* ---- the eight switches: separate instances, matched in pairs ----
* 48 um / 0.13 um: 29 ohm at slow_hot (ss, 105 C) with the gate at its high level there (1.39 V) and
* the channel at vcm (CNR share: Ron <= 35 ohm at 105 C); 2 um fingers
xs0p rfp g0 ip vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo0: I+ -> rfp
xs0n rfn g0 in vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo0: I- -> rfn (pair of xs0p)
xs1p rfp g1 qp vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo1: Q+ -> rfp
xs1n rfn g1 qn vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo1: Q- -> rfn
xs2p rfp g2 in vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo2: I- -> rfp
xs2n rfn g2 ip vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo2: I+ -> rfn
xs3p rfp g3 qn vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo3: Q- -> rfp
xs3n rfn g3 qp vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo3: Q+ -> rfn

* ---- AC coupling: MIM from each LO phase to its gate pair, bias resistor from vb ----
* 0.8 pF against 0.07-0.15 pF of two gates (off to on) and wiring: ~0.93 of the LO swing reaches the
* gates (1.12 V of 1.2 V at typ); more swing, more overdrive for the same switch
xcc0 lo0 g0 cap_cmim w=23u l=23u                       ; 0.79 pF
xcc1 lo1 g1 cap_cmim w=23u l=23u                       ; 0.79 pF
xcc2 lo2 g2 cap_cmim w=23u l=23u                       ; 0.79 pF
xcc3 lo3 g3 cap_cmim w=23u l=23u                       ; 0.79 pF
* 4 kohm: R*C = 3.5 ns >> 0.71 ns LO period (4 % droop over a phase), short enough that the gates
* reach their bias within ~50 ns after en rises
xrg0 vb g0 vss rhigh w=1u l=2.9u                       ; 4 kohm (2.9 squares + ends)
xrg1 vb g1 vss rhigh w=1u l=2.9u                       ; 4 kohm
xrg2 vb g2 vss rhigh w=1u l=2.9u                       ; 4 kohm
xrg3 vb g3 vss rhigh w=1u l=2.9u                       ; 4 kohm

* ---- gate bias: replica of the conduction threshold, level-shifted from vcm; en clamps vb ----
* vb = vu + Vgs_rep with vu = vcm - 0.30 V: the replica (switch fingers, body at vss, source near the
* -0.35 V input crest) follows the switches' threshold one for one, so vb sits 0.05-0.09 V above the
* switches' conduction level at that crest (L1) at every corner (DC sweep; 0.67 uA/um sagged 30 mV
* hot), and the gate low level stays 0.13-0.15 of the coupled swing below L1 (second review).
* OTA loop (vfb -> bo -> vu): 12-37 MHz crossover, 67-76 deg phase margin, 31-47 dB over the corners.
* vcm only reaches the OTA's PMOS gate (leakage): vu is held by the OTA loop, not by vcm.
xien enb en vss vss sg13_lv_nmos w=0.5u l=0.13u        ; en inverter
xiep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u          ; en inverter
* 10 uA from the bias cell (ib_mx), terminated here; PMOS mirror for the bias branches
xmbd ibias ibias vss vss sg13_lv_nmos w=4u l=2u         ; 10 uA diode terminating ib_mx, long L: matching, low DIBL
* The bias runs while en = 0 too (40 uA, plus 120 uA into the clamp), so that vu and the OTA are settled
* when en rises and only the four gates have to charge: vb reaches its level in ~20 ns
xmbm pg ibias vss vss sg13_lv_nmos w=4u l=2u            ; 10 uA into the PMOS diode (matched to xmbd)
xmpd pg pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2          ; PMOS diode, 10 uA
xmpt tail pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4       ; OTA tail, 20 uA: slews bo 40 V/us through the 0.5 pF
xmps vfb pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2         ; 10 uA through the level-shift resistor
xmpb vb pg vdd vdd sg13_lv_pmos w=96u l=2u ng=24        ; 120 uA into the replica: charges the four gates in ~20 ns at en
* OTA: holds vfb = vcm, so vu = vcm - 10 uA x 30 kohm (PMOS pair at 0.42 V; sizes as in the bias cell)
xmp1 bd vfb tail tail sg13_lv_pmos w=16u l=1u ng=2      ; feedback input, diode side; wide: weak inversion, tail headroom
xmp2 bo vcm tail tail sg13_lv_pmos w=16u l=1u ng=2      ; vcm input: gate leakage only into vcm
xmn3 bd bd vss vss sg13_lv_nmos w=4u l=2u               ; mirror load, 10 uA
xmn4 bo bd vss vss sg13_lv_nmos w=4u l=2u               ; matched to xmn3
xmk vu bo vss vss sg13_lv_nmos w=20u l=0.5u ng=4        ; sinks the 130 uA at vu = 0.11-0.13 V (triode: bo 0.40-0.49 V)
xrs vfb vu vss rppd w=1u l=110u                         ; 30 kohm: the 0.30 V shift (x 10 uA)
xcc bo cz cap_cmim w=18u l=18u                          ; 0.5 pF Miller: dominant pole on bo
xrz cz vu vss rppd w=1u l=16u                           ; ~4.4 kohm > 1/gm(xmk): zero in the left half-plane for both en states
* replica: 20 switch fingers (2 um / 0.13 um) at 120 uA
xrep vb vb vu vss sg13_lv_nmos w=40u l=0.13u ng=20      ; 3 uA/um: vb - L1 flattest over the corners
xmcl vb enb vss vss sg13_lv_nmos w=10u l=0.13u ng=5     ; clamp: vb (and through the 4 kohm the gates) to vss at en = 0
.ends mixer
