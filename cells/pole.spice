* pole -- switched RP-CP pole (7 / 20 / 50 MHz), one path (I or Q); architecture section 2
* ports: a3p a3n nx7p nx7n nx20p nx20n nx50p nx50n outp outn sel2 sel1 sel0 vdd vss
*   SP_x (a3 -> nx_x, transmission gate) closes on the selected setting; RP_x (nx_x -> out) and
*   the shared differential CP set the pole with the mixer's load:
*   f = (1/RP_x + G) / (2 pi CP_side), G = 2.8 mS, CP_side = 2 x 200 pF = 400 pF.
*   CP = 200 pF differential (not 100 pF): with upper-sideband drive the mixer load per side is
*   G (1 + j); at the 7 MHz setting and a 3.5 MHz tone, nx must be |1 + (G(1+j) + jwCP) RP7|
*   = 1.42 x the mixer input (0.25 V peak per side at 0.25 Vrms), inside A3's window at slow_cold
*   (bench swing7). A larger CP shrinks that swing further but raises A3's load current, whose
*   cost is IM3 at the 50 MHz setting (bench im3; 250 pF measured 3 dB worse at slow_hot).
* assumes: A3 (tilpf) drives a3 and closes its C3_x / RF_x from the selected nx_x, so SP sits
*   inside A3's loop; outp/outn drive the mixer inputs ip/in (qp/qn); one-hot sel at 0 / vdd.
.subckt pole a3p a3n nx7p nx7n nx20p nx20n nx50p nx50n outp outn sel2 sel1 sel0 vdd vss

* ---- select complements ----
xiv2p sel2b sel2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1        ; static inverters for the SP gates
xiv2n sel2b sel2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xiv1p sel1b sel1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xiv1n sel1b sel1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xiv0p sel0b sel0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xiv0n sel0b sel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* ---- SP_x: transmission gates of longer-channel devices (R3). At slow_cold (1.08 V) the NMOS
*      carries the trough, the PMOS the crest; both are weak near 0.6 V, where L=0.3u (lower
*      threshold than 0.13u) and the widths hold R_SP near 10 ohm (bench rsp). |VGS| <= vdd. ----
xsp7pn a3p sel2 nx7p vss sg13_lv_nmos w=1600u l=0.3u ng=160   ; L=0.3u: ~0.1 V lower threshold than 0.13u at slow_cold
xsp7pp a3p sel2b nx7p vdd sg13_lv_pmos w=2400u l=0.3u ng=240   ; PMOS carries the crest; TG <= ~10 ohm over 0.15-0.78 V at slow_cold
xsp7nn a3n sel2 nx7n vss sg13_lv_nmos w=1600u l=0.3u ng=160
xsp7np a3n sel2b nx7n vdd sg13_lv_pmos w=2400u l=0.3u ng=240
xsp20pn a3p sel1 nx20p vss sg13_lv_nmos w=1600u l=0.3u ng=160
xsp20pp a3p sel1b nx20p vdd sg13_lv_pmos w=2400u l=0.3u ng=240
xsp20nn a3n sel1 nx20n vss sg13_lv_nmos w=1600u l=0.3u ng=160
xsp20np a3n sel1b nx20n vdd sg13_lv_pmos w=2400u l=0.3u ng=240
xsp50pn a3p sel0 nx50p vss sg13_lv_nmos w=3200u l=0.3u ng=320   ; 50 MHz: 2 x W, its SP carries ~3 mA peak in the IM3 test
*                                                                  (CP at 5 MHz); half the nonlinear drop for A3's loop to divide
xsp50pp a3p sel0b nx50p vdd sg13_lv_pmos w=4800u l=0.3u ng=480
xsp50nn a3n sel0 nx50n vss sg13_lv_nmos w=3200u l=0.3u ng=320
xsp50np a3n sel0b nx50n vdd sg13_lv_pmos w=4800u l=0.3u ng=480

* ---- RP_x (rsil, 7 ohm/sq): 1/RP = 2 pi f CP_side - G ----
xrp7p nx7p outp vss rsil w=4u l=37.3u                          ; RP7 = 67.6 ohm: 14.8 mS + 2.8 mS at 400 pF -> 7 MHz
xrp7n nx7n outn vss rsil w=4u l=37.3u
xrp20p nx20p outp vss rsil w=10u l=28.8u                       ; RP20 = 21.1 ohm: 47.5 mS + 2.8 mS -> 20 MHz
xrp20n nx20n outn vss rsil w=10u l=28.8u
xrp50p nx50p outp vss rsil w=20u l=22u                         ; RP50 = 8.1 ohm: 123 mS + 2.8 mS -> 50 MHz
xrp50n nx50n outn vss rsil w=20u l=22u

* ---- CP: 200 pF differential MIM, two halves in opposite orientation (symmetric plates) ----
xcpa outp outn cap_cmim w=258u l=258u                          ; 100 pF (1.5 fF/um2)
xcpb outn outp cap_cmim w=258u l=258u                          ; 100 pF
.ends pole
