kalmod model block im3: in-band two-tone IM3 at the mixer input, 20 MHz pole
* im3_ratio = the larger third-order product (2 or 8 MHz) over the smaller tone (4, 6 MHz) of
* v(ip) - v(in); the command turns it into the odd term a3 = (4/3) im3_ratio / tone_v^2.

* TONES
* Upper-sideband two-tone drive (I = cos w1t + cos w2t, Q = -sin w1t - sin w2t), each tone 0.25 V peak
* differential at the I mixer input, so that the pair carries the power bench's 0.25 Vrms. 4 and 6 MHz
* repeat every 0.5 us, which is the read. The DAC amplitudes come from an .ac of the same circuit.
.param f1=4meg f2=6meg vtone=0.25 a1=25u a2=25u dacac=0 nsig=0

* SUPPLY, BIAS AND SELECT
vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ib vbb ibias dc 10u
xbias ibias vcm ib_fi ib_fq ib_ti ib_tq ib_mx vdd 0 bias
xdti ib_ti ib_ti 0 0 sg13_lv_nmos w=4u l=4u
xdtq ib_tq ib_tq 0 0 sg13_lv_nmos w=4u l=4u
xdmx ib_mx ib_mx 0 0 sg13_lv_nmos w=4u l=2u
vs2 sel2 0 0
vs1 sel1 0 {vdd}
vs0 sel0 0 0

* BENCH DAC
* 100 uA per side plus the tones, Ro = 50 kohm to a quiet 0.42 V, Co = 0.5 pF
vret ret 0 0.42
idip 0 iip dc 100u ac {dacac/2} sin(100u {a1} {f1} 0 0 90)
idin 0 iin dc 100u ac {dacac/2} 180 sin(100u {-a1} {f1} 0 0 90)
idqp 0 iqp dc 100u ac {dacac/2} 90 sin(100u {-a1} {f1} 0 0 0)
idqn 0 iqn dc 100u ac {dacac/2} 270 sin(100u {a1} {f1} 0 0 0)
idip2 0 iip sin(0 {a2} {f2} 0 0 90)
idin2 0 iin sin(0 {-a2} {f2} 0 0 90)
idqp2 0 iqp sin(0 {-a2} {f2} 0 0 0)
idqn2 0 iqn sin(0 {a2} {f2} 0 0 0)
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
xmp ip in qp qn mixer_port k={kmix} g={gload}

* OPERATING-POINT GUESSES
* The transient starts with both I tones at their crest (nsig = 1), 4 kohm x 2 (a1 + a2) differential.
.param vsig={nsig*4k*(a1+a2)}
.nodeset v(xfi.a1p)={0.42+vsig} v(xfi.a1n)={0.42-vsig} v(a3ip)={0.42+vsig} v(a3in)={0.42-vsig}
.nodeset v(n20ip)={0.42+vsig} v(n20in)={0.42-vsig} v(ip)={0.42+vsig} v(in)={0.42-vsig}

.option method=gear reltol=1e-4
.csparam vtone={vtone}
.control
set num_threads=1

* DAC AMPLITUDES
* small-signal gain from the DAC's differential current to the I mixer input at f1 and f2
alterparam dacac=1
reset
ac lin 3 4meg 6meg
let g = abs(v(ip)-v(in))
let am1 = vtone/g[0]/2
let am2 = vtone/g[2]/2
alterparam dacac=0
alterparam a1=$&am1
alterparam a2=$&am2
alterparam nsig=1
reset

* TRANSIENT
* 0.5 us of settling (the path's slowest mode decays in about 30 ns), then a DFT over 0.5 us
save v(ip) v(in)
tran 0.5n 1u 0.5u 1n
linearize v(ip) v(in)
let vd = v(ip) - v(in)
let npt = length(vd) - 1
let vw = vd[0,npt-1]
let tw = time[0,npt-1]
if npt < 500
  echo "im3: the transient did not run"
  quit 1
end
let amp = vector(4)
let fq = vector(4)
let fq[0] = 2e6
let fq[1] = 4e6
let fq[2] = 6e6
let fq[3] = 8e6
let k = 0
while k < 4
  let c = mean(vw*cos(2*pi*fq[k]*tw))
  let s = mean(vw*sin(2*pi*fq[k]*tw))
  let amp[k] = 2*sqrt(c*c + s*s)
  let k = k + 1
end
let tone = amp[1]
if amp[2] < tone
  let tone = amp[2]
end
let imp = amp[0]
if amp[3] > imp
  let imp = amp[3]
end
let ratio = imp/tone
let lo = amp[0]
let hi = amp[3]
echo "im3_lo_v = $&lo"
echo "im3_hi_v = $&hi"
echo "tone_v = $&tone"
echo "im3_ratio = $&ratio"
.endc
.end
