* bias -- bias distribution of kalmod: the bench's 10 uA, five 10 uA branches and the vcm reference
* ports: ibias vcm ib_fi ib_fq ib_ti ib_tq ib_mx vdd vss
*   ibias  10 uA sourced in by the bench, sunk here by an NMOS diode
*   vcm    0.42 V common-mode reference (CMFB target of the op-amps; their CM errors load it)
*   ib_*   10 uA sourced into each block's ibias pin (I/Q filter, I/Q trim DAC, mixer core)
* vcm = vref, buffered: vref = vdd * Rb/(Ra+Rb) + 10 uA * (Ra || Rb) = 0.175 vdd + 0.21 V = 0.42 V at
*   1.2 V, typ. The buffer holds vcm against the op-amps' CMFB currents (~30 uA in all).
*   Corner tracking: half of vcm follows vdd, half follows rppd's sheet resistance; the corners pair
*   low vdd with high R (slow: 0.189 + 0.231 V) and high vdd with low R (fast: 0.231 + 0.189 V), so
*   vcm stays near 0.42 V at every corner; alone, vdd (+/-10 %) or R (+/-10 %) moves it +/-21 mV
*   (0.40-0.44 V); rppd's +170 ppm/K adds about +3 mV at 105 C.
* assumes: each block terminates its ib_* branch in its own NMOS diode (node at ~0.4-0.7 V, which
*   leaves the PMOS mirrors >= 0.35 V of VSD at 1.08 V); the DC current drawn from vcm is
*   small (tens of uA at most: the op-amps' CM errors through their ~20 kohm CMFB returns).
.subckt bias ibias vcm ib_fi ib_fq ib_ti ib_tq ib_mx vdd vss

* ---- reference: NMOS diode, NMOS mirror into a PMOS diode ----
xmn0 ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1     ; 10 uA diode, long L: matching and low DIBL
xmn1 pg ibias vss vss sg13_lv_nmos w=4u l=4u ng=1        ; 10 uA into the PMOS diode
xmp0 pg pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2           ; PMOS diode, 10 uA, Vov ~0.15 V: headroom at 1.08 V

* ---- 10 uA branches, one instance each (own mismatch) ----
xmp1 ib_fi pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2        ; I filter
xmp2 ib_fq pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2        ; Q filter
xmp3 ib_ti pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2        ; I trim DAC
xmp4 ib_tq pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2        ; Q trim DAC
xmp5 ib_mx pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2        ; mixer core

* ---- vref: divider from vdd with 10 uA injected (0.175 vdd + 10 uA x 21 kohm), filtered ----
xmp6 vref pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2         ; 10 uA into the divider: the R-tracking half
xra vdd vref vss rppd w=1u l=460u                        ; Ra = 120 kohm: with Rb sets 0.175 vdd
xrb vref vss vss rppd w=1u l=97.6u                       ; Rb = 25.5 kohm: Ra || Rb = 21 kohm, x 10 uA = 0.21 V
xcr vref vss cap_cmim w=52u l=52u                        ; 4 pF: 1.9 MHz with 21 kohm, supply filter

* ---- vcm buffer: two-stage unity-gain amplifier. Each op-amp's CMFB returns its common-mode error
*      into vcm through ~20 kohm (opamp.spice): tens of uA from six of them, so vcm must be stiff ----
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
.ends bias
