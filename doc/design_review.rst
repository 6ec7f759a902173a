kalmod design review table
==========================

Each finding of the design reviews of the plan is listed with its failing case, its severity, the fix
or the reason for none, and the test or run that covers it. R1 to R10 come from the review of the
first plan, R11 to R15 from the review of the plan for the second step of work, M1 to M10 from the review
of the real-number model's plan (doc/model.md) before the model was written. S1 to S4 are the cases
of the second review of the plan (found by reading the plan and the specification, nothing simulated),
and F1 on are findings of our own work. Severity is *high* where a limit of the specification fails,
*medium* where a budget of the plan or a project row fails, and *low* otherwise.

Figures name their run. CI runs R2 to R5 are clean-clone runs of `bash .ci/run` (see the README and
design notes N5, N8). Design runs are `signoff sim` of one bench at one corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - SP outside any strong loop: im3 near -37 dBc at slow_cold (50 MHz pole)
     - high
     - C3_x and RF_x taken from nx_x through SF switches at the virtual-ground ends, so SP sits inside
       A3's own loop
     - rows im3 and pm_filter at every corner (CI run R2); A3's loop gain at 6 MHz is below the
       plan's 30 dB (design notes B10)
   * - R2
     - the running mixer's load missing from the pole and the benches
     - high
     - mixer port equivalent in cnr, im3, pm, swing7 and startup; CP and RP sized with G
     - ssb prints k; pm prints each setting's loaded -3 dB frequency (f3db_mhz)
   * - R3
     - switch headroom and A3's swing at slow_cold
     - high
     - SP as 0.3 um transmission gates; comparator switches as long-channel transmission gates
     - R_SP table in the design notes (bench rsp at slow_cold); row a3_window_7mhz; im3 and cal at
       slow_cold
   * - R4
     - the trim range missed the comparator's offset and resistor corners
     - high
     - 8-bit trim DAC, 7-bit search on even codes, unit current from an rppd replica of R1, cal_err
     - logic bench over a ramp of path and comparator offsets to +/-75 mV and both range ends; cal
       prints cal_err
   * - R5
     - swap-and-average added the two truncation errors
     - high
     - final code c1 + c2 + 1
     - logic bench (residual centred within one final LSB); planted fault no_half_lsb
   * - R6
     - "LO stopped" left the mixer half on
     - high
     - en clamps the gate bias and the gates to vss; logen holds its phases low
     - row mixer_vgs_max (ssb.vgs_max_v <= 1.5 V over the whole run, LO start included)
   * - R7
     - calibration ended with no settled read point
     - high
     - final codes loaded, en held low, cal_meas raised, then en and cal_done
     - logic bench checks the order; cal reads only in the cal_meas window
   * - R8
     - CNR formula 3 dB pessimistic
     - medium
     - CNR = 10 log10(S(48 MHz) / (2 x 0.25^2)) with both paths in the deck
     - row cnr_48m; cnr prints s48_v2_hz
   * - R9
     - whole-path tone at 14 MHz out of band
     - medium
     - whole-path benches use in-band tones; the 14 MHz rows drive the mixer input directly
     - power prints dac_share
   * - R10
     - the calibration bench did not fit CI
     - high
     - I and Q searched side by side, settle counts from the step response
     - superseded by R11 and R12
   * - R11
     - the second step's sign-off run at the first cut's rates: about 350 core-minutes before the
       other benches (cal about 130 s a run, the whole modulator about 21 minutes a corner)
     - high
     - a cal run from a power-up ramp with trapezoidal integration and 0.1 ns bridge edges, 47 s alone
       and about 70 s with seven runs beside it (notes K27); ssb and power read half a tone period
       with a clock that puts no breakpoint on the run (N7), power about 6 minutes a corner
     - README records the run's wall time, core-minutes and longest single run: with the extracted
       core CI runs R3 and R4 took 317 and 344 core-minutes and 53 and 49 minutes; after the cuts of
       design notes K27 and N7, CI run R5 took 184 core-minutes and 25.4 minutes on 8 cores, within
       the plan's 240 and 30 (N8)
   * - R12
     - the latch alone moved its threshold by up to +/-30 mV at reltol 1e-3
     - high
     - a two-stage preamplifier (gain 50-137 over the corners, design notes K14) ahead of the latch,
       recovering within one clk_cal cycle
     - project row cmp_threshold (bench cmpth: threshold at the cal bench's tolerance against Gear at
       reltol 1e-5 with 50 ps steps, within 0.1 mV, every corner; 0.033 mV worst in CI run R5)
   * - R13
     - the decision noise needs a DC point that the calibration circuit does not have
     - high
     - cal is a command bench: the paths' noise at the final codes on a second circuit with bench
       sources on the digital pins, whose DC point Newton finds from the cal transient's final state
       (F16), and the preamplifier alone at its balance point
     - cal prints noise_mv_rms and offset_mv = abs(residual) + 3 sigma / sqrt(2) at every corner and
       seed (row offset)
   * - R14
     - A3 clips at the 7 MHz setting at slow_hot because RP is rsil
     - medium
     - RP in rppd; vcm = 0.05 vdd + 20 uA (Ra || Rb), 0.44-0.45 V at the slow corners (design notes B14)
     - project row a3_window_7mhz at every corner; im3 at the 50 MHz setting
   * - R15
     - the LO's frequency margin at slow_hot is smaller than extraction will add
     - medium
     - estimated wire loads on logen's internal nets; logen reworked to form its phases from 3.08 GHz
     - project row lo_margin (bench lo_margin) at every corner on the extraction (met in CI runs R3,
       R4 and R5, the last with the 7.3 kohm mixer resistor; design notes C35 to C37)
   * - S1
     - the offset row could not see comparator or filter noise at the decision instant
     - high
     - as R13
     - row offset with the decision noise added
   * - S2
     - A3 clipped at the nominal level in the 7 MHz setting
     - medium
     - CP 200 pF differential with RP re-derived; then R14
     - project row a3_window_7mhz
   * - S3
     - the IM3 bench's linear load hides the running mixer's distortion
     - medium
     - the phase width is set at the switches' conduction threshold at the input crests, so that no
       two neighbouring switches conduct at once
     - ssb prints overlap_ps; im3 with lo_mixer switching is not run (about 20 minutes a corner) and
       stays on signoff/pending (im3_running_mixer) for the model's long records
   * - S4
     - no bench powered the circuit up, so a latched op-amp or a stalled calibration could ship
     - high
     - op-amp bleed currents; the calibration starts from a supply and bias ramp with the DAC current
       flowing first
     - project row startup_cm; the cal bench (row offset) at every corner and seed
   * - F1
     - the mixer port equivalent assumed k <= 1, while ssb measures k of 1.02 to 1.19
     - low
     - the benches use k = 1.2, and cnr, where a lighter load filters the noise least, 1.02; runs at
       both ends move no row (design notes B15)
     - swing7, im3, cnr and pm at their worst corners with k = 1.2 and 1.02
   * - F2
     - the plan's phase width (165-175 ps at half swing) cannot hold together with S3's rule
     - low
     - the width is set at the conduction threshold
     - ssb prints the conduction windows and lo_width_ps
   * - F3
     - the plan's CP and RP clip A3 at slow_cold with the complex load
     - medium
     - CP 200 pF differential (400 pF a side); A3 exceeds its 4 mW share at 5.0 mW (design notes B10)
     - rows a3_window_7mhz, im3
   * - F4
     - the mixer's gate-bias replica returned 0.11-0.31 mA into vcm
     - medium
     - mixer and lo_mixer take a 10 uA ibias pin from the bias cell
     - ssb prints ivcm_ua
   * - F5
     - the cal bench at reltol 1e-3 misjudged the latch's decisions
     - high
     - superseded by the preamplifier (R12): the cal bench runs at reltol 1e-3
     - row cmp_threshold; row offset
   * - F6
     - the cal bench's operating point failed at slow_cold and for typ seed 3
     - high
     - the transient starts from the unpowered circuit and a supply ramp, with no operating point
     - row offset at every corner and seed
   * - F7
     - the LO path formed its phases only to about 2.9 GHz at slow_hot, with 37 ps gate edges
       (design notes C12, C13)
     - medium
     - as R15
     - project row lo_margin; ssb prints edge_ps
   * - F8
     - the mixer's gate-bias loop had 43-45 degrees with en low, the calibration state (design
       notes C21)
     - medium
     - a compensating resistor (4.2 kohm, now 7.3 kohm for the drawn core, design notes C39) puts
       the zero in the left half-plane (3.3 kohm left 48.9 degrees at slow_cold)
     - row pm_aux (bench loops, en low); en high is on signoff/pending (mixer_bias_loop_en_high)
   * - F9
     - an ideal bench current into the bias cell's NMOS diode left a node with almost no capacitance
       (timestep too small at fast_hot seed 1 of the cal bench)
     - low
     - the cal bench gives its 10 uA source an output capacitance of 0.5 pF; the bias cell is unchanged
     - row offset at every corner and seed
   * - F10
     - the LO generator starts only on a running clock (no LO at the slow corners with the clock and en
       starting together)
     - low
     - none in the circuit: the clock must run before en rises (README, pins); the divider then starts
       at every en timing across a clock period
     - power and lo_margin raise en after the clock starts
   * - F11
     - the drawn wiring loads logen with 50-87 fF per net, and the extracted core divides by about 3
       (design notes C30)
     - high
     - logen drawn compactly (no device rings, one short track a net) and its latch and clocks about
       twice as wide (design notes C33 to C37): 33-37 fF on those nets
     - rows sideband_loss, image and image_mismatch and project row lo_margin on the extraction
       (signoff/kalmod.toml and signoff/lo_mixer.toml simulate it)
   * - F12
     - at crossings of the ranges (low-R passives at low supply, and the reverse) vcm leaves its window
       and A3 clips at the 7 MHz setting
     - medium
     - open: a vcm from a Vbe and a PTAT current held every crossing but broke the offset row at
       slow_cold seed 7 in CI run R4, and was not kept (design notes X3)
     - crossed-corner runs outside CI (design notes X1 to X3; pending key crossed_corners)
   * - F13
     - with en high and the clock still the whole modulator has no DC point that ngspice finds
     - low
     - bench loops runs the gate-bias loop in the calibration state; the cell alone covers en high
     - row pm_aux; pending key mixer_bias_loop_en_high
   * - F14
     - Magic writes every finger as a device of its own, so a transient of the extraction ran about
       four times slower than one of the merged netlist and read more gate capacitance than the kit's
       ng device (design notes C32)
     - medium
     - layout/lo_mixer_merge.py merges parallel fingers and keeps every wiring capacitor; signoff
       matches the merged netlist against the schematic before the benches simulate it
     - input cases merge_good, merge_garbled, merge_twice, merge_missing; lvs and pex of both
       configurations
   * - F15
     - the whole modulator's nodesets named the core's nets by hierarchy, so on the flat extraction
       the operating point fell back to a transient one (design notes P7)
     - medium
     - every guess inside the core in both spellings
     - power and loops on the extraction at every corner, where signoff notes any transient
       operating point (none in CI runs R3 and R4)
   * - F16
     - the cal bench's noise deck took the transient's last point as its operating point, which was
       not yet the DC point (vcm 0.27 V against 0.43 V; design notes K24)
     - medium
     - Newton from nodesets at the cal transient's final state; the noise reads up to 7 % higher
     - row offset at every corner and seed (noise_mv_rms)
   * - F17
     - the documents left the core's netlist form and clock drive unstated; a per-finger netlist or a
       kit inv_8 through 50 ohm stops the LO at the slow corners
     - medium
     - the datasheet and README state both conditions
     - none: documents only
   * - F18
     - pm inferred CMFB loops from vcm, missing R1's path and the trim DACs; A1 had 39 deg at slow_cold
     - high
     - break at cmc by double injection; trim return 22.4 uA (design notes B16)
     - row pm_cmfb (CI run R8)
   * - M1
     - the mixer's load couples I and Q, so a real first-order pole per path misses the sidebands: at
       8.75 MHz with the 20 MHz pole the upper sideband lies 0.18 dB (typ) and 0.30 dB (slow_hot)
       under the I-only response (reviewer's scratch run pathfit, quadrature .ac with the port
       equivalent)
     - high
     - the model's pole takes I and Q together, with R, C per setting and k from the core transient
     - row model_gain at every corner: 0.016 to 0.091 dB in CI run R6
   * - M2
     - a fit of a real pole, a complex pair and the pole from 100 kHz to 200 MHz misses 8.75 MHz by
       0.46 dB (typ) and 0.75 to 3.3 dB (slow_hot): the path's phase passes -360 degrees by 50 MHz
     - high
     - a magnitude fit up to 30 MHz (0.01 dB at typ, 0.02 dB at slow_hot in the reviewer's fit), and no
       figure when the fit misses the sweep by more than 0.05 dB at the tone
     - model/fit.py gives no parameters past 0.05 dB; 0.003 to 0.020 dB at the five corners (design
       runs, notes E6), and every fit passed in CI run R6
   * - M3
     - the planted trim fault as first planned (a replica of half the length) doubles the LSB instead
       of halving it, so the range case still calibrates and the fault goes uncaught
     - high
     - the replica at twice its length: the LSB halves and the trim spans about +/-44 mV
     - [[fault]] trim_replica_long on row model_range: caught in CI run R6 (14.3 to 16.0 mV in the
       design run before it)
   * - M4
     - the model bench with a transistor reference and block runs costs 40 to 62 core-minutes, and a
       fault on a model row would rerun all of it: 310 to 354 core-minutes against 280
     - high
     - the range row on its own short bench (no transistor transient), the fault aimed there, and the
       reference read for gain only over a short window
     - open: CI run R6 took 278 core-minutes (within 280) and 39.9 minutes (over 35; design notes N9);
       the fault reruns modelrange only
   * - M5
     - a memoryless third-order term from a .dc sweep predicts IM3 of -51.1 to -64.7 dBc at slow_hot
       against -57.1 dBc from the im3 transient, so aclr_dbc would be uncertain by about 7 dB
     - medium
     - the term from a short two-tone transient at in-band tones
     - aclr_dbc in the model bench (a two-tone block run at 4 and 6 MHz, 20 MHz pole); at slow_cold the
       two products are lopsided and the figure reads pessimistic (design notes E9)
   * - M6
     - the long records' offset spreads had no block run behind them, and the comparator's offset was
       all after the swap (0.59 mV of it stays after the swap, design notes K10)
     - medium
     - mismatch samples of the path at code 128 and of the comparator's threshold normal and swapped in
       make model-cal
     - open: make model-cal is not built yet (pending key model_long_records)
   * - M7
     - the trim as a static voltage at the mixer input loses the path's settling, so N_SETTLE would
       have no effect in the model
     - medium
     - the trim as a current at the TIA input through the path model
     - the model's trim is a current at the TIA input through its filter (input cases model_cal_known
       and model_cal_ahead); offset_mv of bench model in CI run R6
   * - M8
     - with a path offset of 75 mV any comparator offset above 9.6 mV fails the range case with no
       fault (trim span -90.0 / +88.6 mV at typ, -86.0 / +84.6 mV at slow_cold, mixer off, reviewer's
       scratch run trimlsb)
     - low
     - the case as the budget splits it, path +/-52 mV and comparator +/-23 mV in all four sign pairs;
       the trim's .dc with the mixer off
     - project row model_range at every corner: 0.02 to 0.72 mV in CI run R6
   * - M9
     - the preamplifier's noise alone leaves out about half of the decision noise (design notes K20)
     - low
     - .noise of the paths and the preamplifier at code 128
     - model/blocks/trim_noise.sp runs the paths' and the preamplifier's noise at code 128; sigma_n
       0.196 to 0.304 mV over the corners (design runs)
   * - M10
     - IM3 with the running mixer on the extracted whole path needs about 70 minutes for 4 and 5 MHz
       tones, not 20
     - low
     - 8 and 10 MHz tones (0.5 us common period)
     - open: not run yet (pending key im3_running_mixer)
