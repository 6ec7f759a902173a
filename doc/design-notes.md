# kalmod — design notes

One entry per design failure met on the way: the symptom (with the run that showed it), its cause and
its fix. Attempts at a row that stays unmet are recorded here too, with their runs and figures, as the
specification's owner needs three of them before a row may be declared out of reach.

## Whole modulator (power bench)

**P1. The whole-modulator transient took over 25 minutes.** Run: `signoff sim signoff/kalmod.toml
power --corner typ` with a 5 ps step, Gear and reltol 1e-4, 571 ns: stopped by its 25-minute limit.
Cause: about 470 PSP devices at ~10 ms an iteration, and a 2.8 GHz clock whose edges hold the step near
2-7 ps; a 10 ns slice cost 150 s with Gear and reltol 1e-4, 45 s with trapezoidal and reltol 1e-3, 38 s
with KLU added (slices in build/lead/exp, not committed). Fix: reltol 1e-3 with KLU, and the LO started
at 150 ns: the tone settles in the filter with the clock still (long steps), the LO starts (its start is
in the run), and one whole tone period is read from 170 ns. The run then took 21.5 minutes at typ.

**P2. The top-level operating point does not converge.** Run: the same. ngspice's gmin and source
stepping fail on the whole modulator and it falls back to a transient operating point. The power bench
starts the clock late, so the logic-level nodes settle before it counts; the comparator's latch, whose
state a transient operating point leaves undefined, is idle there. Open: the cal bench holds vcm and the
comparator output at the operating point by bench aids that release at 5 ns (its deck says so).

**P3. The power bench ran 21.5 minutes at typ.** Cause: one 3.5 MHz period (286 ns) with the LO running.
Fix: an in-band 8.75 MHz tone (1.4 GHz is 160 periods, so the bins are exact), with dac_a = 0.573 from an .ac
ratio of 1.204 between 3.5 and 8.75 MHz at typ. The LO now runs for 146 ns instead of 306 ns, and the design runs
took 152-291 s at the five corners (`signoff sim signoff/kalmod.toml power --corner C`, 2026-12-20).

**P4. The whole modulator's operating point failed (answer to P2).** Even the filter and bias alone failed gmin
and source stepping at slow_cold, and cnr fell back to a transient operating point. An exact nodeset taken from a
converged state converged at once, so the guesses were the problem: constant guesses lay too far from the
slow_cold state, the trim DACs, comparator and core carried none, and the I path started at its tone crest. Fix:
guesses in opamp, tilpf and bias that follow vdd, benches/lib/kalmod_nodeset.sp for the other blocks, and a tone
that starts under a 40 ns raised-cosine envelope. Every filter bench now converges at all five corners with no
stepping, and pm with guesses on its replicas' probed outputs takes 31-36 s a corner instead of 110-120 s.

**P5. The LO did not start at the slow corners in the power bench.** Gain read -107 dB (slow_cold) and -109 dB
(slow_hot) with the clock and en starting together. Cause: logen starts only on a running clock. Fix in the bench:
en rises 2 ns after the clock starts, as in the product, where the LO clock runs before the calibration ends.
After the keeper change of C22 the divider starts at every en timing across one clock period (lo_margin decks at
both slow corners).

**P6. The image read 10 dB high with a 150 ns settle.** Runs at typ: -44.0 dBc with the LO from 150 ns, -54.3
from 300 ns, -57.5 from 400 ns (logen changed between these runs too). Fix: the LO starts at 400 ns, which costs
little because the steps are long before it. We have not shown that -57.5 dBc is fully settled; a short settle
only makes the image look worse.

**P7. The whole modulator's operating point fell back to a transient one on the extracted core.** Run: power at
typ on the extraction, where ngspice printed that gmin and source stepping failed and "Transient op started".
Cause: benches/lib/kalmod_nodeset.sp named the core's nets by hierarchy (xdut.xcore.xlo.a), and the
extraction's nets are flat (xlo_a). The names that both netlists share (lo0-lo3) are not enough: with them alone
the schematic also fell back at typ, slow_cold and slow_hot. Fix: every guess inside the core in both spellings.
ngspice ignores the spelling that a netlist lacks with a warning a net (74 lines in power and loops). The
operating point then converges with no stepping at all five corners on the schematic and at typ on the
extraction.

**P8. power takes 620-700 s of CPU a corner on a loaded machine, against the plan's 8 minutes.** Almost all of
it is the 146 ns with the LO on, at about 7.7 ps a step. Tried and not kept: fits over a half or three quarters
of the tone period (gain within 0.005 dB, but the image 4-15 dB off, because the output also holds C-IM3 and
start-up leftovers at flo +/- 2 and 4 fbb at -55 to -70 dBc), and a clock without breakpoints (11 % less time,
image moved by 3.3 dB). A shorter settle is not shown settled while the mixer's gate bias still slews. Open.

## Baseband path (first cut: opamp, tilpf, pole; benches pm, im3, cnr, swing7, startup, rsp)

Figures in this section come from the helpers' design runs on 2026-12-19 (`signoff sim` of one bench at one corner with a scratch configuration, and scratch decks, kept under build/ and not committed) unless a run is named.

**B1. Op-amp common-mode offset of +37 mV** (open-loop test deck). Cause: half of the first stage's
load was mirrored from a diode at another drain voltage, with unequal finger widths (ratio 6.5, not 5).
Fix: equal finger widths and the whole load under the CMFB: +3 to +11 mV.

**B2. Latched op-amp at the operating point.** The first tilpf DC run took 2.5 minutes (gmin and source
stepping failed); a later pm run came up with every output at 1.18 V. Cause: the input common mode
follows the outputs up through R1 and cuts off the PMOS pair, and the fixed load then holds the first
stage low. Fix: a bleed current into the first-stage outputs, with the whole load under CMFB. With a
10 uA bleed and the /3 sense the operating point still found the latch at slow_cold (every common mode
at 0.70 V); 20 uA holds, but /4 latched again at the slow corners, so the margin is narrow. The startup
bench (second review, case 4) runs the power-up ramp at every corner (project row startup_cm).

**B3. CMFB phase margin of 3, 4 and -14 degrees at typ.** Cause: the CMFB mirror pole near 27 MHz
(L = 2 um loads). Fix: L = 1 um loads, twice the error-amplifier current, 1 pF lead capacitors and the
sensed common mode attenuated toward vcm: 47 -> 66 degrees. A first try at 2.5 uA/um in the error pair
starved its tail (-13 mV common-mode error at slow_cold) and was taken back to 0.6 uA/um.

**B4. R_SP of 62 ohm at 0.55 V at slow_cold.** Cause: a 0.13 um transmission gate is weak at mid-rail.
Fix: L = 0.3 um (lower NMOS threshold), 1600/2400 um (NMOS/PMOS): 9.6 ohm at the worst level (R3 table
below).

**B5. A3 clipped at the 7 MHz setting at slow_cold** (second review, case 2). With CP = 250 pF
differential and 0.13 um SP, swing7 at slow_cold read a window margin of -13 mV. Cause: the SP drop
(~35 mV) and A3's common mode 26 mV low, on top of the complex load G(1 + j). Fix: B3 and B4 (+30 mV),
then the CP trade of B6: +18 mV at typ and slow_cold.

**B6. IM3 of -56.2 dBc at slow_cold and -55.5 dBc at slow_hot** with CP = 500 pF a side and A3 at size
4. Cause: A3's load current (~3.7 mA peak) through SP and its own output stage. Fix: CP = 200 pF
differential (400 pF a side) with RP re-derived (67.6 / 21.1 / 8.1 ohm), SP50 twice as wide, A3 at size
5: -60.1 dBc at slow_hot (limit -55, target -62: target missed).

**B7. SF switches at 275 ohm at slow_cold** (20 um / 0.13 um, 7 % of RF). Fix: 80 um / 0.3 um, ~40 ohm.

**B8. A 50 um single-finger PMOS conducted 1 uA instead of ~25 uA at typ**, and the bleed built from it
let the operating point find the latched state. Fix: fingers of 20 um at most.

**B9. Rt was 3.90 kohm at typ** from the op-amps' finite gain. Fix: R1 2.5 % longer: 4.00 kohm.

**B10. A3's loop gain at 6 MHz is 14-24 dB, not the plan's 30 dB.** 400 pF a side through 8-68 ohm
caps it; halving A3's Miller capacitor gained 2.6 dB and cost common-mode margin (39 degrees). Not
fixed; im3 is met at every corner regardless. A3 draws ~5.0 mW against its 4 mW share (six op-amps
14.2 mW, within 15).

**B11. A3 clips at the 7 MHz setting at slow_hot** (second review, case 2; project row a3_window_7mhz).
Run: `signoff sim signoff/kalmod.toml swing7 --corner slow_hot`: a3 from 0.106 to 0.750 V, window margin
-44.5 mV (+18.2 at typ and slow_cold, +57.7 at fast_cold, +15.1 at fast_hot). Cause: at slow_hot the
high resistors and capacitors pull the 7 MHz setting's loaded pole down (f3db 4.7 MHz against 6.9 at
typ), so a3 must swing 0.64 V peak to peak for 0.25 Vrms at the mixer input, more than the 0.63 V
window, and A3's output common mode is not centred in it. Attempt 1 at this corner (the CP and RP of B5
and B6); open. Next: a larger CP with a lower RP7 (traded against im3 at the 50 MHz setting, B6), or
RP7 and CP corner trimming.

**B12. The cnr bench's mixer switch was a stand-in.** It was w = 20 um, ng = 10, with its gate at vcm +
0.9 V, set before the mixer existed. The mixer's switch is w = 48 um, ng = 24, and ssb puts its gate
high at 1.41-1.52 V. Fix: the bench now uses the mixer's size, with the gate at vcm + 1.0 V = 1.42 V
(the low end of that range). CNR went from -160.8 to -161.3 dBc/Hz worst, fast_cold (CI run R1 against
run R1b, `signoff sim signoff/kalmod.toml cnr --corner C` at the five corners). Still a stand-in: the
gate level is a fixed DC level, not the running LO.

**B13. vcm oscillated after power-up at slow_cold.** A 2.5 us ramp deck showed vcm swinging 0.06-0.54 V with a
period of about 1 us. Cause: the unselected C3_x and RF_x were tied to vcm, which put 8 x 4 kohm per path from
vcm to A3's outputs (through RP), and 32 pF, on the vcm buffer. Fix: the ties go to their own nx_x. CNR at
fast_cold moved from -161.3 to -162.8 dBc/Hz in the same set of changes, not isolated.

**B14. A3's 7 MHz window at both slow corners (row a3_window_7mhz, attempts 2 to 4 after B11).** With RP in rppd
(74.9 ohm at slow_hot against 96 ohm in rsil) and k = 1.2 the margin was -19.9 mV at slow_hot and -22.5 mV at
slow_cold (attempt 2), because vcm sat at 0.41-0.415 V and A3 was not centred in its window. Attempt 3, vcm = 0.1
vdd + 10 uA x 31 kohm (0.443 V at slow_hot), read +6.6 mV there. Attempt 4, vcm = 0.05 vdd + 20 uA x 18.5 kohm,
rises to 0.44-0.45 V at the slow corners and falls to 0.415 V at the fast ones: +15.7 mV at slow_hot, +9.7 at
slow_cold, +25.0 at typ, +29.3 at fast_cold, +25.1 at fast_hot. Cost: im3 at slow_hot went from -60.1 to
-57.1 dBc.

**B15. Load factor k.** ssb measures k = 1.02-1.19 (F1). The benches use k = 1.2, except cnr, which uses 1.02,
where the lighter load filters the noise least. From k = 1.2 to 1.02 at each row's worst corner: swing7 at
slow_hot +15.7 to +26.1 mV, im3 at slow_hot -57.1 to -58.6 dBc, cnr at fast_cold -162.78 to -162.77 dBc/Hz, pm at
slow_hot 71.7/62.1 to 71.5/62.1 deg. No row moves across its limit.

**B16. A1's CMFB loop had 39 deg at slow_cold, and the pm bench did not see it.** The pm bench took each
CMFB loop as T = H / (1 - H), H from vcm to the output common mode. That is the loop gain only if vcm
enters at the CMFB amplifier alone; it also reaches A1's outputs through A2's common mode and R2, and
the path through R1 is inside the loop. The bench also left out the trim DACs on the TIA inputs. It
read 53.9 deg at worst (fast_cold, CI run R6). The bench now breaks each of the six op-amps' CMFB loops
at a probe between the CMFB diode (cmc) and the loads' gates (cmg), by double injection, with the trim
DACs at code 128. On the R6 circuit it read A1 39.3 deg at slow_cold at every pole setting (A2 57.4,
A3 51.2-52.3; typ 60.7 for A1), design runs of `signoff sim signoff/kalmod.toml pm`. Cause: A1's inputs
sat at 0.493 V at slow_cold (its outputs 0.460 V; the trim DAC's net +2.8 uA per side and the DAC's and
sinks' errors flow through R1), which left A1's PMOS tail 0.094 V. A rise of the output common mode
reaches the inputs through R1, cuts the tail current and raises the outputs further. A trial with an
ideal extra sink on each TIA input read A1 56.5 deg with 10 uA and 60.3 deg with 20 uA. Fix: the trim
DAC's common-mode return sinks 256 units (22.4 uA) per side instead of 96 (8.4 uA), so the TIA inputs
see -11.2 uA per side at every code: A1's inputs at 0.433 V and its tail at 0.150 V at slow_cold, A1
58.3 deg. The least CMFB margin is now A3's, 51.1 deg at slow_cold and 50 MHz (all 15 corner and
setting runs 51.1 to 57.5 deg). A1's return ratio at 10 kHz stays negative (-3.0 before, -14 after):
with the loads' gates held, the input common-mode path through R1 has a gain above one even with the
tail in saturation, so T starts at 180 deg; the closed loop settles (a 2 mV step at cmc: 6 % overshoot
for A1, 20 % for A3 at slow_cold, 50 MHz). The trim DACs' noise, added to a copy of the cnr deck at
fast_hot, moves CNR from -160.835 to -160.831 (old return) and -160.830 dBc/Hz (new); the cnr bench
carries no trim DAC. The finding's A3 figure of 47.2-49.6 deg with the trim DACs was not reproduced:
this bench reads A3 at 51.1-52.3 deg at slow_cold with them, before the fix and after. The bench's
17 .ac runs fell back to gmin stepping at the hot corners (3.5 minutes a run) until the path nodes
beyond A3 got guesses near vcm; a run now takes about 26 s alone.

R_SP of the selected SP7 at slow_cold against the nx level (bench rsp, `signoff sim signoff/kalmod.toml
rsp --corner slow_cold`, first cut): 0.10 V 0.68 ohm, 0.20 V 0.85, 0.30 V 1.15, 0.40 V 1.79, 0.45 V
2.43, 0.50 V 3.58, 0.55 V 5.64, 0.60 V 8.55, 0.65 V 9.56, 0.70 V 7.46, 0.80 V 4.40 (rsp_max_ohm 9.56;
3.68 at typ).

## LO generator and mixer core (first cut, ssb bench)

Figures in this section come from the helpers' design runs on 2026-12-19 (`signoff sim` of one bench at one corner with a scratch configuration, and scratch decks, kept under build/ and not committed) unless a run is named.

**C1. Divider stuck at its DC point.** slow_hot: the g2 gate peaked at 0.51 V and lo2 was missing.
Cause: with both clocks low the symmetric latch ring sits on its metastable point and a symmetric
simulation never leaves it. Fix: en = 0 stops both clocks and resets the divider (a = b = 0), so the
start state is defined.

**C2. A shared clock tail joined the latch's two sides.** Both outputs locked high and lo0/lo2 pulsed
every clock cycle. Cause: one tail device joins m and mb whenever d and db are both high. Fix: one clock
device a side.

**C3. Slow latch outputs.** slow_hot: divider periods of 1.1-1.4 ns and 235 ps clock-to-output one way.
Cause: weak keeper and small output buffers into ~40 fF. Fix: output buffers, larger keepers and data
devices. (A latch with clocked PMOS pull-ups was tried and reverted: half transparent with both clocks
low, it locked with both outputs low.)

**C4. Pulse narrowing followed the corner.** Phases 137 ps at typ but 91 ps at slow_hot, loss 6.7 dB and
image -39.9 dBc there. Cause: skewed inverters with a weak PMOS and slow input ramps set the width by
the NMOS/PMOS ratio of the corner. Fix: balanced chain; the phase clock is NAND2(clk, clk delayed by two
gates).

**C5. Slow gate edges.** 62 ps at typ in the first cut. Fix: larger predrivers and drivers: 37 ps typ,
53 ps slow (budget 35 ps: still over, with the core at 7.1 mW against its 7 mW budget).

**C6. Replica starved at slow_cold.** Loss 6.87 dB, image -38.7 dBc, gate high only 1.24 V. Cause: the
bias divider took more current than the mirror gave at 1.08 V and -40 C. Fix: 30x mirror, 9 kohm
divider, ratio retrimmed to 0.58. (A fully tracking bias, vb = vcm + Vgs_rep - I Ra, was tried and
reverted: no headroom at slow_cold, and vb rose at fast_hot until neighbouring phases overlapped by
458 ps.)

**C7. Divider reset too weak.** A 1 um reset device lost to the 3 um keeper: 0.9 mA static in logen with
en = 0, and no reset. Fix: 6 um reset device.

**C8. Gate bias settled slowly.** 5 kohm gate resistors and a 12 kohm divider gave ~20 ns. Fix: 4 kohm
gate resistors and a stiffer divider.

**C9. The mixer's replica loaded vcm.** The gate-bias replica returned 0.11 mA (typ) to 0.31 mA
(fast_hot) into vcm, which the bias cell makes as a reference of tens of uA. Fix: the replica moves onto
the bias cell's 10 uA branch ib_mx through an ibias pin on mixer and lo_mixer (second cut).

## LO generator and mixer core (second cut)

Figures in this section come from the helpers' design runs on 2026-12-19 (`signoff sim` of one bench at one corner with a scratch configuration, and scratch decks, kept under build/ and not committed) unless a run is named.

**C10. Bias settling inside the ssb read window.** The first runs of the new gate bias read image
-44.1 dBc, overlap 1.9 ps and loss 1.18 dB at typ (image -50.5 dBc at fast_hot). Cause: en also switched
the bias off, and its OTA slewed 5 uA into a 1 pF Miller capacitor; after en rose, vb overshot to 0.79 V
at 70 ns and settled only by ~150 ns, inside the 60-131 ns read window, so the drifting gain leaked the
wanted tone into the image bin. Fix: the bias runs while en = 0 (only vb is clamped to vss), with a
20 uA tail and a 0.5 pF Miller capacitor: vb settles in ~30 ns; image back to -72.8 dBc at typ.

**C11. Replica current density.** At 0.67 uA/um (180 um wide) vb sat only 19 mV above the conduction
level at slow_hot against 46 mV at typ (DC sweep): the switches would barely conduct at the +0.35 V
crest there. Fix: 3 uA/um (40 um wide) flattens it over the corners.

**C12. LO frequency margin at slow_hot: 3.6-7 %, budget 20 %.** The divider divides at 3.36 GHz, but the
25 % phases do not form above ~2.9 GHz (runts of 0.88 V at 3.0 GHz). Cause: the two-gate pulse-shortening
delay grows 1.66x at slow_hot (80.7 ps against 48.5 ps at typ), leaving a 116 ps shortened clock at
2.8 GHz. Two attempts, neither adopted (scratch decks, not committed): a current-starved NAND (the
shortened clock got narrower, 94 ps: the three-device stack at ss and 1.08 V set the delay, not the
current); an RC delay (2.1 kohm rppd with 25 fF MIM), which at slow_hot swung only 0.19-0.72 V and never
switched the next inverter, because the driving gate's own resistance added to R. Open: a shortening
delay nearly constant over the corners. The budget is the plan's; no row of the specification binds it.

**C13. Gate edges 37.3 ps at typ and 54 ps at the slow corners (budget 35 ps).** Faster edges cost power,
which is at 6.93 mW against the core's 7 mW. Open.

## Calibration (first cut, cal and logic benches)

Figures in this section come from the helpers' design runs on 2026-12-19 (`signoff sim` of one bench at one corner with a scratch configuration, and scratch decks, kept under build/ and not committed) unless a run is named.

**K1. Trim DAC loop error.** The DAC's reference loop sat 40 mV (typ) to 190 mV (fast_hot) above its
target, so the current per code came out 21-117 % high. Cause: the OTA's output-side input device went
into triode driving the array gate at ~0.66 V. Fix: the OTA drives an NMOS stage into a small PMOS diode
inside the loop; the array's diode is a copy outside it.

**K2. Trim DAC zero error.** -130 nA (0.75 LSB) at code 128 and 11 % DNL near mid-scale. Cause:
narrow-width mismatch between 0.5 um unit fingers and 8 um fingers. Fix: every bit uses equal 0.5 um
fingers (ng = 2^k).

**K3. Comparator kickback and memory.** The tail step kicked the inputs +360 mV in common mode, and a
wrong decision came at -2 mV at fast_cold; the NOR SR latch's state-dependent load biased the latch.
Fix: 0.5 pF hold capacitors, a smaller input pair, 1-2 kohm switches, equal buffers before a NAND SR
latch.

**K4. The comparator's floating tail stalled the operating point** of paths + trim DACs + comparator
(each pair alone converged). Fix: a reset NMOS on the tail.

**K5. vcm dragged by the op-amps.** A 21 kohm vcm read 0.55-0.57 V in the whole bench; 2.1 kohm read
0.455 V and its operating point failed. Cause: the op-amps' CMFB returns its error current (~13 uA in
all) into vcm. Fix: vcm is buffered in the bias cell.

**K6. Cal bench run time.** First runs 5-6 minutes. Cause: XSPICE cuts trtol to 1, 100 ps bridge edges,
an analog clock. Fix: xtrtol = 7, reltol 1e-3, a d_osc digital clock, 1 ns bridge edges, 3 ns maximum
step: ~100 s a run, still over the 75 s that the CI budget leaves (second cut). Checked against a
reltol 1e-5, 1 ns reference: within 0.05 mV at >= 250 ns after a 44 mV step.

**K7. `>` inside an ngspice `let` is a file redirect** ("ambiguous output redirect"), and cal_err was
silently wrong. Fix: `gt` / `lt`.

**K8. The operating point was not at mid-scale.** d_cosim's outputs are all 0 at the operating point, so
the trim codes were 0 (-90 mV), which also did not converge. Fix: bench sources hold the two MSBs high
until the reset is released.

**K9. d_cosim "time reversal"** with 5 ns steps (a rejected analog step after a clock event); signoff
voids such a run. Fix: 3 ns maximum step.

**K10. Seed 2 missed the offset row by far.** Run: `signoff sim signoff/dev_cal.toml cal --corner typ
--samples 2`: seed 1 0.14 mV, seed 2 I 15.27 mV and Q -7.75 mV (limit 2.5). The comparator's decision
threshold was +22 / +8 mV (normal / swapped) for I and +11 / -27 mV for Q: most of the error did not
flip with the swap, and Q's decisions followed the I decision before them. Cause (second cut): the
simulator, not the circuit. At reltol 1e-3 ngspice misjudged the latch's decision by up to +/-30 mV: a
comparator-only deck (seed 2, inputs ramped over 80 strobes with the cal bench's strobe and selq
pattern) flipped anywhere within +/-30 mV at reltol 1e-3 and 3 ns steps, and gave one clean threshold at
reltol 1e-4, at 1e-3 with 50 ps steps, and at the 1e-5 / 50 ps reference (-3.57 / -3.13 mV normal,
+2.39 / +2.82 mV swapped for I / Q; what the swap leaves, -0.59 / -0.16 mV, comes from the mux
switches and hold capacitors before it). In the whole bench 3e-4 and 2e-4 still misread decisions (typ
seed 1: I 5.78 mV at 3e-4, Q -1.49 mV at 2e-4). Fix: reltol 1e-4 in the cal bench: typ seeds 1, 2, 4
read 0.074, 0.097, 0.200 mV and fast_hot seeds 1, 2 read 0.121, 0.188 mV (scratch runs of
`signoff sim ... cal --samples 4` and `--samples 2`, cal_err 0 in each).

**K11. d_cosim "time reversal" at reltol 1e-4.** Typ seed 1 hit it twice. Fix: a bench-only breakpoint
source at every rising clock edge, with exactly the 26 MHz clock's period (a period of 38.462 ns drifted
off the digital clock's edges and left one reversal), and itl4 = 50: none in seven runs since.

**K12. The cal bench's operating point fails at slow_cold and for typ seed 3.** In CI run R1 (commit
fb8d052, all 100 runs of the offset row) it failed for 44 runs: 18 of 20 seeds at slow_cold, 19 at
slow_hot, 7 at typ, none at the fast corners. In the scratch runs before it: at slow_cold both seeds,
and the nominal circuit too, fail gmin and source stepping (at reltol 1e-3 as well; ngspice names the
bridge output that drives selq); typ seed 3 fails at reltol 1e-4 (it converges at 2e-4) and falls into a
transient operating point that does not end within the bench's time. Tried without effect: itl1 500,
gmin 1e-10, 100 gmin steps, vntol 1e-5, rshunt 1e12, a nodeset on the SR latch. Open: the offset row is
pending; a two-pass start (operating point at a looser tolerance, saved and loaded as the transient's
start) is the next try.

**K13. The cal run costs 160-190 s, not the 75 s that the CI budget leaves.** reltol 1e-4 costs 1.6-1.9x
the first cut's 100 s; ~70 % of the time points sit at the ~100 clock and strobe events. A larger
maximum step with the edge breakpoints aborted (5 and 10 ns). The settle counts were kept (the step
response leaves 0.07 and 0.13 mV of settling error at N_SETTLE 7 and N_SETTLE_LSB 5). Open: with 100
cal runs the sign-off run exceeds 200 core-minutes; a comparator with a preamplifier before the latch
(a larger signal at the decision, which a looser tolerance resolves) is the next try.

## LO generator and core (third cut, for the 3.08 GHz margin, and the first layout)

Figures in this section come from design runs of 2026-12-20 (`signoff sim` of one bench at one corner with a
scratch configuration that adds the bench, kept under build/ and not committed) unless a run is named.

**C14. The divider's select changed inside the phase window at 3.08 GHz.** At slow_hot, bb changed 230-290 ps
after ckn rose, inside the next 162 ps clkp half period, so the phase NAND glitched; the first cut's shortening
delay had partly hidden this. Cause: the latch's rising node was pulled up only by the 3 um keeper. Fix: a
clocked-inverter latch whose PMOS clock is taken from the clock NAND's own output (ckpb). With en = 0 both latches
are then opaque, which avoids the failure of C3. Keepers are now 1 um and the reset 2 um.

**C15. The short pulse died in the six-gate chain.** With the old chain, wire loads and the new latch, the gates
reached only 0.67 V under the level needed at slow_hot. Cause: the 93 ps shortened clock passed six gates. Fix:
the phases are cut from full-width clocks and the start is delayed at the final NAND2 (y and yd), so only that
gate and the driver carry the short pulse.

**C16. Gate delays in the start delay (row lo_margin, attempt 1 at slow_cold).** With two inverters alone the
delay grew 1.6x at slow_hot and the phases did not form there (-0.03 V). Fix: part of the delay is an rppd-MIM RC
between the two inverters. lo_margin (high margin of the phases at 3.08 GHz): typ 0.169 V, slow_hot 0.039 V,
fast_cold 0.251 V, fast_hot 0.223 V, slow_cold -0.221 V (not met: the two inverters slow about 1.7x there).

**C17. Start-delay variants tried and not adopted.** The RC driven from the phase NAND (too weak at slow_cold,
-0.26 V); a shared delayed clock through a 3 kohm RC (stayed high at slow_cold); a second phase gate to drive the
RC (doubled the select load, and the divider stopped at slow_cold); the RC straight into the final NAND's gate
(its threshold set the delay: slow_hot overlapped by 11.9 ps, by 8.6 ps with a 24 um PMOS on that input, and
slow_cold missed by 46 mV); the old shortened clock into one large NAND2 (slow_hot -0.54 V).

**C18. The core draws 9.79 mW at typ against its 7 mW budget** (ssb core_mw; 12.4-12.7 mW at the fast corners).
The larger final NAND2, the delay path and the clocked-inverter latch add switched capacitance. A trimmed
version left 12 mV at slow_hot and overlapped by 6 ps at typ. Open.

**C19. LVS refuses the estimated wire loads** (cw_*) as ideal elements, so they go out of the schematic in the
change that makes LVS match.

**C20. Layout traps on this kit.** The generator joins gates only (conn_gates 1), not fingers. A single 0.13 um
finger's gate pad breaks M1.d, so the pads are widened in the script. Wells of separate devices need 3.5 um
(NW.b1, NBL.c). Generator vias on narrow devices break M2.b and M2.d, so they are off. The middle metals of a via
stack need 0.144 um2 (M3.d, M4.d). Magic writes the resistors without EXTBlock.

**C21. The mixer's gate-bias loop had 43-45 degrees with en low** (bench loops at typ: 45.2 degrees with en low,
65.7 with en high). With en low the replica is off and xmk sinks only the level-shift branch's 10 uA, so the
compensating zero (1.2 kohm, sized for 1/gm at 130 uA) no longer cancels the right-half-plane zero. Attempt 1:
3.3 kohm (rppd 1 x 12 um), 58-62 degrees over the corners for the mixer cell alone, but 48.9 degrees at slow_cold
in bench loops, where vcm comes from the bias cell. Fix: 4.4 kohm (rppd 1 x 16 um), a zero well in the left
half-plane: bench loops reads 54.8 (slow_cold) to 68.3 degrees with en low (`signoff sim signoff/kalmod.toml
loops`, five corners), and the mixer cell alone (scratch deck, T = H / (1 - H) as in bench loops) reads about
71-78 degrees with en high. With en high and the clock still the whole modulator has no DC point that ngspice
finds (logen's latches; a second core with en high in the same deck lost the slow_cold point altogether), so the
en-high loop is not in bench loops.

**C22. The divider locked with q = qb = 1 once the wire loads left the schematic.** With the estimated cw_* loads
removed for LVS (C19), lo_margin read -0.652 V at slow_cold and -0.693 V at slow_hot, and the phase NANDs pulsed
on every clock cycle. Cause: the first clock after en rises is a runt. At slow_cold latch A's m reached only
0.5-0.7 V in it, and the 1 um keeper took about 150 ps to finish the write, so ab stayed high and latch B read
d = db = 1. The ring then held q = qb = 1 in both latches, a stable state of this dual-rail ring. Fix: keepers of
3 um PMOS and 1 um NMOS, which finish a half-done write within the hold phase. 2 um / 1 um keepers and a 4 um
enable inverter did not help. The divider now starts at every en timing across one clock period at both slow
corners. Resetting from the opposite state (en falling while m is high) was not simulated; the 2 um reset device
wins against the 3 um keeper at DC.

**C23. Start delay at slow_cold (row lo_margin, attempts 2 and 3).** At slow_cold vdd is barely Vtn + |Vtp|, and
every stage of the start path slowed about 1.5x, the RC too, because a balanced or PMOS-heavy inverter after it
switches only once its PMOS turns on. The window at zn had to stay under about 124 ps at typ and 104 ps at
slow_hot for the gap, and above about 90 ps at slow_cold for the high margin, yet the slow_cold window ran 17-21 ps
shorter than slow_hot's. Longer RCs (1.7 kohm) and PMOS-heavy inverters made slow_cold worse (-0.66 V). Attempt
2 (a larger delay chain) met every corner (slow_cold 0.122 V). Attempt 3, the design now: a short RC (0.40 kohm,
20 fF), NMOS-heavy inverters around it (12/4 and 16/12 um), xfd at 28 um so that the phase ends earlier at typ and
slow_hot, and a smaller y buffer and driver that let zn fall faster at slow_cold. lo_margin: typ 0.179 V,
slow_cold 0.127 V, slow_hot 0.110 V, fast_cold 0.252 V, fast_hot 0.222 V, all four phases ordered and apart
(gap at least 4.7 ps, fast_hot). With the old estimated wire loads put back (scratch decks) every corner still
holds (slow_cold 0.049 V, typ gap 2.7 ps). ssb still meets its rows (image -46.9 dBc at slow_hot, loss 1.35 dB at
typ, overlap 0).

**C24. The core draws 8.57 mW at typ against its 7 mW budget** (ssb core_mw, down from 9.79 mW; 10.9-11.2 mW at
the fast corners). Smaller phase-clock buffers (slow_cold -0.18 V) and a weaker delay chain (-0.08 V) lost the
row. A smaller coupling load or another structure would be needed. Open.

## LO generator and core (layout, first cut)

Figures in this section come from `signoff run signoff/lo_mixer.toml` and from scratch decks of the
extraction, 2026-12-20.

**C25. EXTBlock over the resistors' guard rings.** Copying each resistor's pSD into EXTBlock put the guard rings'
contacts under EXTBlock, which broke Rppd.c (878 errors) and Rhi.d (136). Fix: EXTBlock, and nSD for rhigh, drawn
over the resistor poly grown by 0.18 um (layout/lo_mixer_extblock.py).

**C26. 0.5 um fingers left no room for the drain and source bars.** With the generator's gate vias, their Metal2
endcaps came within 0.18 um of a 0.3 um bar (M2.b). Fix: 0.2 um bars, with vias moved 0.02 um outwards and the bars
ending 0.05 um past them (M2.c1).

**C27. A rail along the switch rings broke M1.e.** A Metal1 rail touching the rings made their lower edges wide
lines, 0.19 um from the gate bars. Fix: the rail runs 0.6 um below and meets each ring at its corners.

**C28. The divider locked with all four outputs high on the extraction.** ssb at typ found no gate edges on g0
and g2. enb ran from the clock row to both latch rows and carried 85 fF, so the 0.5/1 um inverter released the
reset 0.5 ns after the clocks started, and the half-reset latches went to m = mb = 0, a stable state of the ring.
The same loads lumped to ground on the schematic did not lock it. Fix: the reset devices lead both latch rows with
the en inverter beside them, which brings enb to 27 fF.

**C29. Coupling between complementary spines.** At a 1.2 um pitch a and ab coupled 32 fF. Fix: a 3 um spine pitch
and 0.6 um between channel tracks, which brings it to 18 fF.

**C30. sideband_loss is 30.4 dB on the extracted core (ssb, typ), 1.35 dB on the schematic** (image +11.9 dBc,
skew 99 ps, gate edges 253 ps, core 14.0 mW; `signoff run signoff/lo_mixer.toml`, 13 minutes). The extracted
wiring is 80-86 fF on a/b, about 50 fF on m/mb, 87 fF on ckps/ckns and 53-54 fF on y/zn, against the 2-8 fF
estimated, and the divider divides by about 3. Cause: one device a slot with 3.5 um gaps and channel tracks that
span whole rows. Open: a compact latch and phase-gate layout (abutted devices, local Metal1 and Metal2), or logen
sized for the drawn loads. Answered by C33 to C36 below.

**C31. Magic exits 0 when its Tcl script fails**, so make checks the log and the GDS itself.

The first layout was 78,387 um2 (347.0 x 225.9 um), DRC clean, LVS a match, with LO routes of 175.1 um each.
C30 is answered by the second cut below.

## LO generator and core (layout, second cut)

Figures in this section come from design runs of 2026-12-20 (`signoff sim` on the extraction through a scratch
configuration with lo_mixer's layout and extracted keys, and `make layout`, `make pex`) unless a run is named.

**C32. The extraction simulated about five times slower than the schematic.** Magic writes every finger as a
device of its own (1147 fingers in lo_mixer against 148 devices once merged) and gives one finger of a net all of
that net's junction area (738 um2 on a dummy). Fix: layout/lo_mixer_merge.py merges parallel fingers (same model,
gate, bulk, length and channel nets) into one device with the summed width, ng the finger count and each
finger's areas and perimeters added on the nets they belong to, and copies every other line, so all wiring
capacitance stays. `make extract` writes it, and both configurations simulate and match it (their extracted key).
The same ssb deck at typ on the final layout took 728 s of CPU on Magic's netlist and 186 s on the merged one
(design runs, machine shared). The two also read differently: 1.67 against 1.41 dB of loss and 12.95 against
10.92 mW of core power. The kit's PSP model gives a finger written as a device of its own more gate and drain
capacitance than the same finger inside an ng device: 16.8 against 13.6 fF of gate and 9.7 against 8.1 fF of
drain capacitance at 1 GHz for the nine 2 um fingers of latch A's a buffer (a scratch deck of the two netlists'
lines, same junction areas, same DC current). The generator draws these devices as multi-finger devices, and
the schematic and the kit model them with ng, so the merged netlist is the one simulated; Magic's own reads
0.26 dB more loss at typ.

**C33. Compact logen layout (answer to C30).** The divider, phase gates and clocks are drawn without device
rings, side by side in an NMOS row and a PMOS row per level, each row with its own tap strip and each PMOS row
with one well. Every net of a level runs on one short Metal4 track in the channel between the rows. The divider
is one level in the middle, with each latch's outputs facing the other latch and the spines to the phase gates.
The extracted wiring is 35-37 fF on a/b (80-86 fF before), 30-34 fF on m/mb (about 50), 33-34 fF on ckps/ckns
(87), 36-37 fF on y/zn (53-54) and 8 fF on enb (27). With the old device sizes the compact layout alone gave
33-35 fF on a/b and 24-27 fF on m/mb, so part of today's wiring comes from the larger devices of C35.

**C34. Generator cell names collided.** `magic::gencell` names a cell by a short hash of its parameters and draws
into any cell that already has that name. kn1 (1 um, one finger) and na2 (2 um, five fingers) both became the
same cell, so kn1's gate contacts landed inside na2's channel (Gat.a, Gat.f and Cnt.f on 16 instances). Fix: the
script works out the name first and rewrites the width until the name is free or holds the same device.

**C35. The compact layout alone left the divider too slow at the slow corners.** On the first compact extraction
lo_margin read a 0.177 V high margin at typ and -0.125 V at slow_cold, where the divider divided by four. Later
drawings locked with m = mb = 0 and all four outputs high (-0.67 V at slow_cold, -0.71 V at slow_hot), the state
of C28, reached through half-written latches. Cause: 25-37 fF of drawn wire on m/mb and a/b and 20-34 fF on the
latch clocks. Fix: the latch about twice as wide (12u/18u clocked inverters, 10u/18u buffers, 4u reset) and its
clocks with it (12u NAND, 10u/18u inverter).

**C36. The drawn y and zn narrowed the phase window at slow_cold.** With the divider mended the high margin at
slow_cold was -0.034 V (a scratch deck with the latch scaled in the extracted netlist). Fix: the start-delay
resistor at 1.1 um (0.34 kohm), which gives 0.042 V at slow_cold and a 1.6 ps gap at slow_hot on the
extraction. A 0.9 um resistor made the slow_hot phases overlap (gap -0.3 ps).

**C37. 4 um keepers locked the schematic at the slow corners.** With the wider latch and 4 um keepers the
schematic's lo_margin read -0.57 V at slow_cold and -0.65 V at slow_hot. After the first clock latch B's outputs
were both high for a while (its falling node was faster than its rising one) while latch A was transparent, so A
read d = db = 1 and the ring locked. Fix: keepers of 6 um PMOS and 2 um NMOS (the 4 um reset still wins). The
schematic then reads 0.138 V at slow_cold and 0.109 V at slow_hot, and the divider starts right for en rising at
five points across one clock period at both slow corners, on the schematic and the extraction (scratch decks).

**C38. A scratch copy of a signoff deck keeps the corner's supply twice.** signoff's decks set vdd in the header
and again near the end, so a copy with only the header changed still ran at 1.2 V. Early scratch figures at the
slow corners were thrown away for this; every figure above comes from `signoff sim`.

**C39. The mixer's gate-bias loop lost 10 deg on the extraction.** In CI run R3 bench loops gave no figure,
because it probed v(xdut.xcore.xmx.vfb), which the flat extraction names xmx_vfb. With the flat name, design runs
of loops on the extracted core (with the bias cell of X3 in place) read 57.3 deg at typ and 49.6 deg at slow_cold
(pm_aux missed), against 67.4 and 54.8 on the schematic in CI run R2. Fix: the compensating resistor from 4.2 to
7.3 kohm at typ (rppd 16 to 28 um, the earlier notes' 4.4 kohm was an estimate), which moves the left-half-plane
zero down to the drawn poles of bo and vu. A scratch run of each candidate on the extracted netlist at slow_cold
read 57.5 deg with 22 um, 63.2 deg with 28 um, 63.4 deg with a 22 x 22 um (about 0.7 pF) Miller capacitor and
73.1 deg with both larger; the resistor alone was taken, because it fits in the drawn bias row. loops then reads 63.3 deg (slow_cold), 69.4 (slow_hot), 74.5 (typ, the vcm buffer), 76.5 (fast_cold)
and 70.9 (fast_hot) in run S1 (README), DRC and LVS unchanged.

The layout is 62,309 um2 (347.0 x 179.6 um), DRC clean, LVS a match. The LO routes are 138.9 um each: Metal4 97.8,
67.8, 37.8 and 7.8 um and TopMetal1 41.1, 71.2, 101.2 and 131.2 um, the TopMetal1 with dead ends of 15, 20 and
5 um above lo0, lo1 and lo3 to make up for the divider level between lo1 and lo2. They extract at 37.5-39.6 fF,
the gates g0-g3 at 41.4-41.6 fF and rfp/rfn at 66.1 and 67.2 fF.

| corner | lo_margin high margin, extraction (V) | gap (ps) | schematic (V) | ssb loss_db, extraction | image_dbc |
|---|---|---|---|---|---|
| typ | 0.171 | 5.9 | 0.174 | 1.42 | -60.8 |
| slow_cold | 0.042 | 14.9 | 0.138 | 1.74 | -52.6 |
| slow_hot | 0.063 | 1.6 | 0.109 | | |
| fast_cold | 0.243 | 9.6 | 0.244 | | |
| fast_hot | 0.216 | 4.6 | 0.219 | 1.38 | -61.4 |

The extracted core draws 10.9 mW at typ (ssb core_mw), further over its 7 mW budget than the schematic (C24),
because of the wider latch and the drawn wiring.

## Crossed corners (outside CI)

We ran each block's shortest bench once at six crossings of the specification's ranges, with a scratch
configuration that adds these corners to signoff/kalmod.toml (2026-12-20): slow_cold_hv (ss, -40 C, 1.32 V,
high R and C), fast_hot_lv (ff, 105 C, 1.08 V, low R and C), slow_mos_fast_rc (ss, -40 C, 1.08 V, low R and C),
fast_mos_slow_rc (ff, 105 C, 1.32 V, high R and C), sf_cold (sf, -40 C, 1.08 V) and fs_hot (fs, 105 C, 1.08 V).

The table is the first run, with the old bias cell; X3 gives the runs with the new one.

| bench | worst over the crossings (old bias cell) | row |
|---|---|---|
| cnr | -161.2 dBc/Hz (fast_hot_lv) | met |
| im3 | -60.2 dBc (fs_hot) | met |
| pm at the 50 MHz setting | filter 70.4, CMFB 54.8 deg (slow_mos_fast_rc) | met |
| startup | 12.2 mV (slow_mos_fast_rc) | met |
| cmpth | 0.042 mV (slow_mos_fast_rc) | met |
| swing7 | -23.1 mV (slow_mos_fast_rc), -2.0 mV (fast_hot_lv) | **missed** |
| lo_margin | high margin 0.091 V (fast_hot_lv), phases ordered at every crossing | met |
| loops | 63.8 deg (fs_hot); refused at slow_cold_hv (no DC point), fast_mos_slow_rc (vcm 0.495 V) and slow_mos_fast_rc (vcm 0.372 V) | **missed** |

**X1. A3's 7 MHz window misses where vcm and the swing part ways.** vcm = 0.05 vdd + 20 uA (Ra || Rb) pairs low
vdd with high R; with low R at low vdd it falls to 0.372 V (slow_mos_fast_rc) and 0.393 V (fast_hot_lv), and A3's
trough reaches 0.127 and 0.148 V against the 0.15 V edge of its window. Not mended: X3 was tried and not kept.

**X2. bench loops refuses three crossings.** Its state check holds vcm to 0.38-0.47 V, and vcm reads 0.495 V at
fast_mos_slow_rc and 0.372 V at slow_mos_fast_rc, for the reason of X1. At slow_cold_hv (1.32 V) the whole
modulator's DC point fails and the transient fallback stops with "timestep too small": the guesses of
benches/lib/kalmod_nodeset.sp hold their highs at 1.08 V. Mended by X3: with the new bias cell loops finds a DC
point there from the same guesses.

**X3. vcm from a Vbe and a PTAT current (attempt 2 at X1 and X2, tried and not kept).** From the swing7 figures, A3's window needs vcm
between 0.437 and 0.48 V at the slow corners and at least 0.43 V wherever R and C are high, at either supply. No
mix of a vdd share and an I x R term holds both 1.08 V with low R and 1.32 V with high R, so vcm must be nearly
flat. The bias cell now makes vcm = k Vbe + I2 (R1 || R2), buffered as before: Vbe from the kit's substrate PNP
fed 10 uA, divided by 134 and 77 kohm (k = 0.365), and I2 = Ut ln(8 I1 / I2) / Rw from a weak-inversion pair
with a 30 kohm rppd Rw, so that I2 (R1 || R2) is a ratio of rppd resistors. A fixed 5 uA into the pair's diode
leaves no zero-current state (no start-up circuit), and a cascode from vref takes the pair's drain-induced
drift off vdd. vcm reads 0.449-0.465 V over the five corners and the six crossings, against 0.372-0.495 V
before, and moves 5 mV for 10 % of ibias against 34 mV. The cost is a higher vcm at the fast corners (0.415
to 0.459 V) and at typ (0.433 to 0.456 V), up to 15 mV over the plan's 0.40-0.45 V; the old cell already read
0.453 V at slow_hot.

| corner | vcm before (V) | window margin before (mV) | vcm now (V) | window margin now (mV) |
|---|---|---|---|---|
| typ | 0.4325 | 25.0 | 0.4561 | 47.6 |
| slow_cold | 0.4421 | 9.7 | 0.4535 | 20.4 |
| slow_hot | 0.4529 | 15.7 | 0.4533 | 16.1 |
| fast_cold | 0.4147 | 29.3 | 0.4597 | 72.9 |
| fast_hot | 0.4177 | 25.1 | 0.4594 | 65.4 |
| slow_cold_hv | 0.4760 | 51.5 | 0.4576 | 33.3 |
| fast_hot_lv | 0.3926 | -2.0 | 0.4555 | 57.9 |
| slow_mos_fast_rc | 0.3723 | -23.1 | 0.4495 | 52.6 |
| fast_mos_slow_rc | 0.4949 | 64.1 | 0.4650 | 35.3 |
| sf_cold | 0.4152 | 7.3 | 0.4540 | 45.3 |
| fs_hot | 0.4226 | 7.6 | 0.4555 | 38.5 |

With the new cell at the six crossings (design runs of 2026-12-20 through the scratch configuration with the
crossings): bench loops runs at every one, 54.2 deg the least (slow_mos_fast_rc), slow_cold_hv included, where
the old cell had no DC point in loops or in pm at 7 and 20 MHz; cnr -161.1 dBc/Hz the worst (fast_hot_lv); im3
-59.7 dBc the worst (fs_hot); pm 69.8 deg filter and 54.7 deg CMFB the worst (slow_mos_fast_rc); startup 11.9 mV
at most. At the locked corners pm_aux moves by at most 2.3 deg (fast_hot 68.3 to 66.0), the CMFB margin at
slow_cold from 61.5 to 58.8 deg, im3 at slow_cold from -60.4 to -60.0 dBc and at slow_hot not at all (-57.1
dBc); cnr moves by less than 0.1 dB. cal at slow_hot (two seeds) reads 1.07 and 1.31 mV, and power at typ on the
extracted core 28.2 mW. In CI run R4 (`bash .ci/run` in a clean clone of 11c1d67, 2026-12-20 11:49 UTC) it met
every other row but offset: slow_cold seed 7 calibrated to residuals of 3.45 mV (I) and 10.9 mV (Q), offset_mv
11.4 mV, where the old cell gave 0.80 mV on the same seed in CI run R3. A calibration that starts 0.8 us after
the supply ramp is not shown to be valid with this reference, whose start-up at slow_cold has not been
simulated on its own. The old cell is therefore back in cells/bias.spice, and X1 and X2 stay open (pending key
crossed_corners). Next: the new cell's start-up time at slow_cold, then the cal bench on it.

**X4. Failures met on the way to X3** (scratch decks, operating points at the eleven corners):
- With the pair's diode current fixed, vcm followed R by 8-15 mV, 0.465 V at ff, 105 C, 1.32 V with high R.
  Cause: Ut ln(8 I1 / I2) rises as I2 falls with Rw. Fix: I2 fed back into the diode.
- A wholly self-biased pair (a 0.4 uA start-up leak only) put ff 16-20 mV above ss at 105 C, because the pair's
  voltage spreads with its inversion level. Fix: the fixed 5 uA plus I2, which leaves about 4 mV.
- Without the cascode vref rose 10-13 mV from 1.08 to 1.32 V (drain-induced drift in the 8x device, whose drain
  sat at vdd - VSG). With it, 4.5 mV.
- Operating-point guesses for the new nodes taken from typ gave no DC point in loops at slow_cold and
  slow_mos_fast_rc (gmin and source stepping failed and the transient operating point hung). Fix: guesses from
  the slow_cold state; the operating point then converges directly at all eleven corners.

**X5. pm at the six crossings after B16** (design run on 2026-12-21 of the bench that breaks each CMFB loop
at its diode, with the trim DAC's 22.4 uA return, the same scratch corners, all three settings): CMFB 52.1 deg
at worst (slow_mos_fast_rc, 50 MHz), 54.6 to 60.1 deg at the other five; filter 70.5 deg at worst
(slow_mos_fast_rc). Every loop holds.

## Calibration (second cut: preamplifier, power-up ramp, decision noise)

Figures in this section come from design runs of 2026-12-20 (`signoff sim` with a scratch configuration holding
the new benches, two seeds a corner) unless a run is named.

**K14. A preamplifier lets reltol 1e-3 decide right (R12).** The comparator has a two-stage, resistively loaded,
PMOS-input preamplifier ahead of the latch, which biases itself (Iref = (vdd - VSG)/Rref, about 9 uA at typ), so
there is no new pin. Gain at the decision point: 104-108 at typ, 128-137 at the cold corners, 69-74 at fast_hot,
50-61 at slow_hot. Bench cmpth reads threshold_err_mv 0.0047 (typ), 0.023 (slow_cold), 0.014 (slow_hot), 0.0047
(fast_cold), 0.0047 (fast_hot). The cal transient now runs at reltol 1e-3.

**K15. The first preamplifier did not recover within one cycle.** With its pairs at l = 0.5 um, the Q threshold
moved by +/-0.35 mV with the sign of the I decision before it. Cause: stage 2's gates on stage 1's 120 kohm load
gave a 10 ns time constant against the 38.5 ns cycle. Fix: pairs at l = 0.25 um and a 2 um latch pair; the memory
left at the Q strobe is 1 uV at typ and 18 uV at slow_cold. A 24 fF capacitor across stage 2, tried against
noise, raised the memory to 0.23 mV at slow_cold and was removed.

**K16. `tran ... uic` stops at the initial timepoint with any XSPICE device** ("Timestep too small"). Fix: every
source ramps from 0 with no uic, so the transient's initial point is the unpowered all-zero state.

**K17. KLU is slower in the cal transient** (77 s against 50 s with Sparse at typ). Sparse is kept.

**K18. Timestep too small at fast_hot seed 1** (2.154 us, node ibias). Cause: the bench's ideal 10 uA source
into the bias cell's NMOS diode leaves a node with almost no capacitance. Fix in the bench: 0.5 pF as the
source's output capacitance (the same seed then reads 0.805 mV).

**K19. The noise circuit at the final codes has no usable DC point, and its preamplifier is saturated there.**
gmin and source stepping fail as in K12, at typ too, and at the final codes the preamplifier's own offset
saturates it (balance point -6.0 mV at slow_cold seed 2). Fix: two decks. The paths' noise at the final codes
uses ngspice's transient operating point (optran, DC sources); the preamplifier alone is balanced by a .dc zero
crossing. The comparator is placed first in every deck, so that it draws the same mismatch sample.

**K20. The decision noise is 0.20-0.31 mV rms**, at or just over the 0.3 mV share of the plan at slow_hot. In one
fast_hot run about half came from the path (A2's pair, RP) inside the preamplifier's bandwidth and about 40 %
from stage 1. The bandwidth cannot be narrowed without losing the one-cycle recovery of K15. The latch's own
share is not simulated: it is taken as 1 mV rms (above kT/C of its ~10 fF nodes, 0.64 mV) referred through the
preamplifier's gain, about 1 % of sigma.

**K21. Editing a bench script while signoff runs it breaks the run**, because bash reads a script as it goes.

**K22. Five of 100 cal runs stopped with "Timestep too small".** Run R2a (`bash .ci/run` in a clean clone of
d2f8f15, 2026-12-20 06:13 UTC): typ seed 6 at 3.92 us, fast_cold seeds 10 and 18, fast_hot seeds 14 and 16, once
with "trouble with node xcmp.selqb", the others with the cause unrecorded, all at a step of 3.75e-21 s during the
search. The other 95 read at most 1.26 mV (slow_hot) with cal_err 0. Typ seed 6 ran through at reltol 5e-4
(code_i 115, residual +0.53 mV) and with trapezoidal integration (code_i 113, -0.90 mV). Fix: the command repeats
such a run once at reltol 5e-4 and prints tran_retry = 1; the five runs then read 0.43-1.12 mV with cal_err 0
(the command run by hand on R2a's run folders). The retry is the tighter tolerance, so it weakens nothing; its
cost is about 100 s a retried run.

**K23. The cal run cost 111-134 s of CPU a run on a loaded machine.** Most of the transient's time points sit at
the clock edges where the logic's outputs change (about 30 points in each of 56 such cycles), and the rest are
idle cycles limited by the largest step. Fix: 6 ns steps with the edge breakpoints, the logic's outputs 0.3 ns
after the clock edge instead of 10 ps (the step that restarts after the breakpoint lands on them and is not cut
into picosecond steps), a stop at 6.1 us, N_END 8 and N_MEAS 3 set by the bench, and nodesets for the noise deck
(K24). The old and new commands, run side by side on seed 1 at each corner, took 111-134 s and 75-90 s, with the
same codes and residuals within 2 uV. cmpth at 6 ns steps reads at most 0.042 mV (slow_cold). A run stopped by
"time reversal" is repeated at 3 ns and reltol 5e-4 like one stopped by "timestep too small"; the five runs
that needed the retry in R2a pass first time now.

**K24. The noise deck's operating point was not the DC point.** `optran 0 0 0` keeps the transient's last point
with no final Newton solve. At 1.5 us A3's class-AB bias (its 200 kohm bias resistor, a time constant of
microseconds) was still moving, and an `op` after optran printed vcm 0.27 V against 0.43 V in the transient.
Fix: the command turns the cal transient's final state into nodesets, from which Newton converges directly; the
transient operating point stays only as a fallback, and no run needed it. The noise then reads 0.2361 mV rms
instead of 0.2393 at typ seed 1, and 0.2918 instead of 0.2721 at fast_hot seed 1 (offset_mv 1.030 to 1.069).

**K25. Tried for the cal run's cost and not kept** (typ seed 1, scratch runs): KLU, 21,742 Newton iterations
against 16,078 (as K17); abstol 1e-10 or 1e-9, 4-7 % fewer iterations, not worth a tolerance change; itl4 15,
no change; a shorter ramp (at the release vcm is still rising, 0.406 V against 0.427 V); N_SETTLE 6 (0.14-0.32 mV
of step left at a bit-4 decision) and N_SETTLE_LSB 4 (0.37-0.40 mV at bit 3); 10 ns steps with no edge
breakpoints ("time reversal" seven times), and 10 ns with them (cmpth 0.061 mV at slow_cold for 7 % fewer
iterations).

**K26. Three cal runs of CI run R4 stopped at reltol 5e-4 too** (typ seed 8, fast_cold seeds 2 and 19, "timestep
too small" at 1.1-5.5 us, once "trouble with node xcmp.selqb"), with the bias cell of X3. Run again by hand in
copies of their run folders: trapezoidal integration at 5e-4 passed two of three, gear at reltol 1e-4 with 3 ns
steps all three (residuals of at most 0.26 mV). Fix: the command tries 1e-4 after 5e-4 and
prints tran_retry = 2 (typ seed 8 through the whole command: tran_retry 2, offset_mv 0.654).

**K27. One cal run cost 93 s alone against the plan's 75 s** (typ seed 1, 13,010 Newton iterations, 77 s of
its 91 s in loading the devices, most of it in the kit's PSP model). Each clk_cal cycle that holds a strobe
edge took about 30 time points, 20 of them inside the bridges' 1 ns ramps, and every idle cycle 9. Tried
on the transient alone in copies of that run folder (iterations; codes 125 and 134 and residuals within
1 uV of the old deck unless said): 0.1 ns bridge edges, 10,625 (-18 %); 3 ns edges, slower; Gear with
trtol 12, 11,988, but cmpth read 0.108 mV at slow_cold with 1 ns edges (over the row); abstol 1e-10 with
vntol 1e-5, 12,497; the logic's outputs 1 ns after the edge, 12,190; trapezoidal integration, 10,278 with
1 ns edges (Q code 135, one LSB away) and 9,356 with 0.1 ns edges (-28 %); trapezoidal with 0.1 ns edges,
trtol 12 and 10 ns steps, 7,849 (-40 %). cmpth read at most 0.033 mV for both trapezoidal settings at every
corner (0.042 with the old ones), yet the last failed in a whole cal row (design run of all 100 runs,
2026-12-20 14:31 UTC): the codes moved on 17 of 20 seeds at fast_hot, 14 at fast_cold and 12 at slow_hot
against CI run R3, and fast_hot seed 4 read 2.97 mV (0.79 in R3). cmpth holds its inputs still, so it does
not see how the path's settling after a code step is integrated; the looser step and tolerance misjudge
that. Fix: trapezoidal integration with 0.1 ns edges, trtol 7 and 6 ns steps, with cmpth at the same
settings. With it, twenty fast_cold seeds gave the codes and residuals of R3 (worst offset_mv 0.993
against 0.993), with no retry, 72 s a run with seven other runs beside it (R4: 124 s); fast_hot and
slow_hot below. The retry ladder goes to 3 ns and reltol 5e-4, then to Gear at reltol 1e-4.

**K28. One seed's residual rose to 2.15 mV after the trim DAC's return changed** (CI run R8, fast_cold seed
17; the other 99 runs 1.35 mV at most; R6's worst was 1.31). Its Q path ended at code 128 with
-1.72 mV, after a retry at 3 ns and reltol 5e-4 (the first try stopped on a "Timestep too small" at
xcmp.selqb). Design runs of that seed's deck: the new circuit at 1e-3 and 6 ns stops the same way; at
5e-4 and 3 ns it repeats -1.72 mV. With the earlier return (96 units) the same seed ends at code 133
with +0.25 mV at both settings. The decisions, read at each strobe: in the new run Q's normal threshold
lay between -0.27 and +1.24 mV and its swapped one between -4.83 and -3.35 mV (that search came up
from code 64 with five decisions the same way in a row), so the two centre near -1.8 mV; in the earlier circuit they lay between +0.99 and +2.44 and between -2.06 and
-0.54 mV, centred within 0.3 mV. The comparator and its mismatch draws are the same in both; the
paths' offsets differ (the larger return sinks draw their own mismatch), and with them the inputs and
the order of decisions. The cmp_threshold row checks one pattern (Q after an opposite I decision) with
no mismatch. Open: how the threshold depends on the decisions before it and on mismatch; the row holds
(2.15 mV against 2.5) with less margin than the plan's 1.7 mV budget.

## Sign-off runs

**N1. The power bench timed out in run R2a.** Each of its five runs takes 152-291 s alone, but in R2a the machine
also carried the retries of K22 and three crossed-corner runs, and three of five power runs passed signoff's
10-minute limit. Fix: a 20-minute limit for that bench; nothing in the bench changed. CI run R2 was then run on an
otherwise idle machine.

**N2. ssb took 197-280 s of CPU a run against the plan's 90 s.** Runs: `signoff sim` of ssb on the schematic,
one sample on a loaded machine: 197 s at typ, 225 s at slow_cold, 250 s at slow_hot, 280 s at fast_cold. Cause:
Gear integration with every step bounded to 5 ps, and the clock running from t = 0. Fix: trapezoidal
integration with steps up to 1 ns (the clock's pulse corners are breakpoints, and the error control keeps the
step near 8 ps with the LO running), KLU, and the clock starting 2 ns before en. Newton iterations fell by 36 %
at typ and 49 % at slow_cold (155 s and 99 s). Against the old deck loss_db moved by at most 0.03 dB, image_dbc
by 0.7 dB, vgs_max_v by 8 mV and the gate levels by 10 mV. Gear with the late clock and KLU alone saved 2 %.
Open: typ is still over 90 s on a loaded machine.

**N3. ssb's image at typ is set by the mixer's gate bias settling.** In design runs on the schematic core with
the 4.2 kohm zero resistor (before C39), vb overshoots by 42 mV 15 ns after en and is still 12 mV high when the
read starts. Moving the read by 5 ns moved the image between -56.8 and -62.7 dBc. On the extraction with the
7.3 kohm resistor and the clock of N7 (design run S1w, typ, the read extended to two tone periods), vb reaches
its level 14 ns after en and then only carries the LO ripple; reads of one whole period that start 14 to 70 ns
after en give -55.7 to -69.3 dBc, and about -57 dBc from 40 ns on. A figure near -55 dBc is good to a few dB
either way; the rows bound it at -30.

**N4. The new bias cell of X3 made three pm runs fall back to a transient operating point** in CI run R4
(slow_hot at 7 and 50 MHz, typ at 7 MHz), which signoff noted; the figures were met. The cell was not kept
(X3), so this stays with it.

**N5. The sign-off run costs 317-344 core-minutes and 49-53 minutes on 8 cores, against 240 and 30.** CI run
R3 (`bash .ci/run` in a clean clone of e03a617, 2026-12-20 10:50 UTC, with up to three design runs beside it):
317 core-minutes and 52.6 minutes. CI run R4 (clone of 11c1d67, 11:49 UTC, nothing beside it): 344
core-minutes and 49.0 minutes, the longest single run power at fast_cold, 920 s. By bench, the sum of run times
in R4 is cal 192 minutes (100 runs, 251 s the longest), power 59 (5), ssb 49 (15), pm 13 (15), lo_margin 7,
cmpth 5, im3 3, loops 2 and the rest 3. The extracted core costs power and ssb about a fifth more than the
schematic did, and the cal runs cost more in a full run than alone (75-90 s alone, about 115 s on average in
R4). Closed by K27 and N7: see N8.

**N6. power at fast_cold took 1090 s in CI run R3** (920 s in R4), near the bench's 20-minute limit of N1, since the
extracted core is in it. The limit is now 30 minutes; nothing in the bench changed.

**N7. ssb and power read half a tone period, and their clock has no corners.** Design runs of 2026-12-20, at typ on the
extraction: S0 and S1, the ssb deck of `signoff sim` run by hand with the pulse clock and with the clock
below; S1w, S1 read over two tone periods and written out; P0 and P1, the same for power, P0 written out;
s2 and p2, `signoff sim` of the new decks. Each ns of LO running costs
about 1 s of ssb and 4 s of power on the extraction, and the read was one whole tone period (71 and 114 ns).
Over half a period (50 and 80 LO periods) the wanted and image bins stay orthogonal to each other, to C-IM3
and to the sidebands of every LO harmonic, all an odd number of half bins apart; the LO leakage and the
even-order lines are half a bin away. A least-squares fit that adds those lines was tried and not kept: with
lines half a bin apart its condition number is about 100, and the start transient and the lines left out
moved the image by over 20 dB. Half-window phasors against whole-period ones on the same runs: ssb (S1w, typ)
wanted amplitude within 0.05 %, input within 0.1 %, so loss_db within 0.01 dB; k within 2 %; the image for
starts from 30 to 70 ns after en -52.6 to -60.3 dBc against -55.7 to -67.8. power (P0, typ, the old deck with
the whole period written out): gain within 0.01 dB, power_mw within 0.003 mW, the image -46.4, -60.5 and -52.6
dBc over the first, middle and last half period against -48.9 over the whole. loft_dbc is no longer printed:
half a bin from the wanted line, its bin holds 2/pi of the wanted. A pulse clock's four corners a period are
breakpoints, each cutting the step; a cosine squared by tanh with the same 16 ps 10-90 % edges has none:
ssb 51,595 Newton iterations against 64,472 (-20 %), power 71,075 against 89,289 (-20 %), loss_db 1.419
against 1.412 dB and gain_db -1.481 against -1.473 dB. Steps bounded to 10 or 15 ps saved nothing more. With
both, ssb at typ took 88 s and power 372 s with other runs beside them (design runs s2 and p2: loss_db 1.407 dB,
image -62.0 dBc, k 1.157; gain_db -1.476 dB, image -49.3 dBc, power_mw 28.357), against about 150 and 675 s.
Of power's 372 s the operating point and the 400 ns with the clock still take 15 s.
lo_margin with KLU took 58 s against 69 s at fast_cold on the extraction, with the same figures (design
runs lmk and lmo, `signoff sim` side by side).

**N8. The sign-off run within its budget.** CI run R5 (`bash .ci/run` in a clean clone of 00b5f85,
2026-12-20 14:56 UTC, nothing beside it): 184 core-minutes (user and system time of the whole script) and
25.4 minutes for `make test`, against 240 and 30. Sum of run times: cal 116 minutes (100 runs, 137 s the
longest, two retries), power 27 (439 s at fast_cold, the longest run), ssb 22, lo_margin 5, cmpth 4, pm 4,
im3 3, the rest 4. The power runs started 16.4 minutes into the modulator's run, once the cal runs had
all started, and the last of them ended 7.3 minutes later; the faults took 58 s after that. With eight
runs at once a cal run takes about 1.5 times as long as alone (70 s against 47 s at typ).

**N9. With the model and the flow the run is over the 35 minutes of the model's step.** CI run R6 (`bash
.ci/run` in a clean clone of 652f456, 2026-12-20 16:39 UTC, nothing beside it): 278 core-minutes and 39.9
minutes for `make test`, against 280 and 35. Sum of run times: cal 156 minutes, model 44 (699 s at
fast_cold, the longest run), power 33, ssb 23, pm 6, lo_margin 5, cmpth 5, flow 4.7, the rest 9. The cal
runs took about a third longer each than in R5 with the same settings, so the machine was slower; the
model and power runs started 21.9 minutes into the modulator's run, after the last cal run had started,
and two power runs waited for a free job. Open. The model bench repeats two of the costliest
simulations: its core block run (about 90 s) is ssb's at 14 MHz, and its reference (5 to 10 minutes) is
power's circuit and tone. CI run R7 (a fresh clone of 19377d8 in a temporary folder, 17:22 UTC, nothing
beside it) took 243 core-minutes and 34.1 minutes with the same benches, SIGNOFF PASS for both
configurations, so the run sits near the 35 minutes and moves with the machine's speed.

**N10. CI run R8** (79c8383, a clean clone with nothing beside it, 2026-12-21 03:48 UTC): 171 core-minutes and
25.5 minutes for `make test`, SIGNOFF PASS for both configurations. pm's break inside each CMFB loop adds
twelve .ac runs to each of its 15 runs: 7.7 minutes in all (about 4 before). Run times read from the run
folders' file times: cal 75 minutes over 100 runs (122 s the longest), model 30 (fast_cold about 465 s),
power 22, ssb 14, pm 7.7, and the rest 13.

## Calibration logic: flow and reset test

Design runs of 2026-12-20 afternoon, the flow alone on one thread (flow/run.sh, folders under
build/helperF).

**G1. The logic's flow ran too long.** In the first run the detailed router took 192 s of CPU on 545
instances and still had 139 violations after its first pass; that run used 35 % utilisation, a density
of 0.6 and ABC's speed script, and the flow took 330 s before DRC (run flow1). Cause: a dense block with
more gates than the function needs. Fix: ABC_AREA = 1 (303 multi-input gates instead of 386),
utilisation 30 % and density 0.5; the router then needed 97 s.

**G2. The clock root broke the fanout limit.** With CTS_BUF_DISTANCE = 100 the root buffer drove all 16
leaf buffers, against Liberty's limit of 8, and STA reported -8 at the slow corner. At 50 um the tree
has 27 buffers and no violation remains (run flow2).

**G3. OpenSTA's slack came back in seconds.** sta::worst_slack_cmd returns SI units, so the first
script printed a slack of 0.0000 ns (run flow1). The script converts it with sta::format_time.

**G4. The clock tree's dummy loads have no parasitics.** CTS adds clkload cells that drive nothing, so
OpenSTA reports 8 unannotated drivers. The script's parasitics check allows only those.

**G5. rst_n through a two-flop synchroniser.** kalmod_logic, the placed top, releases the state
register through two flops, so that a release near a clk_cal edge cannot bring it out of reset on two
different edges; the reset test (tb/kalmod_reset_tb.sv) releases rst_n between edges with every input
at 0, 1 and x beforehand. The cal bench's d_cosim wrapper runs kalmod_cal without the synchroniser, so
its search starts two clk_cal cycles earlier than the placed top's; the residual does not depend on
that, and the bench was not changed.

The final flow (run flow2): setup slack 14.156 ns (slow corner; 14.748 fast), hold slack 0.120 ns
(fast; 0.354 slow), no router violation, no DRC error with the kit's main KLayout deck, 242 s of user
time. The kit's extra-rules deck, run once by hand on that GDS, also found no error (102 s); it is left
out of the bench for its time. Timing uses the flow's one RC extraction at both corners.

## Real-number model

**E1. The model's first plan missed the transistors' gain in its pole and its fit.** The review of the plan
(design review M1, M2; the reviewer's scratch bench pathfit, both paths with the mixer port equivalent at
k = 1.157, 20 MHz pole, typ and slow_hot) showed that the mixer's load couples I and Q, so the pole is a
complex filter: at 8.75 MHz the upper sideband lies 0.30 dB under the I-only response and 0.64 dB under
the lower sideband at slow_hot. The path's phase also passes -360 degrees by 50 MHz, so a real pole, a
complex pair and the pole fitted from 100 kHz to 200 MHz miss 8.75 MHz by 0.46 dB at typ and 0.75 to
3.3 dB at slow_hot. Fix in the plan: the loaded pole takes I and Q together with k from the core's
transient, and the fit takes the magnitude up to 30 MHz, which held within 0.03 dB at both corners in the
reviewer's fit.

**E2. With every offset at zero the model calibrates to one LSB, not half.** In design run model_typ3
(bench model at typ, build/helperMB) the model's residual with all offsets at zero was 0.707 mV. Cause: a
zero offset sits exactly on code 128, so the decision noise (0.24 mV rms) decides each pass's last bit
at random, and c1 + c2 + 1 ends on 127, 128 or 129; the logic bench allows one final LSB for the same
reason. The model's offset_mv is therefore its bare residual, with no 3 sigma / sqrt(2) added, since the
model's comparator draws its noise at every decision.

**E3. The bilinear transform is prewarped at 8.75 MHz.** With 2/T the tone sat 0.04 % high, about
0.01 dB on the filter's edge, as large as the known-answer tolerance of the model's own test. Prewarped,
the tone maps exactly, and 3.5 MHz reads within 7e-5 dB of |H| (input case model_filter_passband).

**E4. modelrange takes the path at DC.** It needs only the trim's current per code, the path's DC
transimpedance and the decision noise, so its path is settled at every step and has no odd term; at typ
the odd term would be 12 uV at 75 mV, under 2 % of an LSB. Design runs range_typ2 and range_sh: 0.023 and
0.715 mV; with the trim's LSB halved by hand, 15.3 mV and cal_err on all four sign pairs.

**E5. The trim block's operating point fell back to a transient one at codes 0 and 254.** Design run
params1 (typ, build/helperMA): code 128 converged directly, but at code 0 the transient operating point
read -55.7 mV against -90.0 mV at the true DC point. Cause: benches/lib/kalmod_nodeset.sp guesses the
trim DACs' code inverters for code 128, so Newton started with inverters on the wrong rail, and a reset in
ngspice restores gmin and source stepping. Fix: model/blocks/trim_noise.sp guesses the inverters for the
code it runs and issues `optran 1 0 0` after each reset; all three codes converge directly at all five
corners, and params.sh fails on any transient operating point.

**E6. With equal weights the path fit missed A3 by 0.031 dB at 8.75 MHz** (run params1, typ). Cause: three
poles cannot follow A3's roll-off above 20 MHz (0.13 dB off at 30 MHz), and that end pulled the fit. Fix:
points above 15 MHz weigh 0.3; the fit then misses the mixer input by 0.003 to 0.020 dB at 8.75 MHz over
the five corners (limit 0.05). The fitted R sits 0.035 to 0.096 dB above the trim runs' DC
transimpedance, a low-frequency shape the model leaves out.

**E7. A quarter-period read of the reference was not kept.** Run r2half (typ): least-squares reads over the
first and second quarters differed from the half-period read by +0.031 and -0.031 dB, because the image
and the LO leakage lie half and a quarter of a bin away. The reference reads half a period, as power does.

**E8. ssb itself cannot run inside a command bench on the extraction.** Its probes v(xdut.xmx.g0) are
spelled for the schematic, and only signoff respells them, for deck benches (run params3 failed on them).
model/blocks/core.sp repeats ssb's stimulus and read and probes only the core's ports. It reads the
mixer's gain at 14 MHz, the ssb tone, which leaves the model 0.06 dB off the transistors at typ in a hand
evaluation of its equations (0.04 dB at fast_cold, 0.002 dB at slow_hot).

**E9. The model's ACLR misses its stretch limit at slow_cold** (-36.5 dBc against -40; CI run R6, and the
design run before it). The block run's two third-order products at slow_cold are lopsided (0.44 mV and
1.36 mV at 0.25 V a tone, the larger -45.3 dBc), so a memoryless odd term taken from the larger one
overstates the path's regrowth in the multitone, and aclr_dbc there is pessimistic by an amount the
model cannot say. The row is a stretch row and gates nothing; a third-order term with memory (from both
products) is the fix, not built yet. At the other corners aclr_dbc is -44.8 to -53.5 dBc.
