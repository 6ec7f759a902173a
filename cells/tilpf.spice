.include opamp.spice
* ONE SETTING
* C3_x and RF_x from nx_x, switched at the virtual-ground end.
* SF switches: transmission gates at ~0.42 V, a node that does not swing. At slow_cold the NMOS
* does the work (VGS = 0.66 V): L=0.3u for its lower threshold, 80 um for ~40 ohm (1 % of RF,
* zero of C3_x at ~1 GHz); the PMOS helps at the fast corners.
* one setting's C3_x and RF_x with their switches and ties
.subckt tilpf_tap nxp nxn vg2p vg2n vg3p vg3n sel selb vcm vdd vss
xc3p nxp c3p cap_cmim w=51.5u l=51.5u                          ; C3_x = 3.98 pF
xc3n nxn c3n cap_cmim w=51.5u l=51.5u
xsfcpn c3p sel vg3n vss sg13_lv_nmos w=80u l=0.3u ng=8          ; SFc_x: C3_x to A3's inverting side
xsfcpp c3p selb vg3n vdd sg13_lv_pmos w=20u l=0.3u ng=2
xsfcnn c3n sel vg3p vss sg13_lv_nmos w=80u l=0.3u ng=8
xsfcnp c3n selb vg3p vdd sg13_lv_pmos w=20u l=0.3u ng=2
xtcp c3p selb nxp vss sg13_lv_nmos w=2u l=0.13u ng=1           ; unselected: C3_x shorted, so it loads neither vcm
xtcn c3n selb nxn vss sg13_lv_nmos w=2u l=0.13u ng=1           ;  nor A3's loop
xrfp nxp rfp vss rppd w=2u l=30.3u                             ; RF_x = 4 kohm less the SFr on-resistance (~30 ohm)
xrfn nxn rfn vss rppd w=2u l=30.3u
xsfrpn rfp sel vg2p vss sg13_lv_nmos w=80u l=0.3u ng=8          ; SFr_x: RF_x to A2's input (Tow-Thomas feedback)
xsfrpp rfp selb vg2p vdd sg13_lv_pmos w=20u l=0.3u ng=2
xsfrnn rfn sel vg2n vss sg13_lv_nmos w=80u l=0.3u ng=8
xsfrnp rfn selb vg2n vdd sg13_lv_pmos w=20u l=0.3u ng=2
xtrp rfp selb nxp vss sg13_lv_nmos w=2u l=0.13u ng=1           ; unselected: RF_x shorted (tied to vcm it passed A3's CM
xtrn rfn selb nxn vss sg13_lv_nmos w=2u l=0.13u ng=1           ;  error into vcm through 8 x 4 kohm)
.ends tilpf_tap

.subckt tilpf iinp iinn a3p a3n nx7p nx7n nx20p nx20n nx50p nx50n sel2 sel1 sel0 vcm ibias vdd vss
* A1 is the TIA (R1 || C1, real pole at 10 MHz); A2 (lossy) and A3 form a Tow-Thomas biquad with
* w0 = 2 pi 10 MHz and Q = 1. C3_x and RF_x of the selected setting are taken from nx_x, so the pole
* cell's SP_x (a3 -> nx_x) sits inside A3's own loop. v(a3p) - v(a3n) = 4 kohm x (i(iinp) - i(iinn)).

* BIAS
* ibias into a degenerated NMOS diode; input sinks and op-amp biases mirrored
xmr0 ibias ibias sr0 vss sg13_lv_nmos w=4u l=1u ng=1          ; 10 uA reference diode, 4 um fingers like the sinks
xrr0 sr0 vss vss rppd w=0.5u l=38.4u                           ; 20 kohm: 0.2 V degeneration, 10 x the sink's
xmsp iinp ibias ssp vss sg13_lv_nmos w=40u l=1u ng=10          ; 100 uA sink at iinp (10 x reference)
xrsp ssp vss vss rppd w=4u l=30.6u                             ; 2 kohm degeneration: noise ~4kT/2k, matching by R
xmsn iinn ibias ssn vss sg13_lv_nmos w=40u l=1u ng=10          ; 100 uA sink at iinn, separate instance (own mismatch)
xrsn ssn vss vss rppd w=4u l=30.6u
xmr1 pr1 ibias sr1 vss sg13_lv_nmos w=12u l=1u ng=3            ; 30 uA for the op-amp biases
xrr1 sr1 vss vss rppd w=1.5u l=38.4u                           ; 6.7 kohm (20k / 3)
xmp0 pr1 pr1 vdd vdd sg13_lv_pmos w=12u l=1u ng=3              ; PMOS diode, 30 uA
xmp1 ia1 pr1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1               ; 10 uA into A1's ibias
xmp2 ia2 pr1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1               ; 10 uA into A2's ibias
xmp3 ia3 pr1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1               ; 10 uA into A3's ibias

* SELECT COMPLEMENTS
xiv2p sel2b sel2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; static inverters for the switch gates
xiv2n sel2b sel2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xiv1p sel1b sel1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xiv1n sel1b sel1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xiv0p sel0b sel0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xiv0n sel0b sel0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* A1: TIA
* Rt = 4 kohm, pole at 1/(2 pi R1 C1) = 10 MHz
xa1 iinp iinn a1p a1n vcm ia1 vdd vss opamp size=1
xr1p a1n iinp vss rppd w=2u l=31.4u                            ; R1 = 4.1 kohm: 4 kohm plus 2.5 % for the op-amps' finite gain (Rt = 4.0 k at typ)
xr1n a1p iinn vss rppd w=2u l=31.4u
xc1p a1n iinp cap_cmim w=51.5u l=51.5u                         ; C1 = 3.98 pF (R1 C1 -> 9.8 MHz real pole)
xc1n a1p iinn cap_cmim w=51.5u l=51.5u

* A2: LOSSY INTEGRATOR
* R2 = R4 = 4 kohm, C2 = 3.98 pF (w0 R4 C2 = 1, so Q = 1)
xr2p a1n vg2p vss rppd w=2u l=30.6u                            ; R2 = 4 kohm, crossed: sets the sign
xr2n a1p vg2n vss rppd w=2u l=30.6u
xa2 vg2p vg2n a2p a2n vcm ia2 vdd vss opamp size=1
xr4p a2n vg2p vss rppd w=2u l=30.6u                            ; R4 = 4 kohm (loss: Q = R4 / sqrt(R3 RF C3 / C2) = 1)
xr4n a2p vg2n vss rppd w=2u l=30.6u
xc2p a2n vg2p cap_cmim w=51.5u l=51.5u                         ; C2 = 3.98 pF
xc2n a2p vg2n cap_cmim w=51.5u l=51.5u

* A3: INTEGRATOR
* R3 = 4 kohm, C3_x = 3.98 pF from nx_x; A3 drives the pole's SP
xr3p a2p vg3n vss rppd w=2u l=30.6u                            ; R3 = 4 kohm
xr3n a2n vg3p vss rppd w=2u l=30.6u
xa3 vg3p vg3n a3p a3n vcm ia3 vdd vss opamp size=5  ; 5 x A1: drives CP and the mixer load (~3 mA peak per side in
*   the IM3 test); A3's drive of that current sets IM3 at the slow corners (bench im3)

* SETTINGS
* 7, 20 and 50 MHz
xt7 nx7p nx7n vg2p vg2n vg3p vg3n sel2 sel2b vcm vdd vss tilpf_tap
xt20 nx20p nx20n vg2p vg2n vg3p vg3n sel1 sel1b vcm vdd vss tilpf_tap
xt50 nx50p nx50n vg2p vg2n vg3p vg3n sel0 sel0b vcm vdd vss tilpf_tap

* OPERATING-POINT GUESSES
.nodeset v(ibias)={1.1-0.44*vdd} v(pr1)={1.35*vdd-1.0} v(sr0)=0.2 v(sr1)=0.2 v(ssp)=0.2 v(ssn)=0.2
.ends tilpf
