kalmod lo_margin: four ordered, non-overlapping 25 % LO phases from a 3.08 GHz clock (row lo_margin)
* phase_ok = 1 when every gate passes the switches' conduction level at the +0.35 V crest once a period,
* in the order g0 g1 g2 g3, and the windows at the -0.35 V crest do not overlap (last four LO periods).
.include cells/lo_mixer.spice

.param vcm=0.42 rp=45 cp=200p cl=1p fclk=3.08e9 tedge=30p rclk=50
.param ten=2n tset=40n nlo=4 tstop={tset + (nlo + 1.5)*2/fclk}
.csparam tstop={tstop} tset={tset} flo={fclk/2} nlo={nlo}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vddb vdd_b 0 {vdd}
ib vdd_b ibias dc 10u

* CLOCK AND ENABLE
* Linear 30 ps edges (about 24 ps 10-90 %) through 50 ohm, so the clock inputs' own load shapes them.
vckp ckp_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
vckn ckn_s 0 pulse(0 {vdd} {0.5/fclk} {tedge} {tedge} {0.5/fclk - tedge} {1/fclk})
rckp ckp_s clkp {rclk}
rckn ckn_s clkn {rclk}
ven en 0 pwl(0 0 {ten} 0 {ten + 50p} {vdd})

* BASEBAND INPUTS AT VCM THROUGH RP AND CP
rpip vcm ip {rp}
rpin vcm in {rp}
rpqp vcm qp {rp}
rpqn vcm qn {rp}
cpi ip in {cp/2}
cpq qp qn {cp/2}

* DEVICE AND LOADS
xdut ip in qp qn clkp clkn en vcm rfp rfn ibias vdd 0 lo_mixer
clp rfp 0 {cl}
cln rfn 0 {cl}

* CONDUCTION PROBES
* A switch like the mixer's at each crest level; the DC sweep finds the gate voltage for 10 uA at 10 mV.
vgpr gpr 0 0
vslo slo 0 {vcm-0.35}
vshi shi 0 {vcm+0.35}
vdlo dlo slo 10m
vdhi dhi shi 10m
xprlo dlo gpr slo 0 sg13_lv_nmos w=48u l=0.13u ng=24
xprhi dhi gpr shi 0 sg13_lv_nmos w=48u l=0.13u ng=24

* KLU: 16 % less time on the extraction at fast_cold, the same figures (design notes N7)
.option method=gear reltol=1e-3 klu
.save v(xdut.xmx.g0) v(xdut.xmx.g1) v(xdut.xmx.g2) v(xdut.xmx.g3) i(vdlo) i(vdhi)

.control
set num_threads=1
let bad = 0

* CONDUCTION LEVELS
dc vgpr 0.2 1.7 5m
let vlo = -1e9
let vhi = -1e9
meas dc vlo when i(vdlo)=-10u > /dev/null
meas dc vhi when i(vdhi)=-10u > /dev/null
if vlo < -1e8
  let bad = bad + 1
end
if vhi < -1e8
  let bad = bad + 1
end
let levels = vector(2)
let levels[0] = vhi
let levels[1] = vlo

* TRANSIENT
tran 5p $&tstop 0 5p
let tstop = const.tstop
let flo = const.flo
let nlo = const.nlo
let levels = dc1.levels
let vhi = levels[0]
let vlo = levels[1]
let tq = 0.25/flo
let tref = const.tset

* HIGH LEVEL
let high = 1e9
let tstop = const.tstop
foreach g g0 g1 g2 g3
  let a = -1e9
  meas tran a max v(xdut.xmx.$g) from=$&tref to=$&tstop > /dev/null
  if a < -1e8
    let bad = bad + 1
  end
  if a < high
    let high = a
  end
end

* PHASE SEQUENCE
* From the first rise of g0 after tref, each next phase is the first rise of the next gate after
* the previous rise; its fall is the first after its own rise. A runt, a missing or an extra pulse
* moves a rise off its quarter period, which the step check catches.
let npulse = 4*nlo - 1
let ok = 1
let formed = 1
let stepdev = 0
let wmin = 1
let wmax = 0
let gap = 1
let lev = 0
while lev le 1
  let lv = levels[lev]
  let tst = tref
  let fprev = -1
  let rprev = -1
  let n = 0
  while n le npulse
    let k = n - 4*floor(n/4)
    let t1 = -1
    let t2 = -1
    let t3 = -1
    if lv < high
      meas tran t1 when v(xdut.xmx.g$&k)=$&lv rise=1 td=$&tst > /dev/null
      if t1 > 0
        meas tran t2 when v(xdut.xmx.g$&k)=$&lv fall=1 td=$&t1 > /dev/null
      end
    end
    if t2 < 0
      let ok = 0
      let formed = 0
      let n = npulse + 1
    else
      let w = t2 - t1
      if lev eq 0
        if w < wmin
          let wmin = w
        end
        if rprev > 0
          let sd = abs(t1 - rprev - tq)
          if sd > stepdev
            let stepdev = sd
          end
        end
      else
        if w > wmax
          let wmax = w
        end
        if fprev > 0
          if t1 - fprev < gap
            let gap = t1 - fprev
          end
        end
      end
      let rprev = t1
      let fprev = t2
      let tst = t1
      let n = n + 1
    end
  end
  let lev = lev + 1
end

* VERDICT
if stepdev > 0.25*tq
  let ok = 0
end
if wmax > tq
  let ok = 0
end
if gap le 0
  let ok = 0
end
let high_margin_v = high - vhi
let width_min_ps = wmin*1e12
let width_max_ps = wmax*1e12
let gap_ps = gap*1e12
let step_dev_ps = stepdev*1e12

if bad eq 0
  echo "phase_ok = $&ok"
  echo "high_margin_v = $&high_margin_v"
  if formed eq 1
    echo "width_min_ps = $&width_min_ps"
    echo "width_max_ps = $&width_max_ps"
    echo "gap_ps = $&gap_ps"
    echo "step_dev_ps = $&step_dev_ps"
  end
else
  echo "lo_margin: $&bad measures failed, no figures"
end
.endc
.end
