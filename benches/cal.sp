kalmod cal: start-up offset calibration with the logic in the loop (row offset)
* Both paths on transistors (tilpf + pole at the 20 MHz setting), both trim DACs, the comparator and
* the bias cell; the logic (rtl/kalmod_cal.sv) runs in Icarus through d_cosim, between adc_bridge and
* dac_bridge. The mixer and LO generator are left out (en = 0 throughout the calibration); the
* bench DACs sit at mid-scale (100 uA per side, no signal). The transient starts from the .op with
* the logic in reset (trim codes 128); rst_n's release starts the calibration (architecture s. 3).
* offset_i_mv, offset_q_mv  mean of v(cp+) - v(cp-) of each path over the whole cal_meas window
*                           (final codes settled, en low; >= 100 ns; R7, R10), in mV
* offset_mv                 the larger absolute value of the two (row offset, limit 2.5 mV)
* cal_err                   1 when a search pass ended at a range end (R4); then no offset is printed
* cal_time_us               rst_n release to cal_done
* code_i, code_q            the final trim codes (for the notes)
* No offset figure is printed when the logic never opened a cal_meas window of >= 100 ns or
* flagged cal_err. The logic is compiled into the run folder by the deck itself (iverilog, in
* .control, before the transient): $ROOT is the project's root (signoff writes it in; by hand, export
* ROOT). Settle counts: kalmod_cosim's parameters, set here with -P (from the path's step response).
.include cells/tilpf.spice
.include cells/pole.spice
.include cells/trim_idac.spice
.include cells/comparator.spice
.include cells/bias.spice
.include benches/lib/dac.sp
.param tclk=38.462n trel=50n
vdd vdd 0 {vdd}
ib vdd ibias dc 10u
xbias ibias vcm ib_fi ib_fq ib_ti ib_tq ib_mx vdd 0 bias
* .op aid (bench only): the six op-amps' CMFB loops, coupled through vcm, stall ngspice's .op unless
* vcm is stiff there; an ideal copy of the bias cell's own vref holds vcm through a switch that opens
* at 5 ns, after which the cell's buffer holds it (a step of the buffer's offset, < 1 mV)
ehold vcmh 0 xbias.vref 0 1
shold vcm vcmh holdc 0 swhold
vholdc holdc 0 pwl(0 1 5n 1 5.1n 0)
.model swhold sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
* the mixer core is not in this bench: its 10 uA bias branch ends in a resistor
rmx ib_mx 0 50k
* bench DACs at mid-scale, Ro and Co returned to a quiet 0.42 V
vctl ctl 0 0
vret ret 0 0.42
xdaci iinp_i iinn_i ctl ret bench_dac
xdacq iinp_q iinn_q ctl ret bench_dac
* 20 MHz pole setting
vsel2 sel2 0 0
vsel1 sel1 0 {vdd}
vsel0 sel0 0 0
* I path
xfi iinp_i iinn_i a3ip a3in nx7ip nx7in nx20ip nx20in nx50ip nx50in sel2 sel1 sel0 vcm ib_fi vdd 0 tilpf
xpi a3ip a3in nx7ip nx7in nx20ip nx20in nx50ip nx50in cpip cpin sel2 sel1 sel0 vdd 0 pole
xti ti7 ti6 ti5 ti4 ti3 ti2 ti1 ti0 iinp_i iinn_i ib_ti vdd 0 trim_idac
* Q path
xfq iinp_q iinn_q a3qp a3qn nx7qp nx7qn nx20qp nx20qn nx50qp nx50qn sel2 sel1 sel0 vcm ib_fq vdd 0 tilpf
xpq a3qp a3qn nx7qp nx7qn nx20qp nx20qn nx50qp nx50qn cpqp cpqn sel2 sel1 sel0 vdd 0 pole
xtq tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0 iinp_q iinn_q ib_tq vdd 0 trim_idac
* comparator on the CP nodes of both paths
xcmp cpip cpin cpqp cpqn selq swap strobe comp vdd 0 comparator
* ---- the logic: clk_cal 26 MHz, reset released at trel ----
* clk_cal is made digital (d_osc): no analog breakpoints at its edges
vclkc clkc 0 0.5
aclk clkc d_clk clkosc
.model clkosc d_osc(cntl_array=[0 1] freq_array=[26e6 26e6] duty_cycle=0.5 init_phase=180 rise_delay=10p fall_delay=10p)
vrst rst_n 0 pwl(0 0 {trel} 0 {trel+0.1n} {vdd})
vcs cal_start 0 0
* .op aid: the SR latch's output is bistable at the .op, and a bridge reading it stalls XSPICE's
* event iteration; the bridge reads compr, held low until 5 ns, then comp through a closed switch
scomp compr comp compc 0 swcomp
vcompc compc 0 pwl(0 0 5n 0 5.1n 1)
rcompr compr 0 1meg
.model swcomp sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
aadc [rst_n cal_start compr] [d_rst d_cs d_comp] adcb
.model adcb adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
* one input vector {clk_cal, rst_n, cal_start, comp} and one output vector, first node = MSB
acal [d_clk d_rst d_cs d_comp] [dti7 dti6 dti5 dti4 dti3 dti2 dti1 dti0 dtq7 dtq6 dtq5 dtq4 dtq3 dtq2 dtq1 dtq0
+ d_selq d_swap d_strobe d_en d_meas d_done d_err] kalcal
.model kalcal d_cosim(simulation="ivlng" sim_args=["kalmod_cosim.vvp"] delay=10p)
adac [dti7 dti6 dti5 dti4 dti3 dti2 dti1 dti0 dtq7 dtq6 dtq5 dtq4 dtq3 dtq2 dtq1 dtq0
+ d_selq d_swap d_strobe d_en d_meas d_done d_err]
+ [ti7r ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq7r tq6 tq5 tq4 tq3 tq2 tq1 tq0 selq swap strobe en cal_meas cal_done cal_err] dacb
* d_cosim's outputs are 0 at the .op (the logic runs from the first time step): hold the two MSBs
* high until trel/2, so that the .op is at mid-scale (code 128, the logic's reset value) as well
bti7 ti7 0 v = time < {trel/2} ? {vdd} : v(ti7r)
btq7 tq7 0 v = time < {trel/2} ? {vdd} : v(tq7r)
.model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=1n t_fall=1n)
.csparam vhalf={vdd/2}
* d_cosim cannot step Icarus back: a rejected analog step that had carried the logic past a
* clk_cal edge ends the run ("time reversal"). A breakpoint at every rising edge, at exactly
* d_osc's k/26 MHz (bench only: a sawtooth into 1 kohm), lands the analog on the edge; a larger
* Newton iteration limit (itl4) makes a step cut for non-convergence rarer (not measured alone).
vbrk brk 0 pwl(0 0 {1/26e6} 1 r=0)
rbrk brk 0 1k
.option method=gear reltol=1e-4 xtrtol=7 itl4=50
* accuracy: the latch's decision sets the tolerance. The comparator alone (seed 2, inputs ramped
* across 80 strobes, 3 ns steps) flipped anywhere within +/-30 mV at reltol 1e-3, but at one
* threshold, -3.57 mV (I) / -3.13 mV (Q), at reltol 1e-4 and 3e-4, at 1e-3 with 50 ps steps, and at
* 1e-5 with 50 ps steps (the reference). In this bench 3e-4 and 2e-4 still misread decisions (typ
* seed 1: I 5.8 mV at 3e-4, Q -1.49 mV at 2e-4; 0.07 / -0.06 mV at 1e-4), so 1e-4.
* OPEN (cal2 report): at 1e-4 the .op diverges (NaN; gmin and source stepping fail) at typ seed 3,
* which converges at 2e-4; at slow_cold the .op fails at 1e-3 too, with or without mismatch.
* The filter: a 44 mV trim step read >= 250 ns after it is within 0.05 mV of the 1e-5 / 1 ns
* reference with 5 ns steps at 1e-3. 3 ns steps: with 5 ns a rejected step after a clock event
* made d_cosim report "time reversal". xtrtol=7 keeps ngspice's usual truncation tolerance,
* which XSPICE would otherwise cut to 1 (7x more steps)
.save v(cpip) v(cpin) v(cpqp) v(cpqn) v(rst_n) v(cal_meas) v(cal_done) v(cal_err) v(strobe) v(en)
+ v(ti7) v(ti6) v(ti5) v(ti4) v(ti3) v(ti2) v(ti1) v(ti0) v(tq7) v(tq6) v(tq5) v(tq4) v(tq3) v(tq2) v(tq1) v(tq0)
.control
set num_threads=1
shell iverilog -g2012 -P kalmod_cosim.N_SETTLE=7 -P kalmod_cosim.N_SETTLE_LSB=5 -P kalmod_cosim.N_END=10 -P kalmod_cosim.N_MEAS=4 -o kalmod_cosim.vvp $ROOT/rtl/kalmod_cal.sv $ROOT/rtl/kalmod_cosim.sv
tran 3n 5.5u
let vh = vhalf
* sentinels: a failed measure keeps the value it had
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
  if cal_err lt 0.5
    let vdi = v(cpip) - v(cpin)
    let vdq = v(cpqp) - v(cpqn)
    meas tran oi avg vdi from=$&t_m1 to=$&t_m2
    meas tran oq avg vdq from=$&t_m1 to=$&t_m2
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
    let offset_mv = max(abs(offset_i_mv), abs(offset_q_mv))
    echo "code_i = $&code_i"
    echo "code_q = $&code_q"
    echo "offset_i_mv = $&offset_i_mv"
    echo "offset_q_mv = $&offset_q_mv"
    echo "offset_mv = $&offset_mv"
  end
end
.endc
.end
