.subckt bias ibias vcm ib_fi ib_fq ib_ti ib_tq ib_mx vdd vss
* vcm = k Vbe + I2 (R1 || R2), buffered: 0.449-0.465 V over the corners and their crossings. Vbe falls
* with temperature while I2 = Ut ln(8 I1 / I2) / Rw rises, and I2 (R1 || R2) is a ratio of rppd
* resistors, so vcm follows neither vdd nor the resistor corner (A3's 7 MHz window, row a3_window_7mhz).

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

* PTAT CURRENT
* xmw1 carries I1 = 5 uA + I2. The fixed 5 uA leaves no zero-current state, so no start-up circuit.
xmps wg pg vdd vdd sg13_lv_pmos w=4u l=4u ng=1           ; 5 uA fixed: a third of the ss/ff spread of ws
xmpf wg wd vdd vdd sg13_lv_pmos w=4u l=4u ng=1           ; I2 back into xmw1: the Rw corner cancels in I2 (R1 || R2)
xmw1 wg wg vss vss sg13_lv_nmos w=40u l=4u ng=4          ; 7-10 uA, near weak inversion; long L: low DIBL
xmw2 wm wg ws vss sg13_lv_nmos w=320u l=4u ng=32         ; 8 x xmw1: ws = 78-131 mV, rising with temperature
xmwc wd vref wm vss sg13_lv_nmos w=40u l=1u ng=4         ; cascode from vref: xmw2's drain at 0.16-0.36 V, off vdd
xrw ws vss vss rppd w=1u l=115u                          ; Rw = 30 kohm: I2 = 2.5-4.8 uA
xmpd wd wd vdd vdd sg13_lv_pmos w=4u l=4u ng=1           ; I2 diode
xmpo vref wd vdd vdd sg13_lv_pmos w=4u l=4u ng=1         ; I2 into the divider: the rising part of vref

* VREF
* A substrate PNP's Vbe through R1 and R2: vref = k Vbe + I2 (R1 || R2), k = 0.365
xmpe e pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2            ; 10 uA into the PNP and the divider
xq vss vss e pnpMPA a=2p p=6u                            ; Vbe 0.68-0.89 V, -1.4 mV/K: the falling part
xr1 e vref vss rppd w=1u l=516u                          ; R1 = 134 kohm: with R2, k = 0.365
xr2 vref vss vss rppd w=1u l=297u                        ; R2 = 77 kohm: R1 || R2 = 49 kohm, x I2 = 0.13-0.21 V
xcr vref vss cap_cmim w=52u l=52u                        ; 4 pF: 0.8 MHz with 49 kohm, supply filter

* VCM BUFFER
* Two-stage unity-gain amplifier. Each op-amp's CMFB returns its common-mode error into vcm through
* ~20 kohm, tens of uA from six of them, so vcm must be stiff.
xmbt btail pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2        ; 10 uA tail
xmb1 bd vcm btail btail sg13_lv_pmos w=16u l=1u ng=2     ; PMOS pair at 0.45 V, wide (weak inversion): the tail
xmb2 bo vref btail btail sg13_lv_pmos w=16u l=1u ng=2    ;  keeps ~0.15 V at slow_cold; vcm on the diode side
xmb3 bd bd vss vss sg13_lv_nmos w=2u l=2u ng=1           ; NMOS mirror load, 5 uA
xmb4 bo bd vss vss sg13_lv_nmos w=2u l=2u ng=1
xmb5 vcm bo vss vss sg13_lv_nmos w=16u l=2u ng=4         ; output sink, 40 uA at bo = bd (8 x xmb3)
xmb6 vcm pg vdd vdd sg13_lv_pmos w=32u l=4u ng=8         ; output source, 40 uA: sinks up to ~mA, sources 40 uA
xcc bo bz cap_cmim w=58u l=58u                           ; Cc = 5 pF Miller: ~3 MHz loop crossover
xrz bz vcm vss rppd w=1u l=6.5u                          ; Rz ~1.7 kohm ~ 1/gm(xmb5): cancels the RHP zero
xcv vcm vss cap_cmim w=52u l=52u                         ; 4 pF on vcm (with the op-amps' CMFB caps)

* OPERATING-POINT GUESSES
.nodeset v(ibias)={0.83-0.32*vdd} v(pg)={1.37*vdd-1.127} v(vref)=0.45 v(vcm)=0.45 v(bz)=0.45
.nodeset v(bd)={0.70-0.26*vdd} v(bo)={0.72-0.27*vdd} v(btail)={1.39-0.47*vdd}
.nodeset v(e)=0.88 v(wg)=0.3 v(ws)=0.08 v(wm)=0.17 v(wd)={vdd-0.63}
.ends bias
