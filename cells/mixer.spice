.subckt mixer ip in qp qn lo0 lo1 lo2 lo3 en vcm rfp rfn ibias vdd vss

* SWITCHES
* Separate instances, matched in pairs. 48 um / 0.13 um gives 29 ohm at slow_hot with the gate at its
* high level there (1.39 V) and the channel at vcm, inside the CNR share of 35 ohm at 105 C.
xs0p rfp g0 ip vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo0: I+ -> rfp
xs0n rfn g0 in vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo0: I- -> rfn (pair of xs0p)
xs1p rfp g1 qp vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo1: Q+ -> rfp
xs1n rfn g1 qn vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo1: Q- -> rfn
xs2p rfp g2 in vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo2: I- -> rfp
xs2n rfn g2 ip vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo2: I+ -> rfn
xs3p rfp g3 qn vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo3: Q- -> rfp
xs3n rfn g3 qp vss sg13_lv_nmos w=48u l=0.13u ng=24   ; lo3: Q+ -> rfn

* AC COUPLING
* 0.8 pF against 0.07-0.15 pF of two gates and their wiring, so about 0.93 of the LO swing reaches the
* gates. Each gate averages vb, with the LO on top: low level vb - 1/4, high level vb + 3/4 of the
* coupled swing.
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

* GATE BIAS
* vb = vcm - 0.30 V + Vgs of a replica switch, so vb follows the switches' threshold and a switch starts
* to conduct 0.13-0.15 of the way up its gate edge at the -0.35 V input crest at every corner. The
* conduction windows of neighbouring phases stay apart, and at the +0.35 V crest the switches still
* conduct. en = 0 clamps vb, and through the 4 kohm the gates, to vss, while the bias branches keep
* running, so the gates reach their level about 30 ns after en rises.
* The OTA loop (vfb -> bo -> vu) holds vfb at vcm, so vcm reaches one PMOS gate only (leakage); bench
* loops gives its margin with en low; the cell alone read 71-78 deg with en high and the 4.2 kohm resistor.
xien enb en vss vss sg13_lv_nmos w=0.5u l=0.13u        ; en inverter
xiep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u          ; en inverter
xmbd ibias ibias vss vss sg13_lv_nmos w=4u l=2u         ; 10 uA diode terminating ib_mx, long L: matching, low DIBL
xmbm pg ibias vss vss sg13_lv_nmos w=4u l=2u            ; 10 uA into the PMOS diode (matched to xmbd)
xmpd pg pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2          ; PMOS diode, 10 uA
xmpt tail pg vdd vdd sg13_lv_pmos w=16u l=2u ng=4       ; OTA tail, 20 uA: slews bo 40 V/us through the 0.5 pF
xmps vfb pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2         ; 10 uA through the level-shift resistor
xmpb vb pg vdd vdd sg13_lv_pmos w=96u l=2u ng=24        ; 120 uA into the replica: charges the four gates in ~20 ns at en
xmp1 bd vfb tail tail sg13_lv_pmos w=16u l=1u ng=2      ; feedback input, diode side; wide: weak inversion, tail headroom
xmp2 bo vcm tail tail sg13_lv_pmos w=16u l=1u ng=2      ; vcm input: gate leakage only into vcm
xmn3 bd bd vss vss sg13_lv_nmos w=4u l=2u               ; mirror load, 10 uA
xmn4 bo bd vss vss sg13_lv_nmos w=4u l=2u               ; matched to xmn3
xmk vu bo vss vss sg13_lv_nmos w=20u l=0.5u ng=4        ; sinks the 130 uA at vu = 0.11-0.13 V (triode: bo 0.40-0.49 V)
xrs vfb vu vss rppd w=1u l=110u                         ; 30 kohm: the 0.30 V shift (x 10 uA)
xcc bo cz cap_cmim w=18u l=18u                          ; 0.5 pF Miller: dominant pole on bo
xrz cz vu vss rppd w=1u l=28u                           ; 7.3 kohm > 1/gm(xmk): LHP zero below the drawn poles of bo and vu (C39)
xrep vb vb vu vss sg13_lv_nmos w=40u l=0.13u ng=20      ; 3 uA/um: vb - L1 flattest over the corners
xmcl vb enb vss vss sg13_lv_nmos w=10u l=0.13u ng=5     ; clamp: vb (and through the 4 kohm the gates) to vss at en = 0
.ends mixer
