kalmod power: the whole modulator, bench DAC to RF with the LO running (rows power, function_typ, function)
* power_mw is vdd times the mean supply current over the read, half an 8.75 MHz tone period (DAC and
* clock not counted).
.include cells/kalmod.spice
.include benches/lib/dac.sp
.include benches/lib/kalmod_nodeset.sp

* TONE AND RUN PLAN
* An 8.75 MHz upper-sideband tone (I = cos, Q = -sin), in band, 20 MHz pole. The read is half a tone
* period, 80 LO periods: over it the wanted (1.40875 GHz) and image (1.39125 GHz) bins are orthogonal
* to each other, to C-IM3 and to the sidebands of every LO harmonic, all an odd number of half bins
* apart. The LO leakage and the even-order lines are half a bin away and leak into the bins by up to
* 2/pi of their level (design notes N7).
* The tone settles with the clock still (long steps) until tlo; with 150 ns the start transient left
* the image 10 dB high at typ. The clock starts at tlo and en rises 2 ns later, because logen starts
* only on a running clock; the read starts 30 ns after en, when the mixer's gate bias has settled at
* typ; at the slow corners it is still moving and the image reads high (design notes N7).
.param fbb=8.75e6 flo=1.4e9 tlo=400n ten={tlo+2n} tread={ten+30n} tend={tread+0.5/fbb}
* dac_a is the DAC's peak share of full scale for 0.25 Vrms at the mixer input at typ
.param dac_a=0.573
.csparam fbb={fbb} flo={flo} tread={tread} tend={tend} dac_a={dac_a}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0
* the bench bias current has a supply of its own, so it is not counted in the power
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
* 2.8 GHz differential clock from tlo, a cosine squared by tanh with the 16 ps 10-90 % edges of a
* 20 ps ramp and no breakpoint on the run (design notes N7); en from ten; trim codes at mid-scale
* (128), comparator idle, 20 MHz pole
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
    echo "power bench: $cm output common mode off vcm by $&e V"
    let ok = 0
  end
end
if ok = 0
  quit 1
end

* TRANSIENT
* half a tone period from tread, sampled every 20 ps
save v(rfp) v(rfn) v(xdut.cpip) v(xdut.cpin) i(vdd) v(vdd)
tran 20p $&tend $&tread 1n
if length(time) < 100
  echo "power bench: the transient did not run"
  quit 1
end
linearize v(rfp) v(rfn) v(xdut.cpip) v(xdut.cpin) i(vdd) v(vdd)

* PHASORS
let tt = time - time[0]
let vrf = v(rfp) - v(rfn)
let vin = v(xdut.cpip) - v(xdut.cpin)
let w = 2*pi*fbb
let ain = 2*sqrt(mean(vin*cos(w*tt))^2 + mean(vin*sin(w*tt))^2)
let wu = 2*pi*(flo + fbb)
let wl = 2*pi*(flo - fbb)
let au = 2*sqrt(mean(vrf*cos(wu*tt))^2 + mean(vrf*sin(wu*tt))^2)
let al = 2*sqrt(mean(vrf*cos(wl*tt))^2 + mean(vrf*sin(wl*tt))^2)
let pw = -mean(i(vdd)*v(vdd)) * 1e3
set wr_singlescale
wrdata power_rf.txt vrf vin
if au < 1e-6
  echo "power bench: no wanted sideband at the output"
  quit 1
end

* FIGURES
let gain = 20*log10(au/ain)
let img = 20*log10(al/au)
let vrms = ain/sqrt(2)
let share = dac_a
echo "power_mw = $&pw"
echo "gain_db = $&gain"
echo "image_dbc = $&img"
echo "vin_vrms = $&vrms"
echo "dac_share = $&share"
.endc
.end
