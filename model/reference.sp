kalmod model reference: the whole modulator on transistors, DAC current to the RF wanted sideband
* gain_tr_dbohm = 20 log10 of the wanted sideband's amplitude in v(rfp) - v(rfn) over the DAC's
* differential current amplitude, 200 uA x dac_a. The command builds this deck as benches/cal/run.sh
* builds its own (title, corner header, cells, then tilpf less its .include), adds cells/kalmod.spice
* less its .include lines ahead of this body, and starts ngspice in the project's root, where the
* .include lines below point.
.include benches/lib/dac.sp
.include benches/lib/kalmod_nodeset.sp

* TONE AND RUN PLAN
* The circuit, tone, start and read are the power bench's: an 8.75 MHz upper-sideband tone (I = cos,
* Q = -sin) at dac_a = 0.573, 20 MHz pole, the clock still until tlo, en 2 ns after the clock starts and
* half a tone period (80 LO periods) read from 30 ns after en. Only the gain is read. A quarter period
* would save a third of the run, but its wanted amplitude moved by +0.031 and -0.031 dB against the half
* period's over the two quarters of one typ run, from the image and the LO leakage half and a quarter
* of its bin away (design run r2half).
.param fbb=8.75e6 flo=1.4e9 tlo=400n ten={tlo+2n} tread={ten+30n} tend={tread+0.5/fbb}
.param dac_a=0.573
.csparam fbb={fbb} flo={flo} tread={tread} tend={tend} dac_a={dac_a}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
vbb vbb 0 {vdd}
ib vbb ibias dc 10u

* BENCH DAC
* The tone rises under a raised-cosine envelope over tramp, so the operating point has no signal.
.param tramp=40n
.func env(t) {t < tramp ? 0.5 - 0.5*cos(pi*t/tramp) : 1}
bctli ctli 0 v = {dac_a} * env(time) * cos(2*pi*fbb*time)
bctlq ctlq 0 v = -{dac_a} * env(time) * sin(2*pi*fbb*time)
vret ret 0 0.42
xdaci iinp_i iinn_i ctli ret bench_dac
xdacq iinp_q iinn_q ctlq ret bench_dac

* CLOCK AND DIGITAL PINS
* 2.8 GHz differential clock from tlo with power's 16 ps edges and no breakpoints; en from ten; trim
* codes at mid-scale (128), comparator idle, 20 MHz pole
.param tck0={tlo + 10p - 0.125/flo}
bclkp clkp 0 v = {vdd/2}*(1 + tanh(7.8*(time < {tck0} ? -1 : -cos(4*pi*{flo}*(time - {tck0}))))/tanh(7.8))
bclkn clkn 0 v = {vdd} - v(clkp)
ven en 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
vhi hi 0 {vdd}
vlo lo 0 0

* DUT AND LOAD
xdut iinp_i iinn_i iinp_q iinn_q clkp clkn rfp rfn ibias
+ hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo
+ lo lo lo comp en lo hi lo vdd vss kalmod
cl_p rfp 0 1p
cl_n rfn 0 1p

.option reltol=1e-3 klu
.control
set num_threads=1

* OPERATING POINT
* Every op-amp's output common mode must sit within 50 mV of vcm, or no figure is printed.
op
let ok = 1
let vc = v(xdut.vcm)
foreach cm xdut.xfi.a1 xdut.xfi.a2 xdut.xfq.a1 xdut.xfq.a2 xdut.a3i xdut.a3q
  let e = abs((v({$cm}p) + v({$cm}n))/2 - vc)
  if e > 0.05
    echo "reference: $cm output common mode off vcm by $&e V"
    let ok = 0
  end
end
if ok = 0
  quit 1
end

* TRANSIENT
save v(rfp) v(rfn) v(xdut.cpip) v(xdut.cpin)
tran 20p $&tend $&tread 1n
if length(time) < 100
  echo "reference: the transient did not run"
  quit 1
end

* PHASORS
* Least-squares amplitudes of a cos + b sin at each frequency over the read, from integrals on the
* simulator's own time points. Over the half period they equal the plain correlations, and they stay
* free of the phase if the read is ever cut short.
let tread = const.tread
let tend = const.tend
let fbb = const.fbb
let flo = const.flo
let vrf = v(rfp) - v(rfn)
let vin = v(xdut.cpip) - v(xdut.cpin)
let cu = cos(2*pi*(flo + fbb)*time)
let su = sin(2*pi*(flo + fbb)*time)
let cb = cos(2*pi*fbb*time)
let sb = sin(2*pi*fbb*time)
let x1 = vrf*cu
let x2 = vrf*su
let x3 = cu*cu
let x4 = su*su
let x5 = cu*su
let x6 = vin*cb
let x7 = vin*sb
let x8 = cb*cb
let x9 = sb*sb
let x10 = cb*sb
let ph = vector(11)
let jj = 1
while jj le 10
  let r = -1e30
  meas tran r integ x$&jj from=$&tread to=$&tend > /dev/null
  if r < -1e29
    echo "reference: a phasor integral failed"
    quit 1
  end
  let ph[jj] = r
  let jj = jj + 1
end
let det = ph[3]*ph[4] - ph[5]^2
let a = (ph[1]*ph[4] - ph[2]*ph[5])/det
let b = (ph[2]*ph[3] - ph[1]*ph[5])/det
let au = sqrt(a^2 + b^2)
let det = ph[8]*ph[9] - ph[10]^2
let a = (ph[6]*ph[9] - ph[7]*ph[10])/det
let b = (ph[7]*ph[8] - ph[6]*ph[10])/det
let ain = sqrt(a^2 + b^2)
if au < 1e-6
  echo "reference: no wanted sideband at the output"
  quit 1
end

* FIGURES
* ref_gain_db (wanted sideband over the mixer input) is for comparison with power's gain_db.
let idac = 200e-6*const.dac_a
let gain_tr = 20*log10(au/idac)
let gain_in = 20*log10(au/ain)
echo "ref_gain_db = $&gain_in"
echo "gain_tr_dbohm = $&gain_tr"
.endc
.end
