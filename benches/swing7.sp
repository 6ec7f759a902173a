kalmod swing7: A3's swing at the 7 MHz setting under the mixer's complex load (row a3_window_7mhz)
* window_margin_mv is the least distance of any A3 output to 0.15 V or to vdd - 0.3 V (negative: clipping).
.include cells/tilpf.spice
.include cells/pole.spice
.include cells/bias.spice
.include benches/lib/mixer_port.sp

* TONE
* 3.5 MHz upper-sideband tone (I = cos, Q = -sin) of 0.25 Vrms at the mixer input; the DAC amplitude
* a1 comes from an .ac of the same circuit. kmix is the top of ssb's measured load factor (1.02-1.19).
.param ftone=3.5meg a1=50u dacac=0 kmix=1.2 nsig=0

* SUPPLY, BIAS AND SELECT
vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ib vbb ibias dc 10u
xbias ibias vcm ib_fi ib_fq ib_ti ib_tq ib_mx vdd 0 bias
* the trim DACs' and the mixer's branches end in their blocks' NMOS diodes
xdti ib_ti ib_ti 0 0 sg13_lv_nmos w=4u l=4u
xdtq ib_tq ib_tq 0 0 sg13_lv_nmos w=4u l=4u
xdmx ib_mx ib_mx 0 0 sg13_lv_nmos w=4u l=2u
vs2 sel2 0 {vdd}
vs1 sel1 0 0
vs0 sel0 0 0

* BENCH DAC
* 100 uA per side plus the tone, Ro = 50 kohm to a quiet 0.42 V, Co = 0.5 pF
vret ret 0 0.42
idip 0 iip dc 100u ac {dacac/2} sin(100u {a1} {ftone} 0 0 90)
idin 0 iin dc 100u ac {dacac/2} 180 sin(100u {-a1} {ftone} 0 0 90)
idqp 0 iqp dc 100u ac {dacac/2} 90 sin(100u {-a1} {ftone} 0 0 0)
idqn 0 iqn dc 100u ac {dacac/2} 270 sin(100u {a1} {ftone} 0 0 0)
rdip iip ret 50k
rdin iin ret 50k
rdqp iqp ret 50k
rdqn iqn ret 50k
cdip iip 0 0.5p
cdin iin 0 0.5p
cdqp iqp 0 0.5p
cdqn iqn 0 0.5p

* PATHS AND MIXER LOAD
xfi iip iin a3ip a3in n7ip n7in n20ip n20in n50ip n50in sel2 sel1 sel0 vcm ib_fi vdd 0 tilpf
xpi a3ip a3in n7ip n7in n20ip n20in n50ip n50in ip in sel2 sel1 sel0 vdd 0 pole
xfq iqp iqn a3qp a3qn n7qp n7qn n20qp n20qn n50qp n50qn sel2 sel1 sel0 vcm ib_fq vdd 0 tilpf
xpq a3qp a3qn n7qp n7qn n20qp n20qn n50qp n50qn qp qn sel2 sel1 sel0 vdd 0 pole
xmp ip in qp qn mixer_port k={kmix}

* OPERATING-POINT GUESSES
* The transient starts with the I tone at its crest (nsig = 1), 4 kohm x 2 a1 differential.
.param vsig={nsig*4k*a1}
.nodeset v(xfi.a1p)={0.42+vsig} v(xfi.a1n)={0.42-vsig} v(a3ip)={0.42+vsig} v(a3in)={0.42-vsig}
.nodeset v(n7ip)={0.42+vsig} v(n7in)={0.42-vsig} v(ip)={0.42+vsig} v(in)={0.42-vsig}

.option method=gear reltol=1e-4
.control
set num_threads=1

* OPERATING POINT
* Every op-amp's output common mode must sit within 50 mV of vcm, or no figure is printed.
op
let ok = 1
let vc = v(vcm)
foreach cm xfi.a1 xfi.a2 xfq.a1 xfq.a2 a3i a3q
  let e = abs((v({$cm}p) + v({$cm}n))/2 - vc)
  if e > 0.05
    echo "swing7 bench: $cm output common mode off vcm by $&e V"
    let ok = 0
  end
end
if ok = 0
  quit 1
end

* DAC AMPLITUDE
alterparam dacac=1
reset
ac lin 3 3.4meg 3.6meg
let g = abs(v(ip)-v(in))
let am = 0.35355/g[1]/2

* TRANSIENT
* 1 us of settling, then 0.6 us (two tone periods) read
alterparam dacac=0
alterparam a1=$&am
alterparam nsig=1
reset
save v(ip) v(in) v(a3ip) v(a3in) v(a3qp) v(a3qn) v(vdd)
tran 0.5n 1.6u 1u 2n
let vd = v(ip)-v(in)
let vpk = (vecmax(vd) - vecmin(vd))/2
let lo = vecmin(v(a3ip))
if vecmin(v(a3in)) < lo
  let lo = vecmin(v(a3in))
end
if vecmin(v(a3qp)) < lo
  let lo = vecmin(v(a3qp))
end
if vecmin(v(a3qn)) < lo
  let lo = vecmin(v(a3qn))
end
let hi = vecmax(v(a3ip))
if vecmax(v(a3in)) > hi
  let hi = vecmax(v(a3in))
end
if vecmax(v(a3qp)) > hi
  let hi = vecmax(v(a3qp))
end
if vecmax(v(a3qn)) > hi
  let hi = vecmax(v(a3qn))
end

* FIGURES
let vdd0 = mean(v(vdd))
let m = lo - 0.15
if (vdd0 - 0.3 - hi) < m
  let m = vdd0 - 0.3 - hi
end
let mmv = 1000*m
let share = ac1.am/100e-6
echo "a3_min_v = $&lo"
echo "a3_max_v = $&hi"
echo "window_margin_mv = $&mmv"
echo "dac_share = $&share"
echo "mixer_in_pk_v = $&vpk"
echo "vcm_v = $&op1.vc"
.endc
.end
