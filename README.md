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

RESULTS_PLACEHOLDER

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

The digital pins swing 0/vdd. The calibration logic (rtl/kalmod_cal.sv) drives the trim, comparator and
en pins and reads comp. It runs at power-up, after rst_n is released once the supply and bias have
ramped, and on cal_start. With en low, it searches 7 bits on the even trim codes for I and Q side by
side, once straight and once with the comparator's inputs swapped, and loads c1 + c2 + 1. It then holds
en low for N_END cycles, raises cal_meas for N_MEAS cycles and sets en and cal_done. The logic's
parameters are the settle counts N_SETTLE = 7 and N_SETTLE_LSB = 5 clk_cal cycles, N_END = 10 and
N_MEAS = 4, with clk_cal at 26 MHz.

## Set up and run on a fresh machine

The machine needs ngspice 45, Icarus Verilog, Yosys with read_slang, Magic, Netgen, KLayout, the IHP
SG13G2 kit under $PDK_ROOT, GNU make, bash, python3 and the sign-off command `signoff` (see below).
`.ci/run` installs the Debian packages and checks the rest.

    make sim CORNER=typ TEMP=27 VDD=1.2    # the whole modulator on transistors (about 4 minutes)
    make test                              # input cases, the drawing, every sign-off run, then signoff/pending

## Commands of the specification

    make sim CORNER=slow TEMP=-40 VDD=1.08   # whole modulator: DAC tone to RF, LO on (bench power)
    make cal SEED=7                          # calibration from power-up with the logic in the loop
    make layout && make pex                  # lo_mixer drawn in Magic, DRC, LVS, C-only extraction
    make model                               # not built yet: exit non-zero (the real-number model)

- `make sim` takes CORNER typ, slow or fast (the process with its resistor and capacitor corners: slow
  takes ss with high R and C, fast takes ff with low R and C), TEMP from -40 to 105 C and VDD from 1.08
  to 1.32 V. It prints power_mw, gain_db, image_dbc, loft_dbc, vin_vrms and dac_share.
- `make cal SEED=N` runs the cal bench at typ with signoff's mismatch draw N (two samples) and prints
  each residual, the decision noise, cal_err and the codes. The sign-off run's offset row uses seeds 1 to
  20 at every corner.
- `make layout` draws lo_mixer into build/layout and runs the kit's DRC through signoff; `make pex` runs
  LVS and writes the C-only extraction to build/extracted.
- `make logic` runs the calibration logic's own SystemVerilog bench.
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
- doc/design_review.rst is the review table: each design-review finding with the test or run that
  covers it.
