.subckt opamp inp inn outp outn vcm ibias vdd vss size=1
* size scales every current, width and the compensation (1 for A1 and A2, 5 for A3). The input pair
* needs an input common mode of 0.35-0.5 V; the output window is about 0.15 V to vdd - 0.3 V.

* BIAS FROM THE 10 UA REFERENCE
xmb0 ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1      ; reference diode, 5 uA/um, long for matching
xmb1 pb ibias vss vss sg13_lv_nmos w=2u l=1u ng=1         ; 10 uA into the tail reference diode
xmb2 pb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=1           ; tail reference diode, same L and finger as the tails
xmb3 pbo ibias vss vss sg13_lv_nmos w=2u l=1u ng=1        ; 10 uA into the output replica diode
xmb4 pbo pbo vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1     ; replica finger of the pull-up (1/24): sets the class-AB quiescent current
* STAGE 1
xmt tail pb vdd vdd sg13_lv_pmos w={200u*size} l=1u ng={10*size}      ; 100 uA x size tail; wide (0.15 V VSD at slow_cold) and long
*                                                                      (current kept as the VSD shrinks: CM accuracy)
xm1 d1 inp tail tail sg13_lv_pmos w={80u*size} l=0.5u ng={8*size}     ; input pair, 0.6 uA/um (gm/Id ~20); L=0.5u for the lower
xm2 d2 inn tail tail sg13_lv_pmos w={80u*size} l=0.5u ng={8*size}     ;  threshold at a 0.42 V input CM; bulk at source (no body effect)
xm3 d1 cmg vss vss sg13_lv_nmos w={14u*size} l=1u ng={14*size}       ; load, 70 uA x size (3.5 x xme3), gate from the CMFB amplifier;
xm4 d2 cmg vss vss sg13_lv_nmos w={14u*size} l=1u ng={14*size}       ;  L=1u: low gm (noise); small gate area keeps the cmc pole fast
xmk1 d1 pb vdd vdd sg13_lv_pmos w={40u*size} l=1u ng={2*size}        ; 20 uA x size bleed into d1: if the pair is cut off (input CM
xmk2 d2 pb vdd vdd sg13_lv_pmos w={40u*size} l=1u ng={2*size}        ;  too high), the CMFB need only cut the loads below it: d1 rises, the
*                                                                      outputs come down: no latched state at power-up

* STAGE 2, CLASS AB
xm5 outp d1 vss vss sg13_lv_nmos w={30u*size} l=0.13u ng={6*size}    ; pull-down, 300 uA x size quiescent at 10 uA/um
xm6 outn d2 vss vss sg13_lv_nmos w={30u*size} l=0.13u ng={6*size}
xm7 outp g7p vdd vdd sg13_lv_pmos w={60u*size} l=0.13u ng={24*size}  ; pull-up, 24 x the replica xmb4: ~320 uA x size (its VSD > the diode's)
xm8 outn g7n vdd vdd sg13_lv_pmos w={60u*size} l=0.13u ng={24*size}
xcb7 d1 g7p cap_cmim w=30u l={30u*size}        ; 1.35 pF x size: couples d1 onto the pull-up gate (>> its Cgs)
xcb8 d2 g7n cap_cmim w=30u l={30u*size}
xrb7 g7p pbo vss rppd w=0.5u l=385u            ; 200 kohm DC path from the replica; corner 0.6 MHz/size
xrb8 g7n pbo vss rppd w=0.5u l=385u

* MILLER COMPENSATION
xrz7 outp z7 vss rppd w={2u*size} l=2u         ; Rz ~300 ohm / size ~ 1/gm(out): moves the RHP zero away
xrz8 outn z8 vss rppd w={2u*size} l=2u
xcc7 z7 d1 cap_cmim w=20u l={20u*size}         ; Cc 0.6 pF x size: GBW ~ gm1/(2 pi Cc) ~ 250 MHz (less Cc in A3 costs
xcc8 z8 d2 cap_cmim w=20u l={20u*size}         ;  CM margin and buys little loop gain: its heavy load sets it)

* CMFB
* Resistive sense attenuated by 3 toward vcm; the PMOS error amplifier's diode feeds the loads xm3/xm4.
xrs7 outp cms vss rppd w=0.5u l=38u            ; 20 kohm sense, light load next to the filter's 4 kohm
xrs8 outn cms vss rppd w=0.5u l=38u
xcs7 outp cms cap_cmim w=26u l=26u             ; 1 pF lead across the sense resistors (CM loop phase)
xcs8 outn cms cap_cmim w=26u l=26u
xrsv vcm cms vss rppd w=0.5u l=9.5u            ; 5 kohm from vcm: cms - vcm = (CM - vcm) / 3, a third of the CM loop
xcsv vcm cms cap_cmim w=51.6u l=51.6u          ;  gain (CM margin at fast_cold), same ratio at high frequency (4 pF)
xmet etail pb vdd vdd sg13_lv_pmos w={80u*size} l=1u ng={4*size}      ; 40 uA x size error-amplifier tail
xme1 cmc cms etail etail sg13_lv_pmos w={32u*size} l=0.5u ng={4*size} ; error pair at 0.6 uA/um: low VSG keeps the error tail in
xme2 de2 vcm etail etail sg13_lv_pmos w={32u*size} l=0.5u ng={4*size} ;  saturation at slow_cold (CM accuracy)
*                                        cms up -> less current in xme3 -> loads weaker -> d1/d2 up -> outputs down
xme3 cmc cmc vss vss sg13_lv_nmos w={4u*size} l=1u ng={4*size}        ; 20 uA x size diode, mirrors to xm3/xm4; its gm over the
*                                        loads' gate capacitance sets the cmc pole (~200 MHz), above the CM crossover
xme4 de2 de2 vss vss sg13_lv_nmos w={4u*size} l=1u ng={4*size}        ; balancing diode
* CMFB loop probe between the diode (cmc, driving side) and the loads' gates (cmg, loaded side): 0 V
* and 0 A here; the pm bench opens them one op-amp at a time (alter acmag) for double injection.
vcmb cmg cmc dc 0 ac 0
icmb 0 cmg dc 0 ac 0

* OPERATING-POINT GUESSES
* ngspice's gmin and source stepping fail on the whole path from a zero start and from rough guesses;
* these follow the corners' operating points through vdd (slow 1.08, typ 1.2, fast 1.32 V).
.nodeset v(inp)={0.595-0.125*vdd} v(inn)={0.595-0.125*vdd} v(outp)={0.585-0.125*vdd}
.nodeset v(outn)={0.585-0.125*vdd} v(z7)={0.585-0.125*vdd} v(z8)={0.585-0.125*vdd}
.nodeset v(cms)={0.585-0.125*vdd} v(tail)={1.576-0.58*vdd} v(etail)={1.44-0.48*vdd}
.nodeset v(d1)={0.83-0.25*vdd} v(d2)={0.83-0.25*vdd} v(cmc)={0.755-0.27*vdd} v(de2)={0.76-0.27*vdd}
.nodeset v(pb)={1.33*vdd-0.86} v(pbo)={1.48*vdd-1.08} v(g7p)={1.48*vdd-1.08} v(g7n)={1.48*vdd-1.08}
.nodeset v(ibias)={0.80-0.32*vdd}
.ends opamp
