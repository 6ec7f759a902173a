# kalmod

kalmod is hard IP in IHP SG13G2: a SAW-less quadrature baseband-to-RF modulator for an FDD cellular
transceiver, whose transmit noise at the 48 MHz TX-RX offset of band XI (1.4 GHz carrier) must stay at
-153 dBc/Hz or below. Per I and Q path a 10 MHz third-order Tow-Thomas transimpedance filter takes a
DAC's current, a switched RP-CP pole (7/20/50 MHz) with its SP switches inside A3's own loop follows,
and a 25 % passive voltage-sampling mixer, fed by a quadrature LO generator from a 2.8 GHz clock, drives
1 pF per RF side; at each power-up a successive-approximation search in SystemVerilog cancels the
baseband offset. The technique follows Giannini et al., "A Multiband LTE SAW-less Modulator with
-160dBc/Hz RX-Band Noise in 40nm LP CMOS", ISSCC 2011, paper 21.6.

## Block diagram

```
                            I path (Q path identical)
 bench DAC ─► A1 TIA ─► A2 lossy int. ─► A3 int. ─► a3 ─SPx─► nx_x ─RPx─┬─► CP ─► lo_mixer ─► rfp/rfn
 (Ro‖Co)      R1‖C1     ▲                  ▲                 │          │ (200 pF  (logen     1 pF
    ▲                   └─SFr_x─RF_x───────┼─────────────────┤          │  diff.)   + mixer)  per side
 trim_idac (8 b)                           └─SFc_x─C3_x──────┘          │            ▲ clk 2.8 GHz
    ▲                                                          comparator (I/Q mux, swap)
    └──────── cal logic (SystemVerilog, clk_cal 26 MHz): trim codes, strobe, selq, swap, en ◄──┘
```

Cells (cells/, one hand-written SPICE subcircuit a file): opamp, tilpf, pole, trim_idac, comparator,
logen, mixer, lo_mixer, bias and the top kalmod. Logic (rtl/): kalmod_cal (the calibration search),
kalmod_ctrl (pole setting decode), kalmod_cosim (the d_cosim wrapper for the benches).

## Results

All figures below come from one run, **CI run R1**: `bash .ci/run` (which calls `make test`) in a clean
clone of commit fb8d052, started 2026-12-19 22:30 UTC on an 8-core machine; its wall time is given at
the end of the table. The one exception is the cnr_48m row, which comes from **run R1b**: `signoff sim
signoff/kalmod.toml cnr --corner C` at each of the five corners, 2026-12-19 23:43 UTC. R1b was run after
the cnr bench's stand-in switch was replaced by the mixer's own (design notes B12); R1 had read
-160.8 dBc/Hz worst with the stand-in. Source: schematic (transistors; no layout is drawn yet). Worst = the worst value
over the corners (and seeds) that the row runs.

| row | limit | worst (corner) | other corners | status |
|---|---|---|---|---|
| cnr_48m, CNR at 48 MHz, 20 MHz pole (dBc/Hz), run R1b | ≤ −153 | −161.3 (fast_cold) | typ −163.9, slow_cold −165.5, slow_hot −165.7, fast_hot −161.9 | met; stretch −158 met too |
| sideband_loss, mixer input to RF, 14 MHz (dB) | ≤ 3, typ | 1.31 (typ) | slow_hot 2.31 (not bound) | met on the schematic (the extracted core is not built) |
| image, same run (dBc) | ≤ −30 | −69.8 (slow_cold) | typ −72.8, slow_hot −72.9, fast_hot −74.9, fast_cold −78.8 | met on the schematic |
| im3, 4 + 5 MHz, 0.2 V peak each, 50 MHz pole (dBc) | ≤ −55 | −60.1 (slow_hot) | typ −66.1, slow_cold −63.9, fast_hot −67.2, fast_cold −70.3 | met |
| offset, residual after calibration, 20 seeds (mV) | ≤ 2.5 | 0.68 (fast_cold, seed 11) among the 56 runs that gave a figure | typ 0.42 (13 of 20 seeds), slow_cold 0.34 (2 of 20), slow_hot 0.16 (1 of 20), fast_hot 0.60 (20 of 20) | **not met**: the cal bench's operating point fails for 44 of 100 runs (18 at slow_cold, 19 at slow_hot, 7 at typ), which give no figure; pending |
| pm_filter, 7 / 20 / 50 MHz (deg) | ≥ 50 | 69.8 (fast_cold, 50 MHz) | typ 73.6 | met |
| pm_cmfb, 7 / 20 / 50 MHz (deg) | ≥ 50 | 56.8 (fast_cold, 50 MHz) | typ 60.9 | met |
| power, LO on, 0.25 Vrms 3.5 MHz tone (mW) | ≤ 30, typ | 22.8 (typ) | | met (budget 23 mW) |
| logic_bench, failures of the logic's bench | 0 | 0 (5,550 calibrations) | | met |
| model_gain, aclr_model, flow_setup, flow_hold, flow_drc | | not built | | pending (third step of the plan) |
| a3_window_7mhz (project row, second review case 2), margin (mV) | ≥ 0 | −44.5 (slow_hot) | typ 18.2, slow_cold 18.2, fast_hot 15.1, fast_cold 57.7 | **not met** at slow_hot; pending |
| startup_cm (project row, second review case 4), common-mode error after a power-up ramp (mV) | ≤ 50 | 19.0 (fast_cold) | typ 14.3 | met |
| mixer_vgs_max (project row, R6), largest mixer-switch and gate-bias VGS/VGD, LO start included (V) | ≤ 1.5 | 1.344 (fast_cold) | typ 1.251 | met |

The whole modulator at typ (bench power, the same run): a 3.5 MHz DAC tone at 0.254 Vrms differential
at the mixer input (DAC at 47.6 % of full scale) comes out as the upper sideband at 1.4035 GHz with the LO
from the 2.8 GHz clock: wanted sideband −1.37 dB against the mixer input, image −54.1 dBc, LO
feedthrough −44.7 dBc (with the trim codes at mid-scale, no calibration), power 22.8 mW.

Calibration with the logic in the loop (bench cal, the same run): residuals of 0.04 to 0.68 mV with
cal_err = 0 on every run that gave a figure; the worst is 0.68 mV (fast_cold, seed 11); at typ the
worst of the 13 seeds that gave a figure is 0.42 mV (seed 15). One cal run took 161 to 212 s in that run
(over the 1.5 minutes of the plan's budget, architecture, section 4); the search itself
takes 5.3 us of circuit time.

Run time of CI run R1: 70.7 minutes of wall time (`make test` 4,240 s) and 411 core-minutes (the
processes' user time); its verdict was SIGNOFF OPEN (every failed item is on signoff/pending). That is
over the plan's budget of 200 core-minutes for the sign-off run (architecture, section 4): the cal
bench alone takes about 100 runs of 3 minutes; see docs/design-notes.md (K12, K13).

## Set up and run on a fresh machine

The machine needs ngspice (45), Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit under
$PDK_ROOT, GNU make and bash, and the sign-off command `signoff` (see below). `.ci/run` installs the
Debian packages and checks the rest.

    make sim CORNER=typ TEMP=27 VDD=1.2    # the whole modulator on transistors (about 22 minutes)
    make test                              # input cases, then the whole sign-off run; prints signoff/pending

## Commands of the specification

    make sim CORNER=slow TEMP=-40 VDD=1.08   # whole modulator: DAC tone to RF, LO on (bench power)
    make cal SEED=7                          # calibration with the logic in the loop, mismatch draw 7
    make layout && make pex                  # not built yet: exit non-zero (lo_mixer is not drawn)
    make model                               # not built yet: exit non-zero (the real-number model)

- `make sim`: CORNER is typ, slow or fast (the process with its resistor and capacitor corners: slow
  takes ss with high R and C, fast takes ff with low R and C); TEMP from -40 to 105 C; VDD from 1.08 to
  1.32 V. It prints power_mw, gain_db, image_dbc, loft_dbc, vin_vrms and dac_share.
- `make cal SEED=N`: runs the cal bench at typ with signoff's mismatch draw N (two samples, seeds N0001
  and N0002) and prints each residual (offset_i_mv, offset_q_mv, offset_mv), cal_err and the codes. The
  sign-off run's offset row uses seeds 1 to 20 at every corner.
- `make logic`: the calibration logic's own SystemVerilog bench.
- Bad input (an unknown corner, TEMP or VDD out of range or not a number, a SEED that is not a positive
  integer, a PDK_ROOT without the kit) gets a one-line error and a non-zero exit before anything runs or
  is emptied; tests/cases/ holds these cases, which `make test` runs first.

## Sign-off

The project needs the sign-off command `signoff` (installed on this kind of machine; not part of the
repository). `make test` runs `signoff run signoff/kalmod.toml`, which judges every row of the
specification over its corners and mismatch seeds and compares the locked limits
(signoff/kalmod.limits.toml, an equal copy of the specification's). Its last line is the verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on
signoff/pending, which lists every row not met yet with its worst figure and corner, and every part of
the specification not built yet; CI prints it.

## Documents

- docs/design-notes.md: each design failure met on the way, its cause and fix.
- docs/review.md: the design-review findings and second-review cases, each with the test or run that
  answers it.
