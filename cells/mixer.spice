* mixer — 25 % passive voltage-sampling quadrature mixer: 8 NMOS switches, AC-coupled gates
* ports: ip in qp qn lo0 lo1 lo2 lo3 en vcm rfp rfn vdd vss
*   ip in qp qn  baseband inputs (the pole's CP nodes, 200 pF per side, common mode vcm)
*   lo0..lo3     25 % LO phases from logen (0/vdd), each a quarter period after the one before
*   en           0/vdd; en = 0 clamps the gate bias (and through it the gates) to vss (R6)
*   vcm          0.42 V reference: the replica's source; takes its current: 0.11 mA at typ
*                (0.01 mA slow_cold, 0.31 mA fast_hot): vcm must be able to sink it
*   rfp rfn      RF outputs into 1 pF per side
* phases (to rfp / to rfn): lo0 I+/I-, lo1 Q+/Q-, lo2 I-/I+, lo3 Q-/Q+
* assumes: lo0..lo3 low while en = 0 (logen does it), so the coupling capacitors restart empty.
* Gate levels: each gate averages vb = 0.58 (vcm + Vgs_rep), with the LO coupled on top (0.93 of the
* driver swing): at typ 0.33 V low, 1.45 V high (slow_hot 0.33/1.35, fast_cold 0.33/1.51).
* vb tracks a replica threshold above vcm, divided down so that at the -0.35 V input crest a switch
* starts to conduct only ~17 % up the edge: neighbouring conduction windows stay apart at the crests
* (second review), and at the +0.35 V crest the switches still conduct (~120 ps at typ).

.subckt mixer ip in qp qn lo0 lo1 lo2 lo3 en vcm rfp rfn vdd vss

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

* ---- gate bias: replica threshold above vcm, divided, enabled by en ----
xien enb en vss vss sg13_lv_nmos w=0.5u l=0.13u        ; en inverter
xiep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u          ; en inverter
* reference: 7-15 uA = (vdd - Vsg) / 65 kohm over the corners, off when en = 0
xmpd pb pb vdd vdd sg13_lv_pmos w=2u l=0.5u            ; mirror diode, long for matching
xrref pb nr vss rhigh w=1u l=47u                       ; 65 kohm: 10 uA at typ
xmen nr en vss vss sg13_lv_nmos w=2u l=0.13u           ; opens the reference when en = 0
xmpo pb en vdd vdd sg13_lv_pmos w=1u l=0.13u           ; turns the mirror hard off when en = 0
xmps vrep pb vdd vdd sg13_lv_pmos w=60u l=0.5u ng=12   ; 30x mirror: 200-500 uA into vrep over the corners
* replica: switch fingers (2 um / 0.13 um) with the source at vcm and the body at vss like the switches
xmrep vrep vrep vcm vss sg13_lv_nmos w=10u l=0.13u ng=5 ; 100-400 uA (whatever the divider leaves): moderate inversion, 1/gm < 1 kohm
* divider to vss: vb = vrep * 0.58; Thevenin ~2.5 kohm with the replica, so the four gates (3.5 pF
* through 4 kohm each) reach their bias with a ~12 ns time constant when en rises. It takes ~100 uA,
* well below the mirror's current at slow_cold (the replica must never starve)
xrda vrep vb vss rppd w=2u l=28.9u                     ; 3.8 kohm
xrdb vb vss vss rppd w=2u l=39.6u                      ; 5.2 kohm
xmcl vb enb vss vss sg13_lv_nmos w=10u l=0.13u ng=5    ; clamp: vb (and through the 4 kohm the gates) to vss at en = 0
.ends mixer
