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

RESULTS_TABLE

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
