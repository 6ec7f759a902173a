.subckt bias ibias vcm ib_fi ib_fq ib_ti ib_tq ib_mx vdd vss
* vcm = 0.05 vdd + 20 uA x (Ra || Rb), buffered: 0.43 V at typ. The corners pair low vdd with high R,
* so vcm rises to 0.44-0.45 V at the slow corners, where it centres A3's 7 MHz swing in its window
* (0.15 V to vdd - 0.3 V), and falls to 0.415 V at the fast corners, which have swing to spare.
* A larger share of vdd (0.175 vdd + 0.21 V) held vcm near 0.42 V everywhere and A3 clipped at
* both slow corners (swing7).

* REFERENCE
xmn0 ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1     ; 10 uA diode, long L: matching and low DIBL
xmn1 pg ibias vss vss sg13_lv_nmos w=4u l=4u ng=1        ; 10 uA into the PMOS diode
xmp0 pg pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2           ; PMOS diode, 10 uA, Vov ~0.15 V: headroom at 1.08 V

* 10 UA BRANCHES, ONE INSTANCE EACH
xmp1 ib_fi pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2        ; I filter
xmp2 ib_fq pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2        ; Q filter
xmp3 ib_ti pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2        ; I trim DAC
xmp4 ib_tq pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2        ; Q trim DAC
xmp5 ib_mx pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2        ; mixer core

* VREF
* Divider from vdd with 20 uA injected (0.05 vdd + 20 uA x 18.5 kohm), filtered
xmp6 vref pg vdd vdd sg13_lv_pmos w=16u l=4u ng=4        ; 20 uA into the divider: the R-tracking part
xra vdd vref vss rppd w=0.5u l=720u                      ; Ra = 370 kohm: with Rb sets 0.05 vdd
xrb vref vss vss rppd w=1u l=75u                         ; Rb = 19.5 kohm: Ra || Rb = 18.5 kohm, x 20 uA = 0.37 V
xcr vref vss cap_cmim w=52u l=52u                        ; 4 pF: 2.2 MHz with 18.5 kohm, supply filter

* VCM BUFFER
* Two-stage unity-gain amplifier. Each op-amp's CMFB returns its common-mode error into vcm through
* ~20 kohm, tens of uA from six of them, so vcm must be stiff.
xmbt btail pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2        ; 10 uA tail
xmb1 bd vcm btail btail sg13_lv_pmos w=16u l=1u ng=2     ; PMOS pair at 0.42 V, wide (weak inversion): the tail
xmb2 bo vref btail btail sg13_lv_pmos w=16u l=1u ng=2    ;  keeps ~0.15 V at slow_cold; vcm on the diode side
xmb3 bd bd vss vss sg13_lv_nmos w=2u l=2u ng=1           ; NMOS mirror load, 5 uA
xmb4 bo bd vss vss sg13_lv_nmos w=2u l=2u ng=1
xmb5 vcm bo vss vss sg13_lv_nmos w=16u l=2u ng=4         ; output sink, 40 uA at bo = bd (8 x xmb3)
xmb6 vcm pg vdd vdd sg13_lv_pmos w=32u l=4u ng=8         ; output source, 40 uA: sinks up to ~mA, sources 40 uA
xcc bo bz cap_cmim w=58u l=58u                           ; Cc = 5 pF Miller: ~3 MHz loop crossover
xrz bz vcm vss rppd w=1u l=6.5u                          ; Rz ~1.7 kohm ~ 1/gm(xmb5): cancels the RHP zero
xcv vcm vss cap_cmim w=52u l=52u                         ; 4 pF on vcm (with the op-amps' CMFB caps)

* OPERATING-POINT GUESSES
.nodeset v(ibias)={0.83-0.32*vdd} v(pg)={1.37*vdd-1.127} v(vref)={0.585-0.125*vdd}
.nodeset v(vcm)={0.585-0.125*vdd} v(bz)={0.585-0.125*vdd} v(bd)={0.70-0.26*vdd} v(bo)={0.72-0.27*vdd}
.nodeset v(btail)={1.39-0.47*vdd}
.ends bias
