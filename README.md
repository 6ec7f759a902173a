# kalmod

kalmod is hard IP in IHP SG13G2: a SAW-less quadrature baseband-to-RF modulator for an FDD cellular
transceiver, whose transmit noise at the 48 MHz TX-RX offset of band XI (1.4 GHz carrier) must stay at
-153 dBc/Hz or below. Per I and Q path, a 10 MHz third-order Tow-Thomas transimpedance filter takes a
DAC's current, and a switched RP-CP pole (7/20/50 MHz) follows with its SP switches inside A3's own loop.
A 25 % passive voltage-sampling mixer, fed by a quadrature LO generator from a 2.8 GHz clock, drives
1 pF per RF side. At each power-up a successive-approximation search in SystemVerilog cancels the
baseband offset. The technique follows Giannini et al., "A Multiband LTE SAW-less Modulator with
-160dBc/Hz RX-Band Noise in 40nm LP CMOS", ISSCC 2011, paper 21.6.

## Block diagram

```
                            I path (Q path identical)
 bench DAC ─► A1 TIA ─► A2 lossy int. ─► A3 int. ─► a3 ─SPx─► nx_x ─RPx─┬─► CP ─► lo_mixer ─► rfp/rfn
 (Ro‖Co)      R1‖C1     ▲                  ▲                 │          │ (200 pF  (logen     1 pF
    ▲                   └─SFr_x─RF_x───────┼─────────────────┤          │  diff.)   + mixer)  per side
 trim_idac (8 b)                           └─SFc_x─C3_x──────┘          │            ▲ clk 2.8 GHz
    ▲                                                 comparator (preamplifier, latch; I/Q mux, swap)
    └──────── cal logic (SystemVerilog, clk_cal 26 MHz): trim codes, strobe, selq, swap, en ◄──┘
```

Cells (cells/, one hand-written SPICE subcircuit a file): opamp, tilpf, pole, trim_idac, comparator,
logen, mixer, lo_mixer, bias and the top kalmod. The logic (rtl/) holds kalmod_cal (the calibration
search), kalmod_ctrl (the pole setting decoder) and kalmod_cosim (the d_cosim wrapper for the benches).
lo_mixer, the LO generator with the mixer, is drawn by layout/lo_mixer.tcl.

## Results

Every figure comes from **CI run R8**: `bash .ci/run` (which calls `make test`) in a clean clone of
commit 79c8383 with an empty HOME, started 2026-12-21 03:48 UTC on an 8-core machine with nothing beside
it. lo_mixer is simulated as its extraction (the merged netlist of `make extract`) and every other block
as its schematic; the model rows compare the real-number model with the whole path on transistors. Worst
is the worst value over the corners (and seeds) that the row runs.

| row | limit | worst (corner) | other corners | status |
|---|---|---|---|---|
| cnr_48m, CNR at 48 MHz, 20 MHz pole (dBc/Hz) | ≤ −153 | −160.8 (fast_hot) | typ −163.9, slow_cold −166.5, slow_hot −164.8, fast_cold −162.8 | met; stretch −158 met too |
| sideband_loss, 14 MHz, mixer input to RF (dB) | ≤ 3, typ | 1.41 (typ) | | met, extracted core |
| image, same run (dBc) | ≤ −30 | −40.7 (slow_hot) | typ −62.0, slow_cold −44.1, fast_cold −59.0, fast_hot −70.3 | met, extracted core, ideal clock |
| image_mismatch, 10 seeds at typ (dBc) | ≤ −30 | −38.9 (seed 9) | −52.9 to −39.3 for the other nine | met, extracted core, ideal clock |
| im3, 4 + 5 MHz, 0.2 V peak each, 50 MHz pole (dBc) | ≤ −55 | −57.1 (slow_hot) | typ −65.5, slow_cold −60.4, fast_cold −70.1, fast_hot −66.9 | met |
| offset, after calibration with the decision noise, 20 seeds (mV) | ≤ 2.5 | 2.15 (fast_cold, seed 17) | typ 1.07, slow_cold 1.15, slow_hot 1.34, fast_hot 1.35; the next worst at fast_cold 1.12; cal_err 0 on all 100 runs | met (seed 17: design notes K28) |
| pm_filter, 7 / 20 / 50 MHz (deg) | ≥ 50 | 71.7 (slow_hot, 50 MHz) | typ 73.2 | met |
| pm_cmfb, each op-amp's CMFB loop broken at its CMFB diode, 7 / 20 / 50 MHz (deg) | ≥ 50 | 51.1 (slow_cold, 50 MHz, A3) | typ 56.4, slow_hot 54.6, fast_cold 53.7, fast_hot 55.5 | met |
| pm_aux, vcm buffer, trim DAC and mixer bias loops (deg) | ≥ 50 | 62.7 (slow_cold, mixer bias loop) | typ 74.4, slow_hot 69.4, fast_cold 76.5, fast_hot 70.9 | met, extracted core |
| power, LO on, 0.25 Vrms 8.75 MHz tone (mW) | ≤ 30, typ | 28.4 (typ) | slow_cold 20.4, slow_hot 21.0, fast_cold 36.4, fast_hot 36.6 (not bound) | met, extracted core |
| function_typ, whole modulator's wanted sideband against the mixer input (dB) | ≥ −3, typ | −1.47 (typ) | slow_cold −1.67, slow_hot −2.36, fast_cold −1.20, fast_hot −1.44 (not bound) | met, extracted core |
| function, whole modulator's image against the wanted sideband (dBc) | ≤ −30 | −41.8 (slow_hot) | typ −49.9, slow_cold −44.7, fast_cold −55.1, fast_hot −52.7 | met, extracted core, ideal clock |
| logic_bench, failures of the logic's bench | 0 | 0 | | met |
| model_gain, model against transistors, wanted-sideband gain (dB) | ≤ 0.5 | 0.081 (slow_cold) | typ 0.045, slow_hot 0.007, fast_cold 0.030, fast_hot 0.081 | met |
| aclr_model (stretch), model ACLR with a 10 MHz-wide multitone (dBc) | ≤ −40 | −36.5 (slow_cold) | typ −50.5, slow_hot −44.8, fast_cold −53.5, fast_hot −50.2 | missed at slow_cold (stretch, gates nothing) |
| flow_setup, flow_hold, the routed logic's slack at slow and fast, 5 % derate (ns) | ≥ 0 | setup 14.156, hold 0.120 | | met |
| flow_drc, the kit's KLayout DRC on the routed logic | 0 | 0 | | met |
| model_range (project row), the model's residual with offsets at the range ends (mV) | ≤ 2.5 | 0.78 (fast_hot) | typ 0.05, slow_cold 0.35, slow_hot 0.64, fast_cold 0.62 | met |
| a3_window_7mhz (project row), A3's window margin at the 7 MHz setting (mV) | ≥ 0 | 9.7 (slow_cold) | typ 25.0, slow_hot 15.7, fast_cold 29.3, fast_hot 25.1 | met |
| cmp_threshold (project row), comparator threshold at the cal bench's tolerance against a tight reference (mV) | ≤ 0.1 | 0.033 (fast_hot) | typ 0.023, slow_cold 0.014, slow_hot 0.014, fast_cold 0.005 | met |
| lo_margin (project row), four 25 % phases from 3.08 GHz | phase_ok = 1 | 1 at every corner | | met, extracted core |
| startup_cm (project row), output CM error after a power-up ramp (mV) | ≤ 50 | 12.7 (slow_cold) | typ 9.0 | met |
| mixer_vgs_max (project row), largest mixer-device VGS/VGD (V) | ≤ 1.5 | 1.396 (fast_cold) | typ 1.283 | met, extracted core |

The drawn core, lo_mixer, is 62,309 um2 (347.0 x 179.6 um; doc/lo_mixer_layout.png). Its own sign-off run
(signoff/lo_mixer.toml, in R8) passes DRC with no error, LVS (a match of the merged extraction and of
Magic's own), the pex check and sideband_loss, and its planted layout fault is caught by LVS: SIGNOFF
PASS. The modulator's run ends SIGNOFF PASS too: every row is met, and its three planted faults (a CMFB
lead capacitor, the logic's half LSB and the trim DAC's replica resistor) are caught. signoff labels the
modulator's rows "on the schematic" because the blocks around the core are schematics. signoff/pending
still lists parts of the specification not built yet (the model's long records and the IM3 record with
the running mixer) and the crossed corners.

ssb and power read half a tone period (design notes N7). At slow_hot that read takes in more of the
core's start than a whole period did, so the image there reads −40.7 dBc (ssb) and −41.8 dBc (function)
against −48.8 and −49.9 over a whole period in run S1 of the previous README; the figures read high.

The whole modulator at typ (bench power) takes the 8.75 MHz bench DAC tone at 57.3 % of full scale to
the mixer input and to the upper sideband at 1.40875 GHz, with the LO from the 2.8 GHz clock: wanted
sideband −1.47 dB against the mixer input and image −49.9 dBc, with the trim codes at mid-scale.

The calibration (bench cal) starts from a supply and bias ramp, releases rst_n at 0.8 us and reads the
residual in the cal_meas window. Its decision noise is 0.20 to 0.32 mV rms over the corners, and
offset_mv adds 3 sigma / sqrt(2) of it to the residual. Three of the 100 runs (typ seed 4, slow_cold
seed 4 and fast_cold seed 17) were repeated at reltol 5e-4 after "timestep too small" (design notes K22,
K27, K28).

### Run cost

| run | core-minutes (user + system of `bash .ci/run`) | wall time of `make test` | longest single run |
|---|---|---|---|
| CI run R3 (e03a617, design runs beside it) | 317 | 52.6 min | power at fast_cold, 1090 s |
| CI run R4 (11c1d67, nothing beside it) | 344 | 49.0 min | power at fast_cold, 920 s |
| CI run R5 (00b5f85, nothing beside it) | 184 | 25.4 min | power at fast_cold, 439 s |
| CI run R6 (652f456, nothing beside it, with the model and the flow) | 278 | 39.9 min | model at fast_cold, 699 s |
| CI run R7 (19377d8, a fresh clone in a temporary folder with no ../shared, so no lock compared) | 243 | 34.1 min | |
| CI run R8 (79c8383, nothing beside it, pm breaking each CMFB loop) | 171 | 25.5 min | model at fast_cold, about 465 s |
| CI run R9 (ec93003, a fresh clone in a temporary folder with no ../shared, so no lock compared) | 187 | 27.1 min | |

R5, without the model and the flow, is within the budget of 240 core-minutes and 30 minutes on 8 cores.
Its sum of run times was cal 116 minutes (100 runs, 137 s the longest), power 27, ssb 22, lo_margin 5,
cmpth 4, pm 4, im3 3 and the rest 4. The cuts are in design notes K27 (cal) and N7 (ssb, power,
lo_margin). R6 adds the model bench (44 minutes over five runs), the flow (4.7) and modelrange (1). It is
within the 280 core-minutes that the model's step allows, but over its 35 minutes (open, design notes
N9). Its cal runs took 156 minutes against R5's 116 with the same settings (the deck only added a trace
file), about a third longer a run. R7, on commit 19377d8, gave the same verdicts (SIGNOFF PASS for both
configurations) in 34.1 minutes and 243 core-minutes, so the wall time depends on the machine's speed
that day. R8 ran the same benches, with pm's twelve more .ac runs (7.7 minutes over its 15 runs against
4 in R5), in 25.5 minutes and 171 core-minutes; its cal runs took 75 minutes in all, half of R6's.
R9, on commit ec93003, printed every row's figures as R8 did, to the digit, and ended SIGNOFF PASS for both
configurations.

## Pins

| pin | direction | function |
|---|---|---|
| iinp_i, iinn_i, iinp_q, iinn_q | in | DAC currents of the I and Q paths, 0-200 uA per side, 100 uA at mid-scale |
| clkp, clkn | in | 2.8 GHz differential clock, 0/vdd; it must run before en rises |
| rfp, rfn | out | RF outputs into the pre-PA's 1 pF per side |
| ibias | in | 10 uA bias current, sunk by the IP |
| ti7..ti0, tq7..tq0 | in | trim codes of the I and Q paths, offset binary (128 is zero); a larger code makes the path's output more positive |
| swap, selq, cmpclk | in | comparator input swap, I/Q select and strobe (the rising edge decides) |
| comp | out | comparator decision: 1 when the selected path is positive after the swap |
| en | in | LO and mixer enable, low during calibration; low clamps the switch gates to vss |
| sel2, sel1, sel0 | in | one-hot pole setting: 7, 20, 50 MHz |
| vdd, vss | supply | 1.08-1.32 V and ground |

Each clock pin must be driven rail to rail from 50 ohm or less with edges of 30 ps or less, as in the
lo_margin bench; from a weaker driver, such as a kit inv_8 through 50 ohm, the LO does not run at
slow_cold and slow_hot. The image figures are for an ideal source with 16 ps edges and no skew; the
drawn clkn input carries more wire capacitance than clkp, so a source's output resistance delays clkn
and raises the image.

The digital pins swing 0/vdd. The calibration logic (rtl/kalmod_cal.sv) drives the trim, comparator and
en pins and reads comp. It runs at power-up, after rst_n is released once the supply and bias have
ramped, and on cal_start. With en low, it searches 7 bits on the even trim codes for I and Q side by
side, once straight and once with the comparator's inputs swapped, and loads c1 + c2 + 1. It then holds
en low for N_END cycles, raises cal_meas for N_MEAS cycles and sets en and cal_done. The logic's
parameters are the settle counts N_SETTLE = 7 and N_SETTLE_LSB = 5 clk_cal cycles, N_END = 10 and
N_MEAS = 4, with clk_cal at 26 MHz. The cal bench sets N_END = 8 and N_MEAS = 3, which its runs show
settled (design notes K23).

## Set up and run on a fresh machine

The machine needs ngspice 45, Icarus Verilog, Yosys with read_slang, Magic, Netgen, KLayout, OpenROAD
with OpenSTA and OpenROAD-flow-scripts under $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT, GNU make,
bash, python3 and the sign-off command `signoff` (see below).
`.ci/run` installs the Debian packages and checks the rest.

    make sim CORNER=typ TEMP=27 VDD=1.2    # the whole modulator on transistors (372 s at typ in design run p2, design notes N7)
    make test                              # input cases, the drawing, every sign-off run, then signoff/pending

## Commands of the specification

    make sim CORNER=slow TEMP=-40 VDD=1.08   # whole modulator: DAC tone to RF, LO on (bench power)
    make cal SEED=7                          # calibration from power-up with the logic in the loop
    make layout && make pex                  # lo_mixer drawn in Magic, DRC, LVS, C-only extraction
    make model CORNER=typ TEMP=27 VDD=1.2    # the real-number model against the transistors there

- `make sim` takes CORNER typ, slow or fast (the process with its resistor and capacitor corners: slow
  takes ss with high R and C, fast takes ff with low R and C), TEMP from -40 to 105 C and VDD from 1.08
  to 1.32 V. It prints power_mw, gain_db, image_dbc, vin_vrms and dac_share.
- `make cal SEED=N` runs the cal bench at typ with signoff's mismatch draw N (two samples) and ends in
  a table: for each draw and path the final code, the residual, the decision noise, the offset figure
  (|residual| + 3 sigma / sqrt(2)), cal_err, the search's time from rst_n to cal_done and the retries
  (1 where a run was repeated at reltol 5e-4). The sign-off run's offset row uses seeds 1 to 20 at every
  corner.
- `make plots` remakes the datasheet's plots in doc/plots from runs at typ under build/plots (the filter
  response at each pole setting, make sim's output spectrum and one calibration).
- `make layout` draws lo_mixer into build/layout and runs the kit's DRC through signoff; `make pex` writes
  the C-only extraction to build/extracted, merges its parallel fingers into build/extracted/
  lo_mixer_merged.spice (layout/lo_mixer_merge.py; `make extract` does these two steps alone) and runs
  LVS on it. Every bench that holds lo_mixer simulates that merged extraction.
- `make model` takes the same inputs as `make sim`. It runs bench model: block simulations at that
  corner give the real-number model's parameters (model/params.sh, model/fit.py), Icarus runs the model
  (model/kalmod_model.sv with rtl/kalmod_cal.sv in its loop) on an 8.75 MHz tone, a 10 MHz-wide
  multitone and a calibration, and the whole path on transistors is its reference. It prints
  gain_error_db, aclr_dbc and offset_mv, and took 9.0 minutes at typ in CI run R6. doc/model.md describes the model.
- `make logic` runs the calibration logic's own SystemVerilog bench and its reset test.
- `make flow` puts the calibration logic (rtl/kalmod_logic.sv, holding kalmod_cal and kalmod_ctrl)
  through the stock OpenROAD flow for ihp-sg13g2 in build/flow (FLOW_HOME must point at the flow
  scripts), checks the router's violations, the setup and hold slack at the slow and fast Liberty
  corners with a 5 % derate, and the kit's KLayout DRC, and prints setup_slack_ns, hold_slack_ns and
  drc_errors (279 s in CI run R6).
- Bad input (an unknown corner, TEMP or VDD out of range or not a number, a SEED that is not a positive
  integer, a PDK_ROOT without the kit) gets a one-line error and a non-zero exit before anything runs or
  is emptied. tests/cases/ holds these cases, which `make test` runs first.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on this kind of machine and is not
part of the repository. `make test` runs `signoff run` on signoff/kalmod.toml (every row of the
specification over its corners and mismatch seeds, against the locked limits in
signoff/kalmod.limits.toml) and on signoff/lo_mixer.toml (the drawn core's DRC, LVS and extraction).
Its last line is the verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that
everything that failed is on signoff/pending, which lists every row not met yet with its worst figure
and corner, and every part of the specification not built yet. CI prints it.

## Documents

- doc/design-notes.md holds each design failure met on the way, with its cause and fix, and each
  attempt at a missed row.
- doc/model.md is the plan of the real-number model, as reviewed.
- doc/design_review.rst is the review table: each design-review finding with the test or run that
  covers it.
