kalmod im3: baseband IM3 at the mixer input, 50 MHz pole (row im3)
* Both paths, upper-sideband two-tone drive (I = cos w1t + cos w2t, Q = -sin w1t - sin w2t) from
* the bench DAC (Ro = 50 kohm || Co = 0.5 pF per side), mixer off with its port equivalent on the
* pole outputs. The DAC amplitude per tone is set from an .ac of the same circuit so that each tone
* is 0.2 V peak differential at the I mixer input; tone_v prints the level the transient reaches.
* im3_dbc = 20 log10(max(|V(2f1-f2)|, |V(2f2-f1)|) / min(|V(f1)|, |V(f2)|)), V = v(ip) - v(in),
* from a DFT over exactly 1 us (4 and 5 periods) after 1 us of settling.
.include cells/tilpf.spice
.include cells/pole.spice
.include benches/lib/mixer_port.sp
.param f1=4meg f2=5meg vtone=0.2
.param a1=25u a2=25u dacac=0

vdd vdd 0 {vdd}
vcm vcm 0 0.42
vs2 sel2 0 0
vs1 sel1 0 0
vs0 sel0 0 {vdd}
ibi vdd ibi dc 10u
ibq vdd ibq dc 10u

* bench DAC: 100 uA per side plus the two tones (sin with 90 degrees phase = cos)
idip 0 iip dc 100u ac {dacac/2} sin(100u {a1} {f1} 0 0 90)
idin 0 iin dc 100u ac {dacac/2} 180 sin(100u {-a1} {f1} 0 0 90)
idqp 0 iqp dc 100u ac {dacac/2} 90 sin(100u {-a1} {f1} 0 0 0)
idqn 0 iqn dc 100u ac {dacac/2} 270 sin(100u {a1} {f1} 0 0 0)
idip2 0 iip sin(0 {a2} {f2} 0 0 90)
idin2 0 iin sin(0 {-a2} {f2} 0 0 90)
idqp2 0 iqp sin(0 {-a2} {f2} 0 0 0)
idqn2 0 iqn sin(0 {a2} {f2} 0 0 0)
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
.save v(ip) v(in)
.control
set num_threads=1
* 1. small-signal gain from the DAC's differential current to the I mixer input at f1, f2
alterparam dacac=1
reset
ac lin 3 4meg 5meg
let g = abs(v(ip)-v(in))
let am1 = 0.2/g[0]/2
let am2 = 0.2/g[2]/2
alterparam dacac=0
alterparam a1=$&am1
alterparam a2=$&am2
reset
* 2. two-tone transient; 1 us settling, 1 us window
tran 0.5n 2u 1u 1n
linearize v(ip) v(in)
let vd = v(ip) - v(in)
let npt = length(vd) - 1
let vw = vd[0,npt-1]
let tw = time[0,npt-1]
let ok = 1
if npt < 1000
  let ok = 0
end
let amp = vector(4)
let fq = vector(4)
let fq[0] = 3e6
let fq[1] = 4e6
let fq[2] = 5e6
let fq[3] = 6e6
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
let im3 = 20*log10(imp/tone)
if ok = 1
  echo "im3_dbc = $&im3"
  echo "tone_v = $&tone"
end
.endc
.end
