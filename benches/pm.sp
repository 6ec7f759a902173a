kalmod pm: phase margins of the filter and CMFB loops, loaded -3 dB frequency (rows pm_filter, pm_cmfb)
* filter_pm_deg and cmfb_pm_deg are the least margins, 180 + phase(T) at each downward crossing of |T| = 1.
.include cells/tilpf.spice
.include cells/pole.spice
.include cells/bias.spice
.include cells/trim_idac.spice
.include benches/lib/mixer_port.sp

* LOOPS
* Differential loops by Middlebrook double injection, Tv = -v(a)/v(b) (a the driving side, b the
* loaded side), Ti = i_return / i_load, T = (Tv Ti - 1) / (Tv + Ti + 2): A3's loop at a3 (SP, C3_x and
* the Tow-Thomas loop through A2), the multi-feedback loop at the selected nx_x, and A1's and A2's own
* loops on replicas with tilpf's kit passives. The CMFB loop of each of the six op-amps in place, by
* double injection at the op-amp's probe between its CMFB diode (cmc, driving) and its loads' gates
* (cmg, loaded), opened one op-amp at a time: Tv = -v(cmc)/v(cmg), Ti = i_return / i_load. The
* break is inside the CMFB loop, so T holds every common-mode path that closes around it (through R1
* into A1's inputs, through the Tow-Thomas loop and the mixer port into the other path). A1's T starts
* near 180 deg (about -14 at 10 kHz at slow_cold): with the loads' gates held, its input common-mode
* path through R1 has a gain above one, so the loop opened at cmc has a right-half-plane pole. The
* margin, 180 + phase(T) at the crossing, is then the angle between the crossing and -1 (design notes
* B16: a 2 mV step at cmc overshoots 6 % at slow_cold).
* a3_loop_6mhz_db is |T| at a3 at 6 MHz; rt_path_ohm is |v(ip) - v(in)| / (2 dI) at 10 kHz. kmix is
* the top of ssb's measured load factor (1.02-1.19).

* SETTING
.param pole_mhz=20
.param s2={pole_mhz < 10 ? vdd : 0}
.param s1={(pole_mhz > 10) && (pole_mhz < 30) ? vdd : 0}
.param s0={pole_mhz > 30 ? vdd : 0}
.param v7={pole_mhz < 10 ? 1 : 0}
.param v20={(pole_mhz > 10) && (pole_mhz < 30) ? 1 : 0}
.param v50={pole_mhz > 30 ? 1 : 0}
* AC switches of runs 1 to 5
.param va=0 ia=0 vx=0 ix=0 dacac=0 kmix=1.2

* SUPPLY, BIAS AND SELECT
* vcm is the bias cell's; the replicas take bench 10 uA currents
vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ib vbb ibias dc 10u
xbias ibias vcm ibi ibq ibti ibtq ib_mx vdd 0 bias
ibr1 vbb ibr1 dc 10u
ibr2 vbb ibr2 dc 10u
xdmx ib_mx ib_mx 0 0 sg13_lv_nmos w=4u l=2u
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

* TRIM DACS
* on the TIA inputs as kalmod has them, at code 128 (a net 11.2 uA out of each input)
vhi hi 0 {vdd}
xti hi 0 0 0 0 0 0 0 iip iin ibti vdd 0 trim_idac
xtq hi 0 0 0 0 0 0 0 iqp iqn ibtq vdd 0 trim_idac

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
* The replica's inputs carry no DC current, so they sit near vcm, where A1's in place sit 9-49 mV
* lower (the trim DAC's return and the DAC's and sinks' errors). Drawing 11.2 uA from each replica
* input moved its margin by 0.3 deg at most (design run, 2026-12-21).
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
* the trim DACs at code 128: their diodes follow vdd
.nodeset v(xti.pg)={1.31*vdd-1.06} v(xti.v1)={1.3*vdd-0.88} v(xti.vbp)={1.37*vdd-0.93} v(xti.vr)=0.2
.nodeset v(xti.vfb)=0.2 v(xti.r1)=0.18 v(xti.kg)=0.29 v(xti.o1)=0.4 v(xti.oa)=0.4 v(xti.otail)=0.72
.nodeset v(xti.s0)=0.48 v(xti.s1)=0.5 v(xti.s2)=0.53 v(xti.s3)=0.56 v(xti.s4)=0.59 v(xti.s5)=0.63
.nodeset v(xti.s6)=0.63 v(xti.s7)=0.63 v(xti.d7b)=0 v(xti.d6b)={vdd} v(xti.d5b)={vdd} v(xti.d4b)={vdd}
.nodeset v(xti.d3b)={vdd} v(xti.d2b)={vdd} v(xti.d1b)={vdd} v(xti.d0b)={vdd}
.nodeset v(xtq.pg)={1.31*vdd-1.06} v(xtq.v1)={1.3*vdd-0.88} v(xtq.vbp)={1.37*vdd-0.93} v(xtq.vr)=0.2
.nodeset v(xtq.vfb)=0.2 v(xtq.r1)=0.18 v(xtq.kg)=0.29 v(xtq.o1)=0.4 v(xtq.oa)=0.4 v(xtq.otail)=0.72
.nodeset v(xtq.s0)=0.48 v(xtq.s1)=0.5 v(xtq.s2)=0.53 v(xtq.s3)=0.56 v(xtq.s4)=0.59 v(xtq.s5)=0.63
.nodeset v(xtq.s6)=0.63 v(xtq.s7)=0.63 v(xtq.d7b)=0 v(xtq.d6b)={vdd} v(xtq.d5b)={vdd} v(xtq.d4b)={vdd}
.nodeset v(xtq.d3b)={vdd} v(xtq.d2b)={vdd} v(xtq.d1b)={vdd} v(xtq.d0b)={vdd}
* the paths beyond A3 and the replicas' outputs beyond their probes, near vcm at each corner (without
* them the operating point needs gmin stepping at the hot corners, at each of the bench's runs)
.param vcm0={0.585-0.125*vdd}
.nodeset v(ta3p)={vcm0} v(ta3n)={vcm0} v(pa3p)={vcm0} v(pa3n)={vcm0} v(ip)={vcm0} v(in)={vcm0}
.nodeset v(tn7p)={vcm0} v(tn7n)={vcm0} v(tn20p)={vcm0} v(tn20n)={vcm0} v(tn50p)={vcm0} v(tn50n)={vcm0}
.nodeset v(pn7p)={vcm0} v(pn7n)={vcm0} v(pn20p)={vcm0} v(pn20n)={vcm0} v(pn50p)={vcm0} v(pn50n)={vcm0}
.nodeset v(a3qp)={vcm0} v(a3qn)={vcm0} v(qp)={vcm0} v(qn)={vcm0}
.nodeset v(n7qp)={vcm0} v(n7qn)={vcm0} v(n20qp)={vcm0} v(n20qn)={vcm0} v(n50qp)={vcm0} v(n50qn)={vcm0}
.nodeset v(r1bp)={vcm0} v(r1bn)={vcm0} v(r2bp)={vcm0} v(r2bn)={vcm0}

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
* run 5: DAC, upper sideband, I and Q
alterparam ix=0
alterparam dacac=1
reset
ac dec 40 1e4 3e9
* runs 6 to 17: each op-amp's CMFB probe, voltage then current injection
alterparam dacac=0
reset
foreach op xfi.xa1 xfi.xa2 xfi.xa3 xfq.xa1 xfq.xa2 xfq.xa3
  alter @v.{$op}.vcmb[acmag]=1
  ac dec 40 1e4 3e9
  alter @v.{$op}.vcmb[acmag]=0
  alter @i.{$op}.icmb[acmag]=1
  ac dec 40 1e4 3e9
  alter @i.{$op}.icmb[acmag]=0
end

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
* --- CMFB loops at the cmc probe: Tv = -v(cmc)/v(cmg), Ti = i_return / (1 - i_return) ---
let tv = -ac6.v(xfi.xa1.cmc)/ac6.v(xfi.xa1.cmg)
let ir = ac7.i(v.xfi.xa1.vcmb)
let ti = ir/(1-ir)
let t_c1i = (tv*ti-1)/(tv+ti+2)
let tv = -ac8.v(xfi.xa2.cmc)/ac8.v(xfi.xa2.cmg)
let ir = ac9.i(v.xfi.xa2.vcmb)
let ti = ir/(1-ir)
let t_c2i = (tv*ti-1)/(tv+ti+2)
let tv = -ac10.v(xfi.xa3.cmc)/ac10.v(xfi.xa3.cmg)
let ir = ac11.i(v.xfi.xa3.vcmb)
let ti = ir/(1-ir)
let t_c3i = (tv*ti-1)/(tv+ti+2)
let tv = -ac12.v(xfq.xa1.cmc)/ac12.v(xfq.xa1.cmg)
let ir = ac13.i(v.xfq.xa1.vcmb)
let ti = ir/(1-ir)
let t_c1q = (tv*ti-1)/(tv+ti+2)
let tv = -ac14.v(xfq.xa2.cmc)/ac14.v(xfq.xa2.cmg)
let ir = ac15.i(v.xfq.xa2.vcmb)
let ti = ir/(1-ir)
let t_c2q = (tv*ti-1)/(tv+ti+2)
let tv = -ac16.v(xfq.xa3.cmc)/ac16.v(xfq.xa3.cmg)
let ir = ac17.i(v.xfq.xa3.vcmb)
let ti = ir/(1-ir)
let t_c3q = (tv*ti-1)/(tv+ti+2)
let hp = ac5.v(ip)-ac5.v(in)

* margin at every downward crossing of |T| = 1, found by a scan (no meas: it would print)
let fr = real(frequency)
let np = length(fr)
foreach lp t_a3 t_nx t_a1 t_a2 t_c1i t_c2i t_c3i t_c1q t_c2q t_c3q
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
  if $lp eq 't_c1i' or $lp eq 't_c2i' or $lp eq 't_c3i' or $lp eq 't_c1q' or $lp eq 't_c2q' or $lp eq 't_c3q'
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
