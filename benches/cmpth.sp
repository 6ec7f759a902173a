kalmod cmpth: the comparator's decision threshold at the cal bench's tolerance (row cmp_threshold)
* threshold_err_mv = largest |threshold at the cal bench's tolerance (trapezoidal, reltol 1e-3, 6 ns
* steps) - threshold with Gear at reltol 1e-5 and 50 ps steps|
.include cells/comparator.spice
.param tclk=38.462n vcm=0.42 vbig=60m

* SOURCES
* The pole's output: about 21 ohm and 200 pF differential at each comparator input.
vdd vdd 0 {vdd}
vip ips 0 {vcm-vbig/2}
vin ins 0 {vcm+vbig/2}
vqp qps 0 {vcm}
vqn qns 0 {vcm}
rip ips ip 21
rin ins in 21
rqp qps qp 21
rqn qns qn 21
cip ip 0 400p
cin in 0 400p
cqp qp 0 400p
cqn qn 0 400p

* LOGIC PATTERN
* As kalmod_cal drives it: the I strobe for one clk_cal cycle, then selq high and strobe low for one
* cycle, then the Q strobe, with the bridges' 0.1 ns edges. The transient starts settled (.op), so
* the I strobe comes at 2 ns.
vstb strobe 0 pwl(0 0 2n 0 2.1n {vdd} {tclk+2n} {vdd} {tclk+2.1n} 0 {2*tclk+2n} 0 {2*tclk+2.1n} {vdd})
vselq selq 0 pwl(0 0 {tclk+2n} 0 {tclk+2.1n} {vdd})
vswap swap 0 0
xcmp ip in qp qn selq swap strobe out vdd 0 comparator

.option method=gear
.save v(out)
.control
set num_threads=1

* BISECTION ON THE Q INPUT
* Each trial decides I at -60 mV or +60 mV, then Q at x one cycle later. The threshold is the x at
* which the Q decision flips: first at the cal bench's settings over +/-10 mV, then at the reference
* within 0.3 mV of that. The .option line's Gear holds for the operating point and the reference. A bisection that ends at a bracket's end prints no figure.
setplot const
let thr = vector(4)
let ok = 1
let run = 0
while run lt 4
  setplot const
  let sign = 1 - 2*(run % 2)
  let vi = sign*0.03
  let vpi = 0.42 - vi
  let vni = 0.42 + vi
  alter vip dc = $&vpi
  alter vin dc = $&vni
  if run lt 2
    option reltol=1e-3 method=trap
    let lo = -0.01
    let hi = 0.01
    let steps = 14
  else
    option reltol=1e-5 method=gear
    let lo = thr[run - 2] - 0.3e-3
    let hi = thr[run - 2] + 0.3e-3
    let steps = 6
  end
  let lo0 = lo
  let hi0 = hi
  let k = 0
  while k lt steps
    setplot const
    let x = (lo + hi)/2
    let xp = 0.42 + x/2
    let xn = 0.42 - x/2
    alter vqp dc = $&xp
    alter vqn dc = $&xn
    if run lt 2
      tran 0.1n 86n 0 6n
    else
      tran 10p 86n 0 50p
    end
    let dq = v(out)[length(v(out)) - 1]
    set decision = "$&dq"
    destroy
    setplot const
    let d = $decision
    if d gt 0.6
      let hi = x
    else
      let lo = x
    end
    let k = k + 1
  end
  let margin = (hi0 - lo0)/1000
  if hi gt hi0 - margin or lo lt lo0 + margin
    let ok = 0
  end
  let thr[run] = (lo + hi)/2
  let run = run + 1
end

setplot const
let e1 = abs(thr[0] - thr[2])*1e3
let e2 = abs(thr[1] - thr[3])*1e3
let threshold_err_mv = max(e1, e2)
let threshold_mv = thr[0]*1e3
let threshold_after_positive_mv = thr[1]*1e3
let threshold_ref_mv = thr[2]*1e3
if ok gt 0.5
  echo "threshold_mv = $&threshold_mv"
  echo "threshold_after_positive_mv = $&threshold_after_positive_mv"
  echo "threshold_ref_mv = $&threshold_ref_mv"
  echo "threshold_err_mv = $&threshold_err_mv"
else
  echo "cmpth: a bisection ended at its bracket, no threshold"
end
.endc
.end
