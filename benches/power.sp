kalmod power: the whole modulator, DAC to RF, LO on (row power; make sim)
* Both paths on transistors (tilpf, pole, trim DACs at mid-scale, comparator idle, bias, lo_mixer),
* 20 MHz pole, 2.8 GHz clock, a 3.5 MHz upper-sideband I/Q tone (I = cos, Q = -sin) from the bench
* DAC at 0.25 Vrms differential at the mixer input; 1 pF per RF side.
* power_mw  = vdd * mean supply current over one whole tone period after settling (the DAC and the
*             clock source are bench parts and are not counted)
* gain_db   = wanted sideband at 1.4035 GHz (rfp - rfn) against the I mixer input at 3.5 MHz
* image_dbc = 1.3965 GHz against the wanted; loft_dbc = 1.4 GHz against the wanted
* vin_vrms  = the I path's differential level at the mixer input (0.25 Vrms aimed for)
* dac_share = the DAC's peak signal current as a share of its full scale (R9: in-band tone)
.include cells/kalmod.spice
.include benches/lib/dac.sp
.param fbb=3.5e6 flo=1.4e9 dac_a=0.476
.param tper={1/fbb}
vdd vdd 0 {vdd}
vss vss 0 0
* the bench bias current comes from a supply of its own, so it is not counted in the power
vbb vbb 0 {vdd}
ib vbb ibias dc 10u
* DAC tones: the amplitude dac_a is the share of full scale that gives 0.25 Vrms at the mixer input
vctli ctli 0 sin(0 {dac_a} {fbb} 0 0 90)
vctlq ctlq 0 sin(0 {dac_a} {fbb} 0 0 180)
vret ret 0 0.42
xdaci iinp_i iinn_i ctli ret bench_dac
xdacq iinp_q iinn_q ctlq ret bench_dac
* Run plan: 0-150 ns the tone settles in the filter and pole with the LO stopped (en = 0, clock
* still), which the simulator crosses in long steps; at 150 ns the clock starts and en rises (the LO
* start is in the run); 170-455.7 ns is the read window: one whole tone period with the LO running.
.param tlo=150n
* 2.8 GHz differential clock, 20 ps edges, from tlo
vclkp clkp 0 pulse(0 {vdd} {tlo} 20p 20p {0.5/(2*flo)-20p} {1/(2*flo)})
vclkn clkn 0 pulse({vdd} 0 {tlo} 20p 20p {0.5/(2*flo)-20p} {1/(2*flo)})
ven en 0 pwl(0 0 {tlo} 0 {tlo+100p} {vdd})
* digital pins: trim codes at mid-scale (128), comparator idle, en from ven, 20 MHz pole
vhi hi 0 {vdd}
vlo lo 0 0
xdut iinp_i iinn_i iinp_q iinn_q clkp clkn rfp rfn ibias
+ hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo
+ lo lo lo comp en lo hi lo vdd vss kalmod
cl_p rfp 0 1p
cl_n rfn 0 1p
.csparam dac_a={dac_a}
.option reltol=1e-3 klu
.save v(rfp) v(rfn) v(xdut.cpip) v(xdut.cpin) i(vdd) v(vdd)
.control
set num_threads=1
* read one whole tone period (1.4 GHz = 400 x 3.5 MHz: every bin is exact), sampled every 20 ps
tran 20p 455.71n 170n 1n
if length(time) < 100
  echo "power bench: the transient did not run"
  quit 1
end
linearize v(rfp) v(rfn) v(xdut.cpip) v(xdut.cpin) i(vdd) v(vdd)
let tt = time - time[0]
let vrf = v(rfp) - v(rfn)
let vin = v(xdut.cpip) - v(xdut.cpin)
let w = 2*pi*3.5e6
let ci = mean(vin*cos(w*tt))
let si = mean(vin*sin(w*tt))
let ain = 2*sqrt(ci^2 + si^2)
let wu = 2*pi*(1.4e9 + 3.5e6)
let wl = 2*pi*(1.4e9 - 3.5e6)
let wc = 2*pi*1.4e9
let au = 2*sqrt(mean(vrf*cos(wu*tt))^2 + mean(vrf*sin(wu*tt))^2)
let al = 2*sqrt(mean(vrf*cos(wl*tt))^2 + mean(vrf*sin(wl*tt))^2)
let ac = 2*sqrt(mean(vrf*cos(wc*tt))^2 + mean(vrf*sin(wc*tt))^2)
let pw = -mean(i(vdd)*v(vdd)) * 1e3
if au < 1e-6
  echo "power bench: no wanted sideband at the output"
  quit 1
end
let gain = 20*log10(au/ain)
let img = 20*log10(al/au)
let loft = 20*log10(ac/au + 1e-12)
let vrms = ain/sqrt(2)
let share = dac_a
echo "power_mw = $&pw"
echo "gain_db = $&gain"
echo "image_dbc = $&img"
echo "loft_dbc = $&loft"
echo "vin_vrms = $&vrms"
echo "dac_share = $&share"
.endc
.end
