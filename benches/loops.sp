kalmod loops: phase margin of every feedback amplifier outside the filter (row pm_aux)
* Each loop is a follower, so its loop gain comes from the closed-loop ratio H of output to reference:
* T = H / (1 - H). aux_pm_deg is the least margin of the vcm buffer, the mixer's gate-bias loop and the
* two trim DACs' current loops.
.include cells/kalmod.spice
.include benches/lib/dac.sp
.include benches/lib/kalmod_nodeset.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ib vbb ibias dc 10u

* INJECTION
* AC current into the vcm buffer's reference (vcm then drives the mixer's bias loop) and into each
* trim DAC's reference
ivref 0 xdut.xbias.vref dc 0 ac 0
ivri 0 xdut.xti.vr dc 0 ac 0
ivrq 0 xdut.xtq.vr dc 0 ac 0

* BENCH DAC AT MID-SCALE
vctl ctl 0 0
vret ret 0 0.42
xdaci iinp_i iinn_i ctl ret bench_dac
xdacq iinp_q iinn_q ctl ret bench_dac

* DIGITAL PINS
* Trim codes 128, comparator idle, 20 MHz pole, clock still and en low as in the calibration. With en
* high and the clock still, the whole modulator has no DC point that ngspice finds (logen's latches), so
* the gate-bias loop is run here in the calibration state only.
vhi hi 0 {vdd}
vlo lo 0 0
ven en 0 0
xdut iinp_i iinn_i iinp_q iinn_q lo hi rfp rfn ibias
+ hi lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo
+ lo lo lo comp en lo hi lo vdd 0 kalmod
clp rfp 0 1p
cln rfn 0 1p


* KNOWN-ANSWER LOOP
* A follower of A = 1000 / ((1 + s/2pi 1 kHz)(1 + s/2pi 1 MHz)), apart from the IP, whose margin is
* 51.90 deg; the measurement below must read it within 0.5 deg before any figure is printed.
vkin kin 0 dc 0 ac 1
ekd kd 0 kin kout 1
gk1 0 k1 kd 0 1m
rk1 k1 0 1meg
ck1 k1 0 159.155p
gk2 0 kout k1 0 1m
rk2 kout 0 1k
ck2 kout 0 159.155p

.control
set num_threads=1
set bad = 0

* STATE CHECK
* Results are kept in shell variables, which live across the plots of the analyses below.
op
let vc = v(xdut.vcm)
let cme = vector(6)
let cme[0] = abs((v(xdut.xfi.a1p) + v(xdut.xfi.a1n))/2 - vc)
let cme[1] = abs((v(xdut.xfi.a2p) + v(xdut.xfi.a2n))/2 - vc)
let cme[2] = abs((v(xdut.a3ip) + v(xdut.a3in))/2 - vc)
let cme[3] = abs((v(xdut.xfq.a1p) + v(xdut.xfq.a1n))/2 - vc)
let cme[4] = abs((v(xdut.xfq.a2p) + v(xdut.xfq.a2n))/2 - vc)
let cme[5] = abs((v(xdut.a3qp) + v(xdut.a3qn))/2 - vc)
let cm_err_mv = vecmax(cme)*1e3
set vcm_v = "$&vc"
set cm_err_mv = "$&cm_err_mv"
if cm_err_mv > 50
  echo "loops: an op-amp output common mode is $&cm_err_mv mV off vcm at the operating point"
  set bad = 1
end
if abs(v(xdut.xcore.xmx_vfb) - vc) > 0.02
  echo "loops: the mixer bias loop is not settled"
  set bad = 1
end
if abs(v(xdut.xti.vfb) - v(xdut.xti.vr)) > 0.01 or abs(v(xdut.xtq.vfb) - v(xdut.xtq.vr)) > 0.01
  echo "loops: a trim DAC loop is not settled"
  set bad = 1
end
if vc < 0.38 or vc > 0.47
  echo "loops: vcm at $&vc V"
  set bad = 1
end

* AC RUNS
* One reference excited at a time. H = output / reference and T = H / (1 - H); each crossing of
* |T| = 1 gives a margin of 180 + phase(T), interpolated in log |T|, and the least is kept. Loops: 5 the
* known answer, 0 the vcm buffer (vcm over vref), 1 and 2 the trim DACs (vfb over vr), 4 the mixer's gate
* bias (vfb over vcm) with en low, the calibration state, in which the mixer's bias keeps running.
* The core is simulated as its extraction, a flat subcircuit, so its inner nets are named xmx_vfb.
foreach k 5 0 1 2 4
  alter @ivref[acmag] = 0
  alter @ivri[acmag] = 0
  alter @ivrq[acmag] = 0
  if $k = 1
    alter @ivri[acmag] = 1u
  end
  if $k = 2
    alter @ivrq[acmag] = 1u
  end
  if $k = 0 or $k = 4
    alter @ivref[acmag] = 1u
  end
  ac dec 40 10k 3g
  if $k = 0
    let hh = v(xdut.vcm)/v(xdut.xbias.vref)
  end
  if $k = 1
    let hh = v(xdut.xti.vfb)/v(xdut.xti.vr)
  end
  if $k = 2
    let hh = v(xdut.xtq.vfb)/v(xdut.xtq.vr)
  end
  if $k = 5
    let hh = v(kout)/v(kin)
  end
  if $k = 4
    let hh = v(xdut.xcore.xmx_vfb)/v(xdut.vcm)
  end
  let tt = hh/(1 - hh)
  let mag = abs(tt)
  let ph = 180/pi*cph(tt)
  let n = length(mag)
  let pm = 1e9
  let ncross = 0
  let ii = 1
  while ii < n
    if mag[ii-1] >= 1 and mag[ii] < 1
      let ncross = ncross + 1
      let fr = ln(mag[ii-1])/(ln(mag[ii-1]) - ln(mag[ii]))
      let dp = ph[ii] - ph[ii-1]
      let dp = dp - 360*floor((dp + 180)/360)
      let pr = ph[ii-1] + fr*dp + 180
      let pr = pr - 360*floor((pr + 180)/360)
      if pr < pm
        let pm = pr
      end
    end
    let ii = ii + 1
  end
  let t0 = mag[0]
  if ncross = 0 or t0 < 10
    echo "loops: loop $k has no crossing of |T| = 1 (|T| at 10 kHz: $&t0)"
    set bad = 1
  end
  set pm_$k = "$&pm"
end

* FIGURES
if abs($pm_5 - 51.90) > 0.5
  echo "loops: the known-answer loop reads $pm_5 deg, not 51.90"
  set bad = 1
end
if $bad = 0
  let mixer = $pm_4
  let least = mixer
  if $pm_0 < least
    let least = $pm_0
  end
  if $pm_1 < least
    let least = $pm_1
  end
  if $pm_2 < least
    let least = $pm_2
  end
  echo "vcm_v = $vcm_v"
  echo "cm_err_mv = $cm_err_mv"
  echo "buffer_pm_deg = $pm_0"
  echo "mixer_bias_pm_deg = $&mixer"
  echo "trim_i_pm_deg = $pm_1"
  echo "trim_q_pm_deg = $pm_2"
  echo "aux_pm_deg = $&least"
else
  echo "loops: a check failed, no figures"
end
.endc
.end
