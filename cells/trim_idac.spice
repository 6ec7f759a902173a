.subckt trim_idac d7 d6 d5 d4 d3 d2 d1 d0 outp outn ibias vdd vss

* BIAS
xmb0 ibias ibias vss vss sg13_lv_nmos w=4u l=4u ng=1       ; 10 uA diode, long: mirror accuracy
xmb1 pg ibias vss vss sg13_lv_nmos w=4u l=4u ng=1          ; 10 uA into the PMOS diode
xmb2 pg pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2             ; PMOS diode
xmb3 vr pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2             ; 10 uA into the vr divider: the R-tracking half
xmb4 otail pg vdd vdd sg13_lv_pmos w=8u l=4u ng=2          ; 10 uA OTA tail

* REFERENCE VOLTAGE
* vr = vdd Rb/(Ra + Rb) + 10 uA (Ra || Rb), 0.1 V + 0.1 V at typ: half follows vdd and half rppd's sheet,
* and the corners pair low vdd with high R, so the mV per code hold near 0.7 at every corner.
xra vdd vr vss rppd w=1u l=460u                            ; Ra = 120 kohm: with Rb, vdd x 0.0833
xrb vr vss vss rppd w=1u l=42.5u                           ; Rb = 10.9 kohm: Ra || Rb = 10 kohm, x 10 uA = 0.1 V
xcr vr vss cap_cmim w=40u l=40u                            ; 2.4 pF: 6.6 MHz with 10 kohm, supply and kick filter

* CURRENT LOOP
* The loop forces vr across Rr = 9 x R1 drawn like R1, so the unit current times Rt tracks vr and the
* filter's resistor corner cancels. The array's large gate node vbp stays outside the loop.
xma1 oa vr otail otail sg13_lv_pmos w=4u l=1u ng=1         ; diode side: vr (non-inverting for o1)
xma2 o1 vfb otail otail sg13_lv_pmos w=4u l=1u ng=1        ; output side: vfb up -> o1 down -> Iref down
xma3 oa oa vss vss sg13_lv_nmos w=2u l=2u ng=1             ; NMOS mirror load, 5 uA: same density as xm2,
xma4 o1 oa vss vss sg13_lv_nmos w=2u l=2u ng=1             ;  so o1 sits at oa's level (no systematic offset)
xco o1 vss cap_cmim w=36.5u l=36.5u                        ; 2 pF: dominant pole, loop crossover ~10 MHz
xm2 v1 o1 vss vss sg13_lv_nmos w=2u l=2u ng=1              ; 5.6 uA into the small PMOS diode
xmpd v1 v1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1             ; small diode: fast node inside the loop
xmref vfb v1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1           ; Iref = vr / Rr = 5.6 uA into Rr (1:1 with xmpd)
xrr1 vfb r1 vss rppd w=2u l=30.6u                          ; Rr = 9 x R1 = 36 kohm (nine R1 segments)
xrr2 r1 r2 vss rppd w=2u l=30.6u
xrr3 r2 r3 vss rppd w=2u l=30.6u
xrr4 r3 r4 vss rppd w=2u l=30.6u
xrr5 r4 r5 vss rppd w=2u l=30.6u
xrr6 r5 r6 vss rppd w=2u l=30.6u
xrr7 r6 r7 vss rppd w=2u l=30.6u
xrr8 r7 r8 vss rppd w=2u l=30.6u
xrr9 r8 vss vss rppd w=2u l=30.6u
xm2b vbp o1 vss vss sg13_lv_nmos w=2u l=2u ng=1             ; copy of xm2: Iref into the array's diode
xmpd2 vbp vbp vdd vdd sg13_lv_pmos w=32u l=8u ng=64        ; array diode, 64 units (same L as the array)

* CODE COMPLEMENTS
xi7p d7b d7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; static inverters, minimum size
xi7n d7b d7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi6p d6b d6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi6n d6b d6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi5p d5b d5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi5n d5b d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi4p d4b d4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi4n d4b d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi3p d3b d3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi3n d3b d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p d2b d2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi2n d2b d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1p d1b d1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi1n d1b d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xi0p d0b d0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xi0n d0b d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* ARRAY
* Unit: one finger w 0.5u / l 8u at 87.5 nA; bit k has 2^k equal fingers, so no narrow-width error
* separates the bits.
xs7 s7 vbp vdd vdd sg13_lv_pmos w=64u l=8u ng=128            ; bit 7: 128 units, 11.2 uA
xs6 s6 vbp vdd vdd sg13_lv_pmos w=32u l=8u ng=64           ; bit 6: 64 units
xs5 s5 vbp vdd vdd sg13_lv_pmos w=16u l=8u ng=32           ; bit 5: 32 units
xs4 s4 vbp vdd vdd sg13_lv_pmos w=8u l=8u ng=16           ; bit 4: 16 units
xs3 s3 vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=8            ; bit 3: 8 units
xs2 s2 vbp vdd vdd sg13_lv_pmos w=2u l=8u ng=4            ; bit 2: 4 units
xs1 s1 vbp vdd vdd sg13_lv_pmos w=1u l=8u ng=2            ; bit 1: 2 units
xs0 s0 vbp vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1           ; bit 0: 1 unit
xsz outn vbp vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1         ; fixed unit to outn: zero at code 128
* STEERING PAIRS
* d = 1 steers a bit to outp.
xw7p s7 d7b outp vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; bit 7 pair, 11.2 uA
xw7n s7 d7 outn vdd sg13_lv_pmos w=2u l=0.13u ng=1
xw6p s6 d6b outp vdd sg13_lv_pmos w=1u l=0.13u ng=1
xw6n s6 d6 outn vdd sg13_lv_pmos w=1u l=0.13u ng=1
xw5p s5 d5b outp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xw5n s5 d5 outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xw4p s4 d4b outp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xw4n s4 d4 outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xw3p s3 d3b outp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xw3n s3 d3 outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xw2p s2 d2b outp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xw2n s2 d2 outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xw1p s1 d1b outp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xw1n s1 d1 outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xw0p s0 d0b outp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xw0n s0 d0 outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* COMMON-MODE RETURN
* 256 units (22.4 uA) sunk from each side, the array's whole current, so the filter's inputs see a
* constant -11.2 uA per side at every code. Through R1 that holds A1's inputs 40-55 mV below where a zero
* net current would put them (0.37-0.43 V over the corners), so A1's PMOS tail keeps 0.15 V at slow_cold.
* A tail pushed toward triode by a higher input common mode feeds the output common mode back through
* R1 positively and erodes A1's CMFB margin (pm bench, cmfb_pm_deg).
xmk0 kg vbp vdd vdd sg13_lv_pmos w=32u l=8u ng=64          ; 64 units = 5.6 uA into the NMOS diode
xmk1 kg kg vss vss sg13_lv_nmos w=8u l=2u ng=2             ; NMOS diode, Vov ~0.12 V: sinks need only ~0.2 V
xmkp outp kg vss vss sg13_lv_nmos w=32u l=2u ng=8          ; 4 x: 22.4 uA from outp, own instance
xmkn outn kg vss vss sg13_lv_nmos w=32u l=2u ng=8          ; 22.4 uA from outn
.ends trim_idac
