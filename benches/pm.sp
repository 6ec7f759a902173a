kalmod pm: phase margins of the filter and CMFB loops, loaded -3 dB frequency (rows pm_filter, pm_cmfb)
* filter_pm_deg and cmfb_pm_deg are the least margins, 180 + phase(T) at each downward crossing of |T| = 1.
.include cells/tilpf.spice
.include cells/pole.spice
.include cells/bias.spice
.include benches/lib/mixer_port.sp

* LOOPS
* Differential loops by Middlebrook double injection, Tv = -v(a)/v(b) (a the driving side, b the
* loaded side), Ti = i_return / i_load, T = (Tv Ti - 1) / (Tv + Ti + 2): A3's loop at a3 (SP, C3_x and
* the Tow-Thomas loop through A2), the multi-feedback loop at the selected nx_x, and A1's and A2's own
* loops on replicas with tilpf's kit passives. Common-mode loops of A1, A2, A3 (I path) in place: the
* output CM follows vcm as H = T / (1 + T), so T = H / (1 - H). a3_loop_6mhz_db is |T| at a3 at
* 6 MHz; rt_path_ohm is |v(ip) - v(in)| / (2 dI) at 10 kHz. kmix is the top of ssb's measured load
* factor (1.02-1.19).

* SETTING
.param pole_mhz=20
.param s2={pole_mhz < 10 ? vdd : 0}
.param s1={(pole_mhz > 10) && (pole_mhz < 30) ? vdd : 0}
.param s0={pole_mhz > 30 ? vdd : 0}
.param v7={pole_mhz < 10 ? 1 : 0}
.param v20={(pole_mhz > 10) && (pole_mhz < 30) ? 1 : 0}
.param v50={pole_mhz > 30 ? 1 : 0}
* AC switches of the six runs
.param va=0 ia=0 vx=0 ix=0 vcmac=0 dacac=0 kmix=1.2

* SUPPLY, BIAS AND SELECT
* vcm is the bias cell's, with the common-mode probe in series; the replicas take the trim DACs'
* 10 uA branches
vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ib vbb ibias dc 10u
xbias ibias vcmb ibi ibq ibr1 ibr2 ib_mx vdd 0 bias
xdmx ib_mx ib_mx 0 0 sg13_lv_nmos w=4u l=2u
vcm vcm vcmb dc 0 ac {vcmac}
vs2 sel2 0 {s2}
vs1 sel1 0 {s1}
vs0 sel0 0 {s0}

* BENCH DAC
* per side 100 uA, Ro = 50 kohm to a quiet 0.42 V, Co = 0.5 pF; upper-sideband drive for the -3 dB
* run: I = cos, Q = -sin (Q leads by 90 degrees)
vret ret 0 0.42
idip 0 iip dc 100u ac {dacac/2}
idin 0 iin dc 100u ac {dacac/2} 180
idqp 0 iqp dc 100u ac {dacac/2} 90
idqn 0 iqn dc 100u ac {dacac/2} 270
rdip iip ret 50k
rdin iin ret 50k
rdqp iqp ret 50k
rdqn iqn ret 50k
cdip iip 0 0.5p
cdin iin 0 0.5p
cdqp iqp 0 0.5p
cdqn iqn 0 0.5p

* I path, probes at a3 (tilpf side ta3 drives, pole side pa3 is loaded) and at nx
* (pole side pnx drives, tilpf side tnx is loaded)
xfi iip iin ta3p ta3n tn7p tn7n tn20p tn20n tn50p tn50n sel2 sel1 sel0 vcm ibi vdd 0 tilpf
xpi pa3p pa3n pn7p pn7n pn20p pn20n pn50p pn50n ip in sel2 sel1 sel0 vdd 0 pole
vpap pa3p ta3p dc 0 ac {va}
vpan pa3n ta3n dc 0 ac {va} 180
ipap 0 pa3p dc 0 ac {ia}
ipan 0 pa3n dc 0 ac {ia} 180
vp7p tn7p pn7p dc 0 ac {vx*v7}
vp7n tn7n pn7n dc 0 ac {vx*v7} 180
ip7p 0 tn7p dc 0 ac {ix*v7}
ip7n 0 tn7n dc 0 ac {ix*v7} 180
vp20p tn20p pn20p dc 0 ac {vx*v20}
vp20n tn20n pn20n dc 0 ac {vx*v20} 180
ip20p 0 tn20p dc 0 ac {ix*v20}
ip20n 0 tn20n dc 0 ac {ix*v20} 180
vp50p tn50p pn50p dc 0 ac {vx*v50}
vp50n tn50n pn50n dc 0 ac {vx*v50} 180
ip50p 0 tn50p dc 0 ac {ix*v50}
ip50n 0 tn50n dc 0 ac {ix*v50} 180

* Q path
xfq iqp iqn a3qp a3qn n7qp n7qn n20qp n20qn n50qp n50qn sel2 sel1 sel0 vcm ibq vdd 0 tilpf
xpq a3qp a3qn n7qp n7qn n20qp n20qn n50qp n50qn qp qn sel2 sel1 sel0 vdd 0 pole

* mixer port equivalent
xmp ip in qp qn mixer_port k={kmix}

* replica of A1's loop: opamp, R1 || C1 from each output to the opposite input, R2 into A2's
* virtual ground (vcm), DAC Ro || Co and the sink's drain capacitance at the inputs
xr1 r1ip r1in r1ap r1an vcm ibr1 vdd 0 opamp size=1
vr1p r1bp r1ap dc 0 ac {va}
vr1n r1bn r1an dc 0 ac {va} 180
ir1p 0 r1bp dc 0 ac {ia}
ir1n 0 r1bn dc 0 ac {ia} 180
xr1r1p r1bn r1ip 0 rppd w=2u l=31.4u
xr1r1n r1bp r1in 0 rppd w=2u l=31.4u
xr1c1p r1bn r1ip cap_cmim w=51.5u l=51.5u
xr1c1n r1bp r1in cap_cmim w=51.5u l=51.5u
xr1r2p r1bn vcm 0 rppd w=2u l=30.6u
xr1r2n r1bp vcm 0 rppd w=2u l=30.6u
rr1dp r1ip ret 50k
rr1dn r1in ret 50k
cr1dp r1ip 0 0.7p
cr1dn r1in 0 0.7p

* replica of A2's loop: opamp, R4 || C2 feedback, R2 and RF from low-impedance nodes (vcm) at
* the inputs, R3 into A3's virtual ground (vcm) at the outputs
xr2 r2ip r2in r2ap r2an vcm ibr2 vdd 0 opamp size=1
vr2p r2bp r2ap dc 0 ac {va}
vr2n r2bn r2an dc 0 ac {va} 180
ir2p 0 r2bp dc 0 ac {ia}
ir2n 0 r2bn dc 0 ac {ia} 180
xr2r4p r2bn r2ip 0 rppd w=2u l=30.6u
xr2r4n r2bp r2in 0 rppd w=2u l=30.6u
xr2c2p r2bn r2ip cap_cmim w=51.5u l=51.5u
xr2c2n r2bp r2in cap_cmim w=51.5u l=51.5u
xr2r2p r2ip vcm 0 rppd w=2u l=30.6u
xr2r2n r2in vcm 0 rppd w=2u l=30.6u
xr2rfp r2ip vcm 0 rppd w=2u l=30.3u
xr2rfn r2in vcm 0 rppd w=2u l=30.3u
xr2r3p r2bp vcm 0 rppd w=2u l=30.6u
xr2r3n r2bn vcm 0 rppd w=2u l=30.6u

* OPERATING-POINT GUESSES
* the replicas' outputs beyond their probes, near vcm at each corner
.nodeset v(r1bp)={0.585-0.125*vdd} v(r1bn)={0.585-0.125*vdd}
.nodeset v(r2bp)={0.585-0.125*vdd} v(r2bn)={0.585-0.125*vdd}

.control
set num_threads=1
option gmin=1e-15

* OPERATING POINT
* Every op-amp's output common mode must sit within 50 mV of vcm, or no figure is printed.
op
let ok = 1
let vc = v(vcm)
foreach cm xfi.a1 xfi.a2 xfq.a1 xfq.a2 ta3 a3q r1a r2a
  let e = abs((v({$cm}p) + v({$cm}n))/2 - vc)
  if e > 0.05
    echo "pm bench: $cm output common mode off vcm by $&e V"
    let ok = 0
  end
end
if ok = 0
  quit 1
end

* run 1: voltage injection (a3, replicas); run 2: current injection
alterparam va=1
reset
ac dec 40 1e4 3e9
alterparam va=0
alterparam ia=1
reset
ac dec 40 1e4 3e9
* runs 3, 4: the same at the selected nx
alterparam ia=0
alterparam vx=1
reset
ac dec 40 1e4 3e9
alterparam vx=0
alterparam ix=1
reset
ac dec 40 1e4 3e9
* run 5: vcm reference, common mode
alterparam ix=0
alterparam vcmac=1
reset
ac dec 40 1e4 3e9
* run 6: DAC, upper sideband, I and Q
alterparam vcmac=0
alterparam dacac=1
reset
ac dec 40 1e4 3e9

let ok = 1
let pmf = 360
let pmc = 360
* --- differential loops (Middlebrook) ---
let tv = -(ac1.v(ta3p)-ac1.v(ta3n))/(ac1.v(pa3p)-ac1.v(pa3n))
let ir = ac2.i(vpap)-ac2.i(vpan)
let ti = ir/(2-ir)
let t_a3 = (tv*ti-1)/(tv+ti+2)
* only the selected setting's probe injects: weight each by its injected voltage (1 or 0)
let w7 = ac3.v(tn7p)-ac3.v(pn7p)
let w20 = ac3.v(tn20p)-ac3.v(pn20p)
let w50 = ac3.v(tn50p)-ac3.v(pn50p)
let tv = -(w7*(ac3.v(pn7p)-ac3.v(pn7n))+w20*(ac3.v(pn20p)-ac3.v(pn20n))+w50*(ac3.v(pn50p)-ac3.v(pn50n)))/(w7*(ac3.v(tn7p)-ac3.v(tn7n))+w20*(ac3.v(tn20p)-ac3.v(tn20n))+w50*(ac3.v(tn50p)-ac3.v(tn50n)))
let ir = w7*(ac4.i(vp7p)-ac4.i(vp7n))+w20*(ac4.i(vp20p)-ac4.i(vp20n))+w50*(ac4.i(vp50p)-ac4.i(vp50n))
let ti = ir/(2-ir)
let t_nx = (tv*ti-1)/(tv+ti+2)
let tv = -(ac1.v(r1ap)-ac1.v(r1an))/(ac1.v(r1bp)-ac1.v(r1bn))
let ir = ac2.i(vr1p)-ac2.i(vr1n)
let ti = ir/(2-ir)
let t_a1 = (tv*ti-1)/(tv+ti+2)
let tv = -(ac1.v(r2ap)-ac1.v(r2an))/(ac1.v(r2bp)-ac1.v(r2bn))
let ir = ac2.i(vr2p)-ac2.i(vr2n)
let ti = ir/(2-ir)
let t_a2 = (tv*ti-1)/(tv+ti+2)
* --- common-mode loops: T = H / (1 - H) ---
let h = (ac5.v(xfi.a1p)+ac5.v(xfi.a1n))/2/ac5.v(vcm)
let t_c1 = h/(1-h)
let h = (ac5.v(xfi.a2p)+ac5.v(xfi.a2n))/2/ac5.v(vcm)
let t_c2 = h/(1-h)
let h = (ac5.v(ta3p)+ac5.v(ta3n))/2/ac5.v(vcm)
let t_c3 = h/(1-h)
let hp = ac6.v(ip)-ac6.v(in)

* margin at every downward crossing of |T| = 1, found by a scan (no meas: it would print)
let fr = real(frequency)
let np = length(fr)
foreach lp t_a3 t_nx t_a1 t_a2 t_c1 t_c2 t_c3
  let tdb = db($lp)
  let tph = 180/pi*cph($lp)
  let pmin = 360
  let ncr = 0
  let fcr = 0
  let k = 1
  while k < np
    if tdb[k-1] >= 0
      if tdb[k] < 0
        let x = tdb[k-1]/(tdb[k-1]-tdb[k])
        let ph = tph[k-1] + x*(tph[k]-tph[k-1])
        while ph > 0
          let ph = ph - 360
        end
        while ph <= -360
          let ph = ph + 360
        end
        let pm1 = 180 + ph
        if pm1 < pmin
          let pmin = pm1
          let fcr = fr[k-1] + x*(fr[k]-fr[k-1])
        end
        let ncr = ncr + 1
      end
    end
    let k = k + 1
  end
  if ncr = 0
    let ok = 0
  end
  echo "loop $lp crossings $&ncr at $&fcr Hz: margin $&pmin deg"
  if $lp eq 't_c1' or $lp eq 't_c2' or $lp eq 't_c3'
    if pmin < pmc
      let pmc = pmin
    end
  else
    if pmin < pmf
      let pmf = pmin
    end
  end
end
* loaded -3 dB frequency of the whole path at the mixer input (upper-sideband drive), by a scan
let hdb = db(hp)
let hn = hdb - hdb[0]
let f3 = -1
let k = 1
while k < np
  if f3 < 0
    if hn[k] < -3
      let x = (hn[k-1]+3)/(hn[k-1]-hn[k])
      let f3 = fr[k-1] + x*(fr[k]-fr[k-1])
    end
  end
  let k = k + 1
end
let rt = abs(hp[0])
* A3's loop gain at 6 MHz (plan: >= 30 dB; it divides SP's nonlinearity, R1)
let t6 = -1
let k = 1
while k < np
  if t6 < 0
    if fr[k] >= 6e6
      let x = (6e6-fr[k-1])/(fr[k]-fr[k-1])
      let t6 = db(t_a3[k-1]) + x*(db(t_a3[k])-db(t_a3[k-1]))
    end
  end
  let k = k + 1
end
if ok = 1
  echo "filter_pm_deg = $&pmf"
  echo "cmfb_pm_deg = $&pmc"
end
if f3 > 0
  let f3m = f3/1e6
  echo "f3db_mhz = $&f3m"
end
echo "rt_path_ohm = $&rt"
echo "a3_loop_6mhz_db = $&t6"
.endc
.end
