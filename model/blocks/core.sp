kalmod model block core: the LO generator and mixer from the pole cell into 1 pF loads, as bench ssb
* loss_db, image_dbc and k as ssb defines them (wanted and image sidebands of v(rfp) - v(rfn) against
* the mixer input, k = |i(ip)| / |G (v(ip) - v(qn))|), all at 14 MHz over half a tone period

* The stimulus and the read are ssb's. ssb itself can't run here: its probes of the mixer's inner nets
* are spelled for the schematic, and only signoff respells them for the extraction.
.param rp=23 cp=400p cl=1p flo=1.4e9 fbb=14e6 vin_rms=0.25 kest=1.15
.param fclk={2*flo} gmx={2*flo*cl}
.param hx={1 + rp*kest*gmx} hy={rp*(2*3.14159265*fbb*cp + kest*gmx)} hmag={sqrt(hx*hx + hy*hy)}
.param asrc={sqrt(2)*vin_rms*hmag/2}
.param ten=20n tm1=50n tstop={tm1 + 0.5/fbb}
.csparam tstop={tstop} tm1={tm1} fbb={fbb} flo={flo} gmx={gmx}

* SUPPLY, BIAS AND CLOCK
vdd vdd 0 {vdd}
vddb vdd_b 0 {vdd}
ib vdd_b ibias_b dc 10u
xbias ibias_b vcm ib_fi ib_fq ib_ti ib_tq ibias vdd_b 0 bias
xdfi ib_fi ib_fi 0 0 sg13_lv_nmos w=4u l=1u
xdfq ib_fq ib_fq 0 0 sg13_lv_nmos w=4u l=1u
xdti ib_ti ib_ti 0 0 sg13_lv_nmos w=4u l=4u
xdtq ib_tq ib_tq 0 0 sg13_lv_nmos w=4u l=4u
.param tck0={ten - 2n + 10p - 0.25/fclk}
bckp clkp 0 v = {vdd/2}*(1 + tanh(7.8*(time < {tck0} ? -1 : -cos(2*pi*{fclk}*(time - {tck0}))))/tanh(7.8))
bckn clkn 0 v = {vdd/2}*(1 + tanh(7.8*(time < {tck0 + 0.5/fclk} ? -1 : -cos(2*pi*{fclk}*(time - {tck0} - 0.5/fclk))))/tanh(7.8))
ven en 0 pwl(0 0 {ten} 0 {ten + 50p} {vdd})

* A3 STAND-INS AND POLE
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
xdut mip in qp qn clkp clkn en vcm rfp rfn ibias vdd 0 lo_mixer
clp rfp 0 {cl}
cln rfn 0 {cl}

.option reltol=1e-3 klu
.save v(ip) v(in) v(qp) v(qn) v(rfp) v(rfn) i(vmip)
.control
set num_threads=1
tran 5p $&tstop 0 1n
let tm1 = const.tm1
let tstop = const.tstop
let fbb = const.fbb
let flo = const.flo
let gmx = const.gmx
let tw = tstop - tm1

* PHASORS
* X = (2/Tw) integral of x exp(-j 2 pi f t) over the read
let vrf = v(rfp) - v(rfn)
let vi = v(ip) - v(in)
let vq = v(qp) - v(qn)
let ui = v(ip) - v(qn)
let imx = i(vmip)
let x1 = vrf*cos(2*pi*(flo+fbb)*time)
let x2 = vrf*sin(2*pi*(flo+fbb)*time)
let x3 = vrf*cos(2*pi*(flo-fbb)*time)
let x4 = vrf*sin(2*pi*(flo-fbb)*time)
let x5 = vi*cos(2*pi*fbb*time)
let x6 = vi*sin(2*pi*fbb*time)
let x7 = vq*cos(2*pi*fbb*time)
let x8 = vq*sin(2*pi*fbb*time)
let x9 = imx*cos(2*pi*fbb*time)
let x10 = imx*sin(2*pi*fbb*time)
let x11 = ui*cos(2*pi*fbb*time)
let x12 = ui*sin(2*pi*fbb*time)
let ph = vector(13)
let jj = 1
while jj le 12
  let r = -1e30
  meas tran r integ x$&jj from=$&tm1 to=$&tstop > /dev/null
  if r < -1e29
    echo "core: a phasor integral failed"
    quit 1
  end
  let ph[jj] = r
  let jj = jj + 1
end
let aw = 2/tw*sqrt(ph[1]^2 + ph[2]^2)
let am = 2/tw*sqrt(ph[3]^2 + ph[4]^2)
let ai = 2/tw*sqrt(ph[5]^2 + ph[6]^2)
let aq = 2/tw*sqrt(ph[7]^2 + ph[8]^2)
let aim = 2/tw*sqrt(ph[9]^2 + ph[10]^2)
let aui = 2/tw*sqrt(ph[11]^2 + ph[12]^2)
if aw < 1e-6
  echo "core: no wanted sideband at the output"
  quit 1
end

* FIGURES
let ain = (ai + aq)/2
let vin_vrms = ain/sqrt(2)
let loss_db = 20*log10(ain/aw)
let image_dbc = 20*log10(am/aw)
let kload = aim/(gmx*aui)
echo "vin_vrms = $&vin_vrms"
echo "loss_db = $&loss_db"
echo "image_dbc = $&image_dbc"
echo "k = $&kload"
echo "gload_s = $&gmx"
echo "flo_hz = $&flo"
.endc
.end
