kalmod response: the path's response from the DAC current to the mixer input at one pole setting (datasheet)
* gain_dbohm = 20 log10 |v(ip) - v(in)| per ampere of DAC differential current, upper-sideband drive,
* mixer port equivalent at k = 1.15; f3db_mhz where it falls 3 dB under its 100 kHz value.
.include cells/tilpf.spice
.include cells/pole.spice
.include cells/bias.spice
.include benches/lib/mixer_port.sp

.param pole_mhz=20 kmix=1.15
.param s2={pole_mhz < 10 ? vdd : 0}
.param s1={(pole_mhz > 10) && (pole_mhz < 30) ? vdd : 0}
.param s0={pole_mhz > 30 ? vdd : 0}

* SUPPLY, BIAS AND SELECT
vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ib vbb ibias dc 10u
xbias ibias vcm ibi ibq ib_ti ib_tq ib_mx vdd 0 bias
* the trim DACs' and the mixer's branches end in their blocks' NMOS diodes
xdti ib_ti ib_ti 0 0 sg13_lv_nmos w=4u l=4u
xdtq ib_tq ib_tq 0 0 sg13_lv_nmos w=4u l=4u
xdmx ib_mx ib_mx 0 0 sg13_lv_nmos w=4u l=2u
vs2 sel2 0 {s2}
vs1 sel1 0 {s1}
vs0 sel0 0 {s0}

* BENCH DAC
* 100 uA per side with Ro = 50 kohm || Co = 0.5 pF, driven as an upper sideband: I = cos, Q = -sin,
* 1 A differential on each path
vret ret 0 0.42
idip 0 iip dc 100u ac 0.5
idin 0 iin dc 100u ac 0.5 180
idqp 0 iqp dc 100u ac 0.5 -90
idqn 0 iqn dc 100u ac 0.5 90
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

.control
set num_threads=1
set wr_singlescale

* OPERATING POINT
op
let ok = 1
let vc = v(vcm)
foreach cm xfi.a1 xfi.a2 xfq.a1 xfq.a2 a3i a3q
  let e = abs((v({$cm}p) + v({$cm}n))/2 - vc)
  if e > 0.05
    echo "response bench: $cm output common mode off vcm by $&e V"
    let ok = 0
  end
end
if ok = 0
  quit 1
end

* RESPONSE
ac dec 40 1e5 1e9
let g = db(v(ip) - v(in))
let gdc = g[0]
let lvl = gdc - 3
let f3 = -1
meas ac f3 when g=$&lvl fall=1 > /dev/null
wrdata response.txt g
if f3 > 0
  let f3db_mhz = f3/1e6
  echo "gain_dbohm = $&gdc"
  echo "f3db_mhz = $&f3db_mhz"
end
.endc
.end
