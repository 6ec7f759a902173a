kalmod swing7: A3's swing at the 7 MHz setting with the mixer's complex load (second-review case, R3)
* Both paths, 7 MHz pole, upper-sideband tone at 3.5 MHz of 0.25 Vrms (0.354 V peak differential)
* at the mixer inputs with the port equivalent: the load per side is G (1 + j), so a3 must exceed
* the mixer input by |1 + RP7 (G (1 + j) + j w CP)|. The DAC amplitude comes from an .ac of the
* same circuit. Prints the extremes of A3's outputs (both paths, after 1 us of settling),
* window_margin_mv = least distance of a3 to 0.15 V and to vdd - 0.3 V (negative: clipping), and
* dac_share = peak DAC current deviation / half range (100 uA); the plan asks <= 0.70.
.include cells/tilpf.spice
.include cells/pole.spice
.include benches/lib/mixer_port.sp
.param ftone=3.5meg vpk=0.35355
.param a1=50u dacac=0

vdd vdd 0 {vdd}
vcm vcm 0 0.42
vs2 sel2 0 {vdd}
vs1 sel1 0 0
vs0 sel0 0 0
ibi vdd ibi dc 10u
ibq vdd ibq dc 10u

* bench DAC: 100 uA per side plus the tone; I = cos, Q = -sin
idip 0 iip dc 100u ac {dacac/2} sin(100u {a1} {ftone} 0 0 90)
idin 0 iin dc 100u ac {dacac/2} 180 sin(100u {-a1} {ftone} 0 0 90)
idqp 0 iqp dc 100u ac {dacac/2} 90 sin(100u {-a1} {ftone} 0 0 0)
idqn 0 iqn dc 100u ac {dacac/2} 270 sin(100u {a1} {ftone} 0 0 0)
rdip iip vcm 50k
rdin iin vcm 50k
rdqp iqp vcm 50k
rdqn iqn vcm 50k
cdip iip 0 0.5p
cdin iin 0 0.5p
cdqp iqp 0 0.5p
cdqn iqn 0 0.5p

xfi iip iin a3ip a3in n7ip n7in n20ip n20in n50ip n50in sel2 sel1 sel0 vcm ibi vdd 0 tilpf
xpi a3ip a3in n7ip n7in n20ip n20in n50ip n50in ip in sel2 sel1 sel0 vdd 0 pole
xfq iqp iqn a3qp a3qn n7qp n7qn n20qp n20qn n50qp n50qn sel2 sel1 sel0 vcm ibq vdd 0 tilpf
xpq a3qp a3qn n7qp n7qn n20qp n20qn n50qp n50qn qp qn sel2 sel1 sel0 vdd 0 pole
xmp ip in qp qn mixer_port

.option method=gear reltol=1e-4
.save v(ip) v(in) v(a3ip) v(a3in) v(a3qp) v(a3qn) v(vdd)
.control
set num_threads=1
alterparam dacac=1
reset
ac lin 3 3.4meg 3.6meg
let g = abs(v(ip)-v(in))
let am = 0.35355/g[1]/2
alterparam dacac=0
alterparam a1=$&am
reset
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
let vdd0 = mean(v(vdd))
let m = lo - 0.15
if (vdd0 - 0.3 - hi) < m
  let m = vdd0 - 0.3 - hi
end
let mmv = 1000*m
echo "a3_min_v = $&lo"
echo "a3_max_v = $&hi"
echo "window_margin_mv = $&mmv"
let share = ac1.am/100e-6
echo "dac_share = $&share"
echo "mixer_in_pk_v = $&vpk"
.endc
.end
