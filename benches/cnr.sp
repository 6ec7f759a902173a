kalmod cnr: noise to carrier ratio at 48 MHz offset, 20 MHz pole (row cnr_48m)
* cnr_dbc_hz = 10 log10(S(48 MHz) / (2 x 0.25^2)), S the differential noise PSD at the I path's 1 pF load.
.include cells/tilpf.spice
.include cells/pole.spice
.include cells/bias.spice
.include benches/lib/mixer_port.sp

* CARRIER AND LOAD
* The I and Q carriers (0.25 Vrms each) add coherently in the single sideband while their noises add
* in power, hence the 2. The mixer port is noiseless; one on switch of the mixer's size per input,
* its gate at 1.42 V (the low end of ssb's 1.41-1.52 V), drives each 1 pF load. kmix is the bottom of
* ssb's measured load factor (1.02-1.19): the lighter load filters the noise least.
.param vsw_gate=1.42 kmix=1.02

* SUPPLY, BIAS AND SELECT
vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ib vbb ibias dc 10u
xbias ibias vcm ibi ibq ib_ti ib_tq ib_mx vdd 0 bias
* the trim DACs' and the mixer's branches end in their blocks' NMOS diodes
xdti ib_ti ib_ti 0 0 sg13_lv_nmos w=4u l=4u
xdtq ib_tq ib_tq 0 0 sg13_lv_nmos w=4u l=4u
xdmx ib_mx ib_mx 0 0 sg13_lv_nmos w=4u l=2u
vsw swg 0 {vsw_gate}
vs2 sel2 0 0
vs1 sel1 0 {vdd}
vs0 sel0 0 0

* BENCH DAC
* noiseless 100 uA per side, Ro = 50 kohm (noisy) to a quiet 0.42 V, Co = 0.5 pF
vret ret 0 0.42
idip 0 iip dc 100u ac 0.5
idin 0 iin dc 100u ac 0.5 180
idqp 0 iqp dc 100u
idqn 0 iqn dc 100u
rdip iip ret 50k
rdin iin ret 50k
rdqp iqp ret 50k
rdqn iqn ret 50k
cdip iip 0 0.5p
cdin iin 0 0.5p
cdqp iqp 0 0.5p
cdqn iqn 0 0.5p

* PATHS AND MIXER LOAD
xfi iip iin a3ip a3in n7ip n7in n20ip n20in n50ip n50in sel2 sel1 sel0 vcm ibi vdd 0 tilpf
xpi a3ip a3in n7ip n7in n20ip n20in n50ip n50in ip in sel2 sel1 sel0 vdd 0 pole
xfq iqp iqn a3qp a3qn n7qp n7qn n20qp n20qn n50qp n50qn sel2 sel1 sel0 vcm ibq vdd 0 tilpf
xpq a3qp a3qn n7qp n7qn n20qp n20qn n50qp n50qn qp qn sel2 sel1 sel0 vdd 0 pole
xmp ip in qp qn mixer_port k={kmix}

* ON SWITCHES AND LOADS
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

* OPERATING POINT
* Every op-amp's output common mode must sit within 50 mV of vcm, or no figure is printed.
op
let ok = 1
let vc = v(vcm)
foreach cm xfi.a1 xfi.a2 xfq.a1 xfq.a2 a3i a3q
  let e = abs((v({$cm}p) + v({$cm}n))/2 - vc)
  if e > 0.05
    echo "cnr bench: $cm output common mode off vcm by $&e V"
    let ok = 0
  end
end
if ok = 0
  quit 1
end

* NOISE
noise v(lip,lin) idip lin 3 47meg 49meg
setplot noise1
let s48 = onoise_spectrum[1]^2
let f48 = frequency[1]
let ok = 1
if abs(f48 - 48e6) > 1
  let ok = 0
end
let cnr = 10*log10(s48/(2*0.25^2))
if ok = 1
  echo "s48_v2_hz = $&s48"
  echo "cnr_dbc_hz = $&cnr"
end
.endc
.end
