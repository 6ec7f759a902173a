kalmod model block path: both paths in quadrature with the mixer port, .ac at the 20 MHz pole
* ac.txt, tone.txt = frequency, then real and imaginary parts of v(a3i), v(mixi), v(a3q), v(mixq) per
* volt of DAC control (200 uA of differential current)

* SUPPLY, BIAS AND SELECT
vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ib vbb ibias dc 10u
xbias ibias vcm ib_fi ib_fq ib_ti ib_tq ib_mx vdd 0 bias
* the trim DACs' and the mixer's branches end in their blocks' NMOS diodes
xdti ib_ti ib_ti 0 0 sg13_lv_nmos w=4u l=4u
xdtq ib_tq ib_tq 0 0 sg13_lv_nmos w=4u l=4u
xdmx ib_mx ib_mx 0 0 sg13_lv_nmos w=4u l=2u
vs2 sel2 0 0
vs1 sel1 0 {vdd}
vs0 sel0 0 0

* BENCH DAC
* Upper-sideband drive: I = cos, Q = -sin, so Q leads I by 90 degrees.
vret ret 0 0.42
vctli ctli 0 dc 0 ac 1
vctlq ctlq 0 dc 0 ac 1 90
xdaci iip iin ctli ret bench_dac
xdacq iqp iqn ctlq ret bench_dac

* PATHS AND MIXER LOAD
xfi iip iin a3ip a3in n7ip n7in n20ip n20in n50ip n50in sel2 sel1 sel0 vcm ib_fi vdd 0 tilpf
xpi a3ip a3in n7ip n7in n20ip n20in n50ip n50in ip in sel2 sel1 sel0 vdd 0 pole
xfq iqp iqn a3qp a3qn n7qp n7qn n20qp n20qn n50qp n50qn sel2 sel1 sel0 vcm ib_fq vdd 0 tilpf
xpq a3qp a3qn n7qp n7qn n20qp n20qn n50qp n50qn qp qn sel2 sel1 sel0 vdd 0 pole
xmp ip in qp qn mixer_port k={kmix} g={gload}

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale

* OPERATING POINT
* Every op-amp's output common mode must sit within 50 mV of vcm, or no figure is printed.
op
let ok = 1
let vc = v(vcm)
foreach cm xfi.a1 xfi.a2 xfq.a1 xfq.a2 a3i a3q
  let e = abs((v({$cm}p) + v({$cm}n))/2 - vc)
  if e > 0.05
    echo "path: $cm output common mode off vcm by $&e V"
    let ok = 0
  end
end
if ok = 0
  quit 1
end

* SWEEP AND TONE
ac dec 40 100k 30meg
let a3i = v(a3ip) - v(a3in)
let mixi = v(ip) - v(in)
let a3q = v(a3qp) - v(a3qn)
let mixq = v(qp) - v(qn)
wrdata ac.txt a3i mixi a3q mixq
ac lin 1 8.75meg 8.75meg
let a3i = v(a3ip) - v(a3in)
let mixi = v(ip) - v(in)
let a3q = v(a3qp) - v(a3qn)
let mixq = v(qp) - v(qn)
wrdata tone.txt a3i mixi a3q mixq
echo "path_done = 1"
.endc
.end
