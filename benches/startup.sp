kalmod startup: the filter's op-amps at power-up (row startup_cm)
* cm_err_mv is the largest |output CM - vcm| of A1, A2, A3 (I path) 3 us after a 1 us supply ramp.
.include cells/tilpf.spice
.include cells/pole.spice
.include cells/bias.spice
.include benches/lib/mixer_port.sp

* RAMP
* No operating point (uic): every node starts at 0 V. vdd and the bench bias current ramp over 1 us
* and the bias cell makes vcm and the filters' 10 uA; the bench DAC's 100 uA per side flows from the
* start, before the input sinks have any bias. A latched A1 (input pair cut off by a high input CM)
* shows as outputs near vdd; a1_in_cm_v is the common mode at A1's inputs. Both paths, 20 MHz pole.
.param kmix=1.2
vdd vdd 0 pwl(0 0 1u {vdd})
ib vdd ibias pwl(0 0 1u 10u)
xbias ibias vcm ibi ibq ib_ti ib_tq ib_mx vdd 0 bias
* the trim DACs' and the mixer's branches end in their blocks' NMOS diodes
xdti ib_ti ib_ti 0 0 sg13_lv_nmos w=4u l=4u
xdtq ib_tq ib_tq 0 0 sg13_lv_nmos w=4u l=4u
xdmx ib_mx ib_mx 0 0 sg13_lv_nmos w=4u l=2u
vs2 sel2 0 0
vs1 sel1 0 pwl(0 0 1u {vdd})
vs0 sel0 0 0

* BENCH DAC
* 100 uA per side from t = 0, compliance to vdd (bench-only behavioural source), Ro = 50 kohm to a
* quiet 0.42 V that ramps with the supply
vret ret 0 pwl(0 0 1u 0.42)
bdip 0 iip i = 100u*tanh(max(v(vdd)-v(iip),0)/0.1)
bdin 0 iin i = 100u*tanh(max(v(vdd)-v(iin),0)/0.1)
bdqp 0 iqp i = 100u*tanh(max(v(vdd)-v(iqp),0)/0.1)
bdqn 0 iqn i = 100u*tanh(max(v(vdd)-v(iqn),0)/0.1)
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

.option method=gear reltol=1e-4
.save v(iip) v(iin) v(xfi.a1p) v(xfi.a1n) v(xfi.a2p) v(xfi.a2n) v(a3ip) v(a3in) v(vcm)
.control
set num_threads=1
tran 2n 3u 0 5n uic
let n = length(time) - 1
let ok = 1
if time[n] < 2.999e-6
  let ok = 0
end
let vc = v(vcm)[n]
let e1 = abs((v(xfi.a1p)[n]+v(xfi.a1n)[n])/2 - vc)
let e2 = abs((v(xfi.a2p)[n]+v(xfi.a2n)[n])/2 - vc)
let e3 = abs((v(a3ip)[n]+v(a3in)[n])/2 - vc)
let e = e1
if e2 > e
  let e = e2
end
if e3 > e
  let e = e3
end
let emv = 1000*e
let incm = (v(iip)[n]+v(iin)[n])/2
if ok = 1
  echo "cm_err_mv = $&emv"
  echo "a1_in_cm_v = $&incm"
end
.endc
.end
