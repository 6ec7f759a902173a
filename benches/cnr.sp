kalmod cnr: noise to carrier ratio at 48 MHz offset, 20 MHz pole (row cnr_48m)
* Both paths with the bench DAC (Ro = 50 kohm || Co = 0.5 pF per side, noiseless ideal currents,
* its Ro noisy), the mixer port equivalent (noiseless, G = 2.8 mS) on the pole outputs, and one on
* mixer switch, the mixer cell's own size (sg13_lv_nmos w=48u l=0.13u ng=24), with its gate held at
* vcm + vsw_on = 1.42 V, the low end of the gate's high level in ssb (1.41-1.52 V over the corners),
* in series with each 1 pF load.
* CNR = 10 log10( S(48 MHz) / (2 * 0.25^2) ): S is the differential noise PSD at the I path's
* 1 pF load; I and Q carriers (0.25 Vrms each) add coherently in the single sideband while their
* noises add in power (architecture section 4, R8).
.include cells/tilpf.spice
.include cells/pole.spice
.include benches/lib/mixer_port.sp
.param vsw_on=1.0

vdd vdd 0 {vdd}
vcm vcm 0 0.42
vsw swg 0 {0.42+vsw_on}
vs2 sel2 0 0
vs1 sel1 0 {vdd}
vs0 sel0 0 0
ibi vdd ibi dc 10u
ibq vdd ibq dc 10u

idip 0 iip dc 100u ac 0.5
idin 0 iin dc 100u ac 0.5 180
idqp 0 iqp dc 100u
idqn 0 iqn dc 100u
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

* on mixer switch (the mixer cell's size) and 1 pF load per mixer input
xswip ip swg lip 0 sg13_lv_nmos w=48u l=0.13u ng=24
xswin in swg lin 0 sg13_lv_nmos w=48u l=0.13u ng=24
xswqp qp swg lqp 0 sg13_lv_nmos w=48u l=0.13u ng=24
xswqn qn swg lqn 0 sg13_lv_nmos w=48u l=0.13u ng=24
clip lip 0 1p
clin lin 0 1p
clqp lqp 0 1p
clqn lqn 0 1p

.control
set num_threads=1
op
noise v(lip,lin) idip lin 3 47meg 49meg
setplot noise1
let s48 = onoise_spectrum[1]^2
let f48 = frequency[1]
let ok = 1
if abs(f48 - 48e6) > 1
  let ok = 0
end
* CNR = 10 log10(S(48 MHz) / (2 * 0.25^2)), S in V^2/Hz at the I path's 1 pF load
let cnr = 10*log10(s48/(2*0.25^2))
if ok = 1
  echo "s48_v2_hz = $&s48"
  echo "cnr_dbc_hz = $&cnr"
end
.endc
.end
