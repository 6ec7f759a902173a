kalmod ssb: wanted-sideband loss and image of the LO generator and mixer (rows sideband_loss, image, image_mismatch)
* loss_db = input over wanted sideband (1.414 GHz) of v(rfp) - v(rfn), phasors over half a 14 MHz
* period (50 LO periods); k = |i(ip)| / |G (v(ip) - v(qn))| at 14 MHz, G = 2 fLO CL.
.include cells/pole.spice
.include cells/bias.spice
.include cells/lo_mixer.spice

.param rp=23 cp=400p cl=1p flo=1.4e9 fbb=14e6 vin_rms=0.25 kest=1.15
.param fclk={2*flo} gmx={2*flo*cl}
* SOURCE LEVEL
* The sources sit behind the loaded pole: per side 1 + RP (jw CP + k G (1 + j)), with 23 ohm for RP20
* and SP (0.25 Vrms at the mixer at typ) and k as measured at typ; vin_vrms prints the level reached.
.param hx={1 + rp*kest*gmx} hy={rp*(2*3.14159265*fbb*cp + kest*gmx)} hmag={sqrt(hx*hx + hy*hy)}
.param asrc={sqrt(2)*vin_rms*hmag/2}
* RUN PLAN
* The tone settles in the pole with the clock stopped. The clock starts 2 ns before en rises at ten,
* as in the product, so the LO start is in the run. The read starts 30 ns after en. The gate bias has
* settled by then at typ (14 ns), but at the slow corners the loss and the image still move, so the
* image there reads high (design notes N3, N7). The read is half a tone period, 50 LO periods: over it the wanted and
* image bins are orthogonal to each other, to C-IM3 and to the sidebands of every LO harmonic (all an
* odd number of half bins apart). The LO leakage and the even-order lines (-50 dBc and less at typ) are
* half a bin away and not orthogonal; against a whole period they move loss_db by under 0.01 dB and
* the image by a few dB at its -55 dBc level (design notes N7).
.param ten=20n tm1=50n tstop={tm1 + 0.5/fbb}
.csparam tstop={tstop} tm1={tm1} fbb={fbb} flo={flo} gmx={gmx} vddv={vdd}

* SUPPLY, BIAS AND CLOCK
* The bias cell makes vcm and the core's 10 uA branch from a supply of its own, so core_mw is
* lo_mixer's alone; its other branches end in diodes as in their blocks.
vdd vdd 0 {vdd}
vddb vdd_b 0 {vdd}
ib vdd_b ibias_b dc 10u
xbias ibias_b vcm ib_fi ib_fq ib_ti ib_tq ibias vdd_b 0 bias
xdfi ib_fi ib_fi 0 0 sg13_lv_nmos w=4u l=1u
xdfq ib_fq ib_fq 0 0 sg13_lv_nmos w=4u l=1u
xdti ib_ti ib_ti 0 0 sg13_lv_nmos w=4u l=4u
xdtq ib_tq ib_tq 0 0 sg13_lv_nmos w=4u l=4u
* 2.8 GHz differential bench clock from 2 ns before en, each side low until its first rise: a cosine
* squared by tanh, with the 16 ps 10-90 % edges of a 20 ps ramp. It puts no breakpoint on the run,
* where a pulse source's four corners a period each cut the step (20 % more iterations, N7).
.param tck0={ten - 2n + 10p - 0.25/fclk}
bckp clkp 0 v = {vdd/2}*(1 + tanh(7.8*(time < {tck0} ? -1 : -cos(2*pi*{fclk}*(time - {tck0}))))/tanh(7.8))
bckn clkn 0 v = {vdd/2}*(1 + tanh(7.8*(time < {tck0 + 0.5/fclk} ? -1 : -cos(2*pi*{fclk}*(time - {tck0} - 0.5/fclk))))/tanh(7.8))
ven en 0 pwl(0 0 {ten} 0 {ten + 50p} {vdd})

* A3 STAND-INS
* I = cos, Q = -sin at A3's outputs, centred on vcm as A3's CMFB holds them, through the pole cell at
* its 20 MHz setting
bnip a3ip 0 v = v(vcm) + {asrc}*cos(2*pi*{fbb}*time)
bnin a3in 0 v = v(vcm) - {asrc}*cos(2*pi*{fbb}*time)
bnqp a3qp 0 v = v(vcm) - {asrc}*sin(2*pi*{fbb}*time)
bnqn a3qn 0 v = v(vcm) + {asrc}*sin(2*pi*{fbb}*time)
vsel2 sel2 0 0
vsel1 sel1 0 {vdd}
vsel0 sel0 0 0
xpi a3ip a3in n7ip n7in n20ip n20in n50ip n50in ip in sel2 sel1 sel0 vdd 0 pole
xpq a3qp a3qn n7qp n7qn n20qp n20qn n50qp n50qn qp qn sel2 sel1 sel0 vdd 0 pole

* CORE AND LOADS
vmip ip mip 0
vmvcm vcm vcmx 0
xdut mip in qp qn clkp clkn en vcmx rfp rfn ibias vdd 0 lo_mixer
clp rfp 0 {cl}
cln rfn 0 {cl}

* CONDUCTION PROBES
* Probe switches of the mixer's size at the crest levels (vcm +/- 0.2 V, +/- 0.35 V), swept at DC:
* conduction is a channel below 1 kohm (10 uA at 10 mV).
vgpr gpr 0 0
bs1 s1 0 v = v(vcm) - 0.35
bs2 s2 0 v = v(vcm) - 0.2
bs3 s3 0 v = v(vcm) + 0.2
bs4 s4 0 v = v(vcm) + 0.35
vd1 d1 s1 10m
vd2 d2 s2 10m
vd3 d3 s3 10m
vd4 d4 s4 10m
xpr1 d1 gpr s1 0 sg13_lv_nmos w=48u l=0.13u ng=24
xpr2 d2 gpr s2 0 sg13_lv_nmos w=48u l=0.13u ng=24
xpr3 d3 gpr s3 0 sg13_lv_nmos w=48u l=0.13u ng=24
xpr4 d4 gpr s4 0 sg13_lv_nmos w=48u l=0.13u ng=24

* Trapezoidal integration with steps up to 1 ns: the clock's pulse corners are breakpoints, and the
* error control keeps the step near 8 ps with the LO running. This takes a third fewer iterations
* than 5 ps steps. Against those, loss_db moved by up to 0.03 dB, vgs_max_v by up to 8 mV and the gate
* levels by up to 10 mV over four corners.
.option reltol=1e-3 klu
.save v(ip) v(in) v(qp) v(qn) v(rfp) v(rfn) i(vmip) i(vdd)
.save v(xdut.xmx.g0) v(xdut.xmx.g1) v(xdut.xmx.g2) v(xdut.xmx.g3)
.save v(xdut.xmx.vb) v(xdut.xmx.enb) v(xdut.xmx.vu) v(vcm) i(vmvcm)
.save i(vd1) i(vd2) i(vd3) i(vd4)

.control
set num_threads=1
let bad = 0

* ---- DC current into vcm (the pin must see gate leakage only) ----
op
let ivcm_ua = i(vmvcm)*1e6

* ---- conduction threshold (absolute gate voltage) at each crest level ----
dc vgpr 0.2 1.7 10m
let vth = vector(4)
let k = 0
foreach pr vd1 vd2 vd3 vd4
  let vtx = -1e9
  meas dc vtx when i($pr)=-10u > /dev/null
  if vtx < -1e8
    let bad = bad + 1
  end
  let vth[k] = vtx
  let k = k + 1
end
let vthr = vth

* ---- transient ----
tran 5p $&tstop 0 1n
let tm1 = const.tm1
let tstop = const.tstop
let fbb = const.fbb
let flo = const.flo
let gmx = const.gmx
let vdd = const.vddv
let tw = tstop - tm1
let vthr = dc1.vthr
let ivcm_ua = op1.ivcm_ua

* phasors: X = (2/Tw) * integral x exp(-j 2 pi f t)
let vrf = v(rfp) - v(rfn)
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let ui = v(ip) - v(qn)
let imx = i(vmip)
let cw = cos(2*pi*(flo+fbb)*time)
let sw = sin(2*pi*(flo+fbb)*time)
let cm = cos(2*pi*(flo-fbb)*time)
let sm = sin(2*pi*(flo-fbb)*time)
let cb = cos(2*pi*fbb*time)
let sb = sin(2*pi*fbb*time)
let x1 = vrf*cw
let x2 = vrf*sw
let x3 = vrf*cm
let x4 = vrf*sm
let x5 = vi*cb
let x6 = vi*sb
let x7 = vq*cb
let x8 = vq*sb
let x9 = imx*cb
let x10 = imx*sb
let x11 = ui*cb
let x12 = ui*sb
let pw = -i(vdd)*vdd
let ph = vector(13)
let jj = 1
while jj le 12
  let r = -1e30
  meas tran r integ x$&jj from=$&tm1 to=$&tstop > /dev/null
  if r < -1e29
    let bad = bad + 1
  end
  let ph[jj] = r
  let jj = jj + 1
end
let pavg = -1
meas tran pavg avg pw from=$&tm1 to=$&tstop > /dev/null
if pavg < 0
  let bad = bad + 1
end
let aw = 2/tw*sqrt(ph[1]^2 + ph[2]^2)
let am = 2/tw*sqrt(ph[3]^2 + ph[4]^2)
let ai = 2/tw*sqrt(ph[5]^2 + ph[6]^2)
let aq = 2/tw*sqrt(ph[7]^2 + ph[8]^2)
let aim = 2/tw*sqrt(ph[9]^2 + ph[10]^2)
let aui = 2/tw*sqrt(ph[11]^2 + ph[12]^2)
let ain = (ai + aq)/2
let vin_vrms = ain/sqrt(2)
let loss_db = 20*log10(ain/aw)
let image_dbc = 20*log10(am/aw)
let kload = aim/(gmx*aui)
let core_mw = pavg*1e3

* ---- largest |VGS|, |VGD| over the whole run: switches (gate g0..g3 to their inputs and the RF
* nodes), the bias clamp and the replica ----
let gl = vector(20)
let gl[0] = vecmax(abs(v(xdut.xmx.g0) - v(ip)))
let gl[1] = vecmax(abs(v(xdut.xmx.g0) - v(in)))
let gl[2] = vecmax(abs(v(xdut.xmx.g1) - v(qp)))
let gl[3] = vecmax(abs(v(xdut.xmx.g1) - v(qn)))
let gl[4] = vecmax(abs(v(xdut.xmx.g2) - v(ip)))
let gl[5] = vecmax(abs(v(xdut.xmx.g2) - v(in)))
let gl[6] = vecmax(abs(v(xdut.xmx.g3) - v(qp)))
let gl[7] = vecmax(abs(v(xdut.xmx.g3) - v(qn)))
let gl[8] = vecmax(abs(v(xdut.xmx.g0) - v(rfp)))
let gl[9] = vecmax(abs(v(xdut.xmx.g0) - v(rfn)))
let gl[10] = vecmax(abs(v(xdut.xmx.g1) - v(rfp)))
let gl[11] = vecmax(abs(v(xdut.xmx.g1) - v(rfn)))
let gl[12] = vecmax(abs(v(xdut.xmx.g2) - v(rfp)))
let gl[13] = vecmax(abs(v(xdut.xmx.g2) - v(rfn)))
let gl[14] = vecmax(abs(v(xdut.xmx.g3) - v(rfp)))
let gl[15] = vecmax(abs(v(xdut.xmx.g3) - v(rfn)))
let gl[16] = vecmax(abs(v(xdut.xmx.enb)))
let gl[17] = vecmax(abs(v(xdut.xmx.enb) - v(xdut.xmx.vb)))
let gl[18] = vecmax(abs(v(xdut.xmx.vb) - v(xdut.xmx.vu)))
let gl[19] = 0
let vgs_max_v = vecmax(gl)

* ---- gate timing over the last two LO periods ----
let tref = tstop - 3/flo
let glo = 1e9
let ghi = -1e9
let gmid = vector(4)
let k = 0
foreach g g0 g1 g2 g3
  let a = -1e9
  let b = 1e9
  meas tran a max v(xdut.xmx.$g) from=$&tref to=$&tstop > /dev/null
  meas tran b min v(xdut.xmx.$g) from=$&tref to=$&tstop > /dev/null
  if a < -1e8
    let bad = bad + 1
  end
  if b > 1e8
    let bad = bad + 1
  end
  let gmid[k] = (a + b)/2
  if a > ghi
    let ghi = a
  end
  if b < glo
    let glo = b
  end
  let k = k + 1
end
let gate_high_v = ghi
let gate_low_v = glo

* crossing times at a level: rise of g0 after tref, then g1, g2, g3, g0 in turn; each fall after its rise
* level set 0: half swing; 1..4: conduction at the crests
let tr = vector(5)
let tf = vector(5)
let wmax = 0
let wmin = 1
let ovl = -1
let skew = 0
let lw = 0
let lev = 0
while lev le 4
  let ii = 0
  let tst = tref
  foreach g g0 g1 g2 g3 g0
    if lev eq 0
      let lv = gmid[0]
    else
      let lv = vthr[lev - 1]
    end
    let t1 = -1
    let t2 = -1
    if lv >= ghi
*     never conducts at this crest: an empty window at the next LO edge
      let t1 = tst + 0.25/flo
      let t2 = t1
    else
      if lv <= glo
*       conducts throughout: the window spans the whole period
        let t1 = tst + 0.25/flo
        let t2 = t1 + 1/flo
      else
        meas tran t1 when v(xdut.xmx.$g)=$&lv rise=1 td=$&tst > /dev/null
        if t1 > 0
          meas tran t2 when v(xdut.xmx.$g)=$&lv fall=1 td=$&t1 > /dev/null
        end
      end
    end
    if t2 < 0
      let bad = bad + 1
    end
    let tr[ii] = t1
    let tf[ii] = t2
    let tst = t1
    let ii = ii + 1
  end
  let ii = 0
  while ii le 3
    let w = tf[ii] - tr[ii]
    let o = tf[ii] - tr[ii+1]
    if lev eq 0
      if w > lw
        let lw = w
      end
      let sk = abs(tr[ii+1] - tr[ii] - 0.25/flo)
      if sk > skew
        let skew = sk
      end
    else
      if w > wmax
        let wmax = w
      end
      if w < wmin
        let wmin = w
      end
      if lev < 3
        if o > ovl
          let ovl = o
        end
      end
    end
    let ii = ii + 1
  end
  let lev = lev + 1
end
if ovl < 0
  let ovl = 0
end
let overlap_ps = ovl*1e12
let cond_wmax_ps = wmax*1e12
let cond_wmin_ps = wmin*1e12
let lo_width_ps = lw*1e12
let skew_ps = skew*1e12

* 10-90 % edges of the four gates
let edge = 0
foreach g g0 g1 g2 g3
  let a = -1
  let b = -1
  let c = -1
  let d = -1
  let l1 = glo + 0.1*(ghi - glo)
  let l9 = glo + 0.9*(ghi - glo)
  meas tran a when v(xdut.xmx.$g)=$&l1 rise=1 td=$&tref > /dev/null
  meas tran b when v(xdut.xmx.$g)=$&l9 rise=1 td=$&tref > /dev/null
  meas tran c when v(xdut.xmx.$g)=$&l9 fall=1 td=$&b > /dev/null
  meas tran d when v(xdut.xmx.$g)=$&l1 fall=1 td=$&c > /dev/null
  if d < 0
    let bad = bad + 1
  end
  if b - a > edge
    let edge = b - a
  end
  if d - c > edge
    let edge = d - c
  end
end
let edge_ps = edge*1e12

if bad eq 0
  echo "vin_vrms = $&vin_vrms"
  echo "loss_db = $&loss_db"
  echo "image_dbc = $&image_dbc"
  echo "k = $&kload"
  echo "vgs_max_v = $&vgs_max_v"
  echo "overlap_ps = $&overlap_ps"
  echo "cond_wmax_ps = $&cond_wmax_ps"
  echo "cond_wmin_ps = $&cond_wmin_ps"
  echo "lo_width_ps = $&lo_width_ps"
  echo "skew_ps = $&skew_ps"
  echo "edge_ps = $&edge_ps"
  echo "gate_low_v = $&gate_low_v"
  echo "gate_high_v = $&gate_high_v"
  echo "core_mw = $&core_mw"
  echo "ivcm_ua = $&ivcm_ua"
else
  echo "ssb: $&bad measures failed, no figures"
end
.endc
.end
