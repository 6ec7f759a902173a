kalmod cal: start-up offset calibration with the logic in the loop (row offset, transient part)
* offset_i_mv, offset_q_mv = mean of v(cp+) - v(cp-) over cal_meas; cal_err, code_i, code_q, cal_time_us;
* cm_i, cm_q = mean common mode there (V)
.param tclk=38.462n tramp=0.5u trel=0.8u

* COMPARATOR
* Instantiated first, so that it draws the same mismatch sample here as in the preamplifier deck
* (benches/cal/preamp.sp), where it stands alone: ngspice draws in netlist order.
xcmp cpip cpin cpqp cpqn selq swap strobe comp vdd 0 comparator

* SUPPLY AND BIAS RAMP
* Every source starts at 0, so the transient's initial point is the circuit unpowered, with every node
* at 0 V. vdd, the bias current and the bench's 0.42 V return ramp over tramp, and rst_n is released
* at trel, once the paths have settled. The run has no uic, because ngspice 45 with XSPICE devices
* stops at the initial timepoint with uic ("Timestep too small"); its initial point at zero supply
* is the same all-zero state.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
ib vdd ibias pwl(0 0 {tramp} 10u)
cib ibias 0 0.5p                                ; the bias source's own output capacitance
xbias ibias vcm ib_fi ib_fq ib_ti ib_tq ib_mx vdd 0 bias
rmx ib_mx 0 50k
vret ret 0 pwl(0 0 {tramp} 0.42)
vsel2 sel2 0 0
vsel1 sel1 0 pwl(0 0 {tramp} {vdd})
vsel0 sel0 0 0

* BENCH DAC
* 100 uA per side at mid-scale, flowing from t = 0 before the filter's input sinks have bias; only
* its compliance to vdd limits it. Ro and Co return to ret.
bdip ret iinp_i i = 100u*tanh(max(v(vdd)-v(iinp_i), 0)/0.1)
bdin ret iinn_i i = 100u*tanh(max(v(vdd)-v(iinn_i), 0)/0.1)
bdqp ret iinp_q i = 100u*tanh(max(v(vdd)-v(iinp_q), 0)/0.1)
bdqn ret iinn_q i = 100u*tanh(max(v(vdd)-v(iinn_q), 0)/0.1)
rdip iinp_i ret 50k
rdin iinn_i ret 50k
rdqp iinp_q ret 50k
rdqn iinn_q ret 50k
cdip iinp_i ret 0.5p
cdin iinn_i ret 0.5p
cdqp iinp_q ret 0.5p
cdqn iinn_q ret 0.5p

* I PATH
xfi iinp_i iinn_i a3ip a3in nx7ip nx7in nx20ip nx20in nx50ip nx50in sel2 sel1 sel0 vcm ib_fi vdd 0 tilpf
xpi a3ip a3in nx7ip nx7in nx20ip nx20in nx50ip nx50in cpip cpin sel2 sel1 sel0 vdd 0 pole
xti ti7 ti6 ti5 ti4 ti3 ti2 ti1 ti0 iinp_i iinn_i ib_ti vdd 0 trim_idac

* Q PATH
xfq iinp_q iinn_q a3qp a3qn nx7qp nx7qn nx20qp nx20qn nx50qp nx50qn sel2 sel1 sel0 vcm ib_fq vdd 0 tilpf
xpq a3qp a3qn nx7qp nx7qn nx20qp nx20qn nx50qp nx50qn cpqp cpqn sel2 sel1 sel0 vdd 0 pole
xtq tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0 iinp_q iinn_q ib_tq vdd 0 trim_idac

* LOGIC
* kalmod_cal in Icarus through d_cosim, with a d_osc clock at 26 MHz so that clk_cal puts no analog
* breakpoint of its own. Its compiled image kalmod_cosim.vvp is made by the command in the run folder.
vclkc clkc 0 0.5
aclk clkc d_clk clkosc
.model clkosc d_osc(cntl_array=[0 1] freq_array=[26e6 26e6] duty_cycle=0.5 init_phase=180 rise_delay=10p fall_delay=10p)
vrst rst_n 0 pwl(0 0 {trel} 0 {trel+0.1n} {vdd})
vcs cal_start 0 0
aadc [rst_n cal_start comp] [d_rst d_cs d_comp] adcb
.model adcb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
acal [d_clk d_rst d_cs d_comp] [dti7 dti6 dti5 dti4 dti3 dti2 dti1 dti0 dtq7 dtq6 dtq5 dtq4 dtq3 dtq2 dtq1 dtq0
+ d_selq d_swap d_strobe d_en d_meas d_done d_err] kalcal
* The logic's outputs follow clk_cal by 0.3 ns, not 10 ps, so that the step that restarts after the
* edge's breakpoint lands on them and is not cut into a train of picosecond steps.
.model kalcal d_cosim(simulation="ivlng" sim_args=["kalmod_cosim.vvp"] delay=300p)
adac [dti7 dti6 dti5 dti4 dti3 dti2 dti1 dti0 dtq7 dtq6 dtq5 dtq4 dtq3 dtq2 dtq1 dtq0
+ d_selq d_swap d_strobe d_en d_meas d_done d_err]
+ [ti7r ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq7r tq6 tq5 tq4 tq3 tq2 tq1 tq0 selq swap strobe en cal_meas cal_done cal_err] dacb
* The bridges switch in 0.1 ns, as the logic's own gates would; 1 ns edges cost 18 % more iterations
* for the same codes and residuals within 1 uV (design notes K27).
.model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=0.1n t_fall=0.1n)

* The reset code 128 holds the two MSBs high during the ramp: they follow the supply, as logic on
* vdd would, and not the bridge's fixed level.
bti7 ti7 0 v = min(v(ti7r), v(vdd))
btq7 tq7 0 v = min(v(tq7r), v(vdd))
.csparam vhalf={vdd/2}

* d_cosim cannot step Icarus back, so a rejected analog step that had carried the logic past a clk_cal
* edge ends the run ("time reversal"). A breakpoint at every rising edge, at exactly d_osc's k/26 MHz,
* lands the analog solution on the edge (bench only, a sawtooth into 1 kohm).
vbrk brk 0 pwl(0 0 {1/26e6} 1 r=0)
rbrk brk 0 1k

* ACCURACY
* Trapezoidal integration at reltol 1e-3 with steps up to 6 ns decides right with the preamplifier
* ahead of the latch (bench cmpth, at most 0.033 mV from the reference), in 28 % fewer iterations than
* Gear with 1 ns edges (design notes K27). xtrtol = 7 keeps ngspice's usual truncation tolerance,
* which XSPICE would otherwise cut to 1. Steps of 5 ns with no breakpoints made d_cosim report "time
* reversal"; the edge breakpoints above prevent it. The command repeats a run stopped that way at 3 ns
* and reltol 5e-4, then with Gear at reltol 1e-4.
.option method=trap reltol=1e-3 xtrtol=7 itl4=50

* Every node voltage is kept, so that the command can hand the final state to the noise deck as
* its nodesets.
.save allv
.control
set num_threads=1
* cal_done rises at 6.04 us with the command's N_END and N_MEAS
tran 3n 6.1u 0 6n
let vh = vhalf

* MEASUREMENTS
* A failed measure keeps the value it had, so each starts from a sentinel.
let t_rel = -1
let t_m1 = -1
let t_m2 = -1
let t_done = -1
let err_v = -1
meas tran t_rel when v(rst_n)=$&vh rise=1
meas tran t_m1 when v(cal_meas)=$&vh rise=1
meas tran t_m2 when v(cal_meas)=$&vh fall=1
meas tran t_done when v(cal_done)=$&vh rise=1
if t_done gt 0
  meas tran err_v find v(cal_err) at=t_done
  let cal_err = err_v gt vh
  let cal_time_us = (t_done - t_rel)*1e6
  echo "cal_err = $&cal_err"
  echo "cal_time_us = $&cal_time_us"
end
if t_m1 gt 0 and t_m2 gt t_m1 + 100n and t_done gt 0
  let vdi = v(cpip) - v(cpin)
  let vdq = v(cpqp) - v(cpqn)
  meas tran oi avg vdi from=$&t_m1 to=$&t_m2
  meas tran oq avg vdq from=$&t_m1 to=$&t_m2
  let vci = (v(cpip) + v(cpin))/2
  let vcq = (v(cpqp) + v(cpqn))/2
  meas tran cm_i avg vci from=$&t_m1 to=$&t_m2
  meas tran cm_q avg vcq from=$&t_m1 to=$&t_m2
  let tmid = (t_m1 + t_m2)/2
  meas tran b7 find v(ti7) at=$&tmid
  meas tran b6 find v(ti6) at=$&tmid
  meas tran b5 find v(ti5) at=$&tmid
  meas tran b4 find v(ti4) at=$&tmid
  meas tran b3 find v(ti3) at=$&tmid
  meas tran b2 find v(ti2) at=$&tmid
  meas tran b1 find v(ti1) at=$&tmid
  meas tran b0 find v(ti0) at=$&tmid
  let code_i = 128*(b7 gt vh) + 64*(b6 gt vh) + 32*(b5 gt vh) + 16*(b4 gt vh) + 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
  meas tran c7 find v(tq7) at=$&tmid
  meas tran c6 find v(tq6) at=$&tmid
  meas tran c5 find v(tq5) at=$&tmid
  meas tran c4 find v(tq4) at=$&tmid
  meas tran c3 find v(tq3) at=$&tmid
  meas tran c2 find v(tq2) at=$&tmid
  meas tran c1 find v(tq1) at=$&tmid
  meas tran c0 find v(tq0) at=$&tmid
  let code_q = 128*(c7 gt vh) + 64*(c6 gt vh) + 32*(c5 gt vh) + 16*(c4 gt vh) + 8*(c3 gt vh) + 4*(c2 gt vh) + 2*(c1 gt vh) + (c0 gt vh)
  let offset_i_mv = oi*1e3
  let offset_q_mv = oq*1e3
  echo "code_i = $&code_i"
  echo "code_q = $&code_q"
  echo "offset_i_mv = $&offset_i_mv"
  echo "offset_q_mv = $&offset_q_mv"
end

* TRACE
* The paths' differential voltage and both codes at every time point, for the datasheet's plot
let vdi_t = v(cpip) - v(cpin)
let vdq_t = v(cpqp) - v(cpqn)
let code_i_t = 128*(v(ti7) gt vh) + 64*(v(ti6) gt vh) + 32*(v(ti5) gt vh) + 16*(v(ti4) gt vh) + 8*(v(ti3) gt vh) + 4*(v(ti2) gt vh) + 2*(v(ti1) gt vh) + (v(ti0) gt vh)
let code_q_t = 128*(v(tq7) gt vh) + 64*(v(tq6) gt vh) + 32*(v(tq5) gt vh) + 16*(v(tq4) gt vh) + 8*(v(tq3) gt vh) + 4*(v(tq2) gt vh) + 2*(v(tq1) gt vh) + (v(tq0) gt vh)
set wr_singlescale
wrdata cal_trace.txt vdi_t vdq_t code_i_t code_q_t
write state.raw
.endc
.end
