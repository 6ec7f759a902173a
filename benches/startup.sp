kalmod startup: the filter's op-amps at power-up (second-review case: a latched op-amp)
* No operating point (uic): every node starts at 0 V. vdd, ibias and vcm ramp from zero over
* 1 us; the bench DAC's 100 uA per side flows from the start (limited only by its compliance to
* vdd), before the input sinks have any bias. Both paths, 20 MHz pole, mixer port equivalent.
* After 3 us: cm_err_mv = largest |output CM - vcm| of A1, A2, A3 (I path), and a1_in_cm_v, the
* common mode at A1's inputs. A latched A1 (input pair cut off by a high input CM) shows as
* outputs near vdd.
.include cells/tilpf.spice
.include cells/pole.spice
.include benches/lib/mixer_port.sp

vdd vdd 0 pwl(0 0 1u {vdd})
vcm vcm 0 pwl(0 0 1u 0.42)
vs2 sel2 0 0
vs1 sel1 0 pwl(0 0 1u {vdd})
vs0 sel0 0 0
ibi vdd ibi pwl(0 0 1u 10u)
ibq vdd ibq pwl(0 0 1u 10u)

* bench DAC: 100 uA per side from t = 0, compliance to vdd (bench-only behavioural source)
bdip 0 iip i = 100u*tanh(max(v(vdd)-v(iip),0)/0.1)
bdin 0 iin i = 100u*tanh(max(v(vdd)-v(iin),0)/0.1)
bdqp 0 iqp i = 100u*tanh(max(v(vdd)-v(iqp),0)/0.1)
bdqn 0 iqn i = 100u*tanh(max(v(vdd)-v(iqn),0)/0.1)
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
