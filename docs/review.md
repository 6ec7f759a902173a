# kalmod — review table

The findings of the design review of the plan (R1–R10), the cases of the second review of the plan
(S1–S4, found by reading the plan and the specification, nothing simulated), and the project's own later
findings (F1 on). Each names the test or run that answers it and its status. Figures quoted here come
from the sign-off run named in the README's results table unless another run is named.

| id | finding | answered by | status |
|---|---|---|---|
| R1 | SP sat outside any strong loop, so its resistance set IM3 | tilpf takes C3_x and RF_x from nx_x through SFc_x / SFr_x at the virtual-ground ends, so SP sits inside A3's own loop; rows im3 (every corner, 50 MHz pole) and pm_filter (7/20/50 MHz, including the loop through SF and RF) | answered: im3 met at every corner (worst −60.1 dBc, slow_hot); pm_filter ≥ 69.8°. A3's loop gain at 6 MHz is 14–24 dB, below the plan's 30 dB (design notes B10) |
| R2 | the running mixer's load was left out of the pole and the benches | benches/lib/mixer_port.sp (noiseless VCCS pairs between I and Q) in cnr, im3, pm, swing7, startup; CP and RP sized with G; ssb prints k; pm prints each setting's loaded −3 dB frequency (f3db_mhz) | answered, with F1 open: the benches use k = 1 while ssb measures k above 1 |
| R3 | switch headroom and A3's swing at slow_cold | SP as 0.3 µm transmission gates (|VGS|, |VGD| ≤ vdd); the R_SP table in the design notes (bench rsp at slow_cold); project row a3_window_7mhz (bench swing7) at every corner; the comparator's mux and swap switches as long-channel transmission gates; im3 at slow_cold | answered at slow_cold: swing7 margin +18.2 mV, R_SP ≤ 9.6 Ω over the swing, im3 −63.9 dBc; the cal bench mostly gives no figure at slow_cold (F6), and A3 clips at slow_hot (S2) |
| R4 | the trim range missed the comparator's offset and resistor corners | 8-bit trim DAC, 7-bit search on even codes (±89.6 mV), unit current from an rppd replica of R1; cal_err when a pass ends at a range end; the logic bench ramps path and comparator offsets to ±75 mV and drives both range ends; the cal bench prints cal_err | answered in the logic bench; the cal bench gave cal_err 0 and at most 0.68 mV on the 56 of 100 runs that ran (row offset pending: F6) |
| R5 | swap-and-average added the two truncation errors | final code c1 + c2 + 1; the logic bench checks that the residual over the ramp is centred and within one final LSB; the planted fault no_half_lsb (the +1 taken out) must fail the logic row | answered: logic bench failures = 0; the planted fault gave failures and was caught (CI run R1, check faults passed) |
| R6 | "LO stopped" did not switch the mixer off | mixer en clamps the gate bias and the gates to vss, and logen holds its phases low and resets its divider; ssb prints vgs_max_v over the whole run including the LO start, held by a goal ≤ 1.5 V; the power bench starts the LO inside its run | answered: vgs_max_v ≤ 1.344 V at every corner (project row mixer_vgs_max and its goal) |
| R7 | calibration ended with no settled read point | the logic loads the final codes, holds en low for N cycles, raises cal_meas, then sets en and cal_done (checked by the logic bench); the cal bench averages V(CP) only in the cal_meas window | answered |
| R8 | the CNR formula was 3 dB pessimistic | cnr.sp: CNR = 10·log10(S(48 MHz) / (2·0.25²)), S at the I path's 1 pF load with both paths in the deck, stated beside the measure; it prints s48_v2_hz with the figure | answered |
| R9 | the whole-path tone at 14 MHz was out of band | the power bench uses a 3.5 MHz tone and prints dac_share; ssb drives the mixer input directly at 14 MHz | answered |
| R10 | the calibration bench did not fit CI | cal starts from a .op at DAC mid-scale with the mixer out, I and Q searched side by side, settle counts from the measured step response; README records the run time | not met: one cal run takes 161–212 s (budget 1.5 min) and CI run R1 took 411 core-minutes (budget 200) (design notes K13) |
| S1 | the offset row cannot see comparator noise or filter noise at the decision instant | — | still open: listed on signoff/pending (key offset_decision_noise) |
| S2 | A3 clips at the nominal level in the 7 MHz setting, and no bench drove that setting | CP 200 pF differential (400 pF a side) with RP 67.6 / 21.1 / 8.1 Ω, sized with the complex load G(1 + j) and the in-band roll-off; project row a3_window_7mhz (bench swing7: 0.25 Vrms, 3.5 MHz, 7 MHz setting) at every corner | still open (and listed): fixed at slow_cold (+18.2 mV), but A3 clips at slow_hot (−44.5 mV); signoff/pending row a3_window_7mhz |
| S3 | the IM3 bench's linear load hides the running mixer's distortion | ssb prints overlap_ps, the longest time two neighbouring switches conduct together at the input crests (±0.2 V, ±0.35 V); the phase-width budget is set at the switches' conduction threshold | partly: im3 with lo_mixer switching is not run (it takes ~20 minutes a corner); listed on signoff/pending (key im3_running_mixer) |
| S4 | no bench powered the circuit up, so a latched op-amp could ship | op-amp bleed currents so that a cut-off input pair cannot latch (design notes B2); project row startup_cm (bench startup: vdd and ibias ramp from zero with the DAC current flowing first) at every corner | partly: the ramp runs the filter alone, not the calibration after it; listed on signoff/pending (key startup_calibration) |
| F1 | the mixer port equivalent assumes k ≤ 1, but ssb measures k of 1.02 to 1.19 over the corners (the RF node carries more than 1 pF: wiring, switch overlap and channel charge) | ssb prints k | open: cnr, im3, pm and swing7 still use k = 1 |
| F2 | the plan's LO phase width (165–175 ps at half swing) cannot hold together with S3's rule (set at the switches' conduction threshold at the crests) | ssb prints the conduction windows and lo_width_ps | open: the width is set at the conduction threshold; the plan's half-swing figure is not met |
| F3 | the plan's CP (100 pF differential) and RP (166 / 45 / 17 Ω) clip A3 at slow_cold with the complex load | S2 | the design uses CP 200 pF differential, RP 67.6 / 21.1 / 8.1 Ω; the plan's budget of A3 (4 mW) is exceeded at 5.0 mW |
| F4 | the mixer's gate-bias replica returned 0.11–0.31 mA into vcm, a reference node | mixer and lo_mixer take a 10 µA ibias pin (bias branch ib_mx); ssb prints ivcm_ua (tens of pA at every corner) | fixed; the architecture's port table lacks the new pin (mixer: … rfp rfn ibias vdd vss; lo_mixer: … rfp rfn ibias vdd vss) |
| F5 | the cal bench at reltol 1e-3 misjudged the latch's decisions by up to ±30 mV (a 15 mV residual on seed 2 that looked like comparator memory) | cal at reltol 1e-4 (design notes K10) | fixed in the bench; it costs 160–190 s a run (K13) and leaves the CI run over 200 core-minutes |
| F6 | the cal bench's operating point fails at slow_cold (every seed) and for typ seed 3 | row offset | open: signoff/pending row offset (design notes K12) |
| F7 | the LO path forms its 25 % phases only to ~2.9 GHz at slow_hot (budget: 20 % margin over 2.8 GHz); gate edges 37 ps at typ (budget 35 ps) | scratch runs of logen at 2.9, 3.0 and 3.36 GHz; ssb prints edge_ps | open (design notes C12, C13); no row of the specification binds them |
