.subckt pole a3p a3n nx7p nx7n nx20p nx20n nx50p nx50n outp outn sel2 sel1 sel0 vdd vss
* f = (1/RP_x + G) / (2 pi CP_side) with the mixer's G = 2.8 mS. With upper-sideband drive the mixer
* loads each side with G (1 + j), so at the 7 MHz setting and 3.5 MHz A3 must swing
* |1 + RP7 (G (1 + j) + j w CP)| = 1.42 x the mixer input (bench swing7). A larger CP shrinks that
* swing but raises A3's load current, whose cost is IM3 at the 50 MHz setting (bench im3).

* SELECT COMPLEMENTS
xiv2p sel2b sel2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1        ; static inverters for the SP gates
xiv2n sel2b sel2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xiv1p sel1b sel1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xiv1n sel1b sel1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xiv0p sel0b sel0 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xiv0n sel0b sel0 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* SP SWITCHES
* Transmission gates of longer-channel devices. At slow_cold (1.08 V) the NMOS carries the trough,
* the PMOS the crest; both are weak near 0.6 V, where L=0.3u (lower threshold than 0.13u) and the widths hold R_SP near 10 ohm (bench rsp). |VGS| <= vdd.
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

* RP
* 1/RP = 2 pi f CP_side - G, in rppd (+170 ppm/K, +/-10 %). rsil's +3100 ppm/K moved RP7 from 61 ohm
* (slow_cold) to 96 ohm (slow_hot), and A3 clipped at slow_hot (swing7).
xrp7p nx7p outp vss rppd w=40u l=10.14u                        ; RP7 = 67.6 ohm: 14.8 mS + 2.8 mS at 400 pF -> 7 MHz
xrp7n nx7n outn vss rppd w=40u l=10.14u                        ;  (wide: ~3 mA peak, contacts 2 x 0.9 ohm)
xrp20p nx20p outp vss rppd w=80u l=6.24u                       ; RP20 = 21.1 ohm: 47.5 mS + 2.8 mS -> 20 MHz
xrp20n nx20n outn vss rppd w=80u l=6.24u
xrp50p nx50p outp vss rppd w=200u l=5.96u                      ; RP50 = 8.1 ohm: 123 mS + 2.8 mS -> 50 MHz
xrp50n nx50n outn vss rppd w=200u l=5.96u

* CP
* 200 pF differential MIM, two halves in opposite orientation (symmetric plates)
xcpa outp outn cap_cmim w=258u l=258u                          ; 100 pF (1.5 fF/um2)
xcpb outn outp cap_cmim w=258u l=258u                          ; 100 pF
.ends pole
