# kalmod datasheet

kalmod is a quadrature baseband-to-RF modulator in IHP SG13G2 for the transmitter of a SAW-less FDD
cellular transceiver. It takes the I and Q currents of a DAC and drives 1 pF per side of a pre-PA input
at a 1.4 GHz carrier, with its noise at the 48 MHz TX-RX offset of band XI held at -153 dBc/Hz or
below. The technique follows Giannini et al., "A Multiband LTE SAW-less Modulator with -160dBc/Hz
RX-Band Noise in 40nm LP CMOS", ISSCC 2011, paper 21.6.

## Design

Each path (I and Q) has a 10 MHz third-order Butterworth transimpedance filter: a TIA (A1) ahead of a
Tow-Thomas biquad (A2, A3), all fully differential two-stage op-amps with class-AB outputs. A switched
RP-CP pole follows at 7, 20 or 50 MHz. Its series switch SP sits inside A3's own loop, because the
biquad's feedback (C3 and RF of the chosen setting) is taken from the switch's far end. The pole's
capacitor filters the DAC's and the filter's noise at the 48 MHz offset.

The mixer is a 25 % duty-cycle passive voltage-sampling mixer of eight NMOS switches. A divide-by-2
LO generator forms its four phases from the 2.8 GHz differential clock, and the LO is AC-coupled onto
a gate bias that tracks a replica threshold above the baseband common mode. The LO generator and the
mixer (lo_mixer) are drawn in Magic from the kit's device generators and simulated as their extraction.
The core must be simulated with each device's fingers merged into one ng device, as `make extract`
writes it. On Magic's per-finger netlist the kit's model gives every finger the whole outer fringe
capacitance, and the LO phases fail to form at slow_cold and slow_hot.

At power-up a successive-approximation search cancels each path's offset with an 8-bit trim current
DAC at the TIA input. A comparator with a two-stage preamplifier ahead of a dynamic latch decides, and
its offset cancels between a normal and a swapped pass.

## Performance

Figures come from CI run R8 (`bash .ci/run` on a clean clone of commit 79c8383, 2026-12-21 03:48 UTC),
with lo_mixer as its extraction and every other block as its schematic, unless another run is named.
Its verdict is SIGNOFF PASS.
The corners are typ (tt, 27 C, 1.2 V), slow_cold and slow_hot (ss with high R and C, -40 and 105 C,
1.08 V), and fast_cold and fast_hot (ff with low R and C, -40 and 105 C, 1.32 V).

| row | limit | typ | slow_cold | slow_hot | fast_cold | fast_hot | source |
|---|---|---|---|---|---|---|---|
| CNR at 48 MHz, 20 MHz pole (dBc/Hz) | ≤ -153 | -163.9 | -166.5 | -164.8 | -162.8 | -160.8 | schematic, .noise |
| wanted-sideband loss, 14 MHz, mixer input to RF (dB) | ≤ 3 at typ | 1.41 | | | | | extracted core |
| image, same run (dBc) | ≤ -30 | -62.0 | -44.1 | -40.7 | -59.0 | -70.3 | extracted core, ideal clock |
| image with mismatch, 10 seeds at typ (dBc) | ≤ -30 | -38.9 worst | | | | | extracted core, ideal clock |
| baseband IM3, 4 + 5 MHz, 50 MHz pole (dBc) | ≤ -55 | -65.5 | -60.4 | -57.1 | -70.1 | -66.9 | schematic |
| residual offset after calibration, 20 seeds (mV) | ≤ 2.5 | 1.07 | 1.15 | 1.34 | 2.15 | 1.35 | schematic, logic in the loop |
| filter loop phase margin, worst setting (deg) | ≥ 50 | 73.2 | 73.3 | 71.7 | 72.3 | 72.5 | schematic |
| CMFB phase margin, each op-amp's loop broken at its CMFB diode, worst setting (deg) | ≥ 50 | 56.4 | 51.1 | 54.6 | 53.7 | 55.5 | schematic |
| supply power, LO on, 0.25 Vrms tone (mW) | ≤ 30 at typ | 28.4 | 20.4 | 21.0 | 36.4 | 36.6 | extracted core |
| whole modulator, wanted sideband against the mixer input (dB) | ≥ -3 at typ | -1.47 | -1.67 | -2.36 | -1.20 | -1.44 | extracted core |
| whole modulator, image (dBc) | ≤ -30 | -49.9 | -44.7 | -41.8 | -55.1 | -52.7 | extracted core, ideal clock |
| other loops' phase margin (deg) | ≥ 50 | 74.4 | 62.7 | 69.4 | 76.5 | 70.9 | extracted core |
| model against transistors, wanted-sideband gain (dB) | ≤ 0.5 | 0.045 | 0.081 | 0.007 | 0.030 | 0.081 | model and extracted core |
| model ACLR, 10 MHz multitone (dBc, stretch) | ≤ -40 | -50.5 | -36.5 | -44.8 | -53.5 | -50.2 | model |
| model residual, offsets at the range ends (mV) | ≤ 2.5 | 0.05 | 0.35 | 0.64 | 0.62 | 0.78 | model |
| A3's class-AB window margin, 7 MHz setting (mV) | ≥ 0 | 25.0 | 9.7 | 15.7 | 29.3 | 25.1 | schematic |
| comparator threshold at the cal bench's tolerance (mV) | ≤ 0.1 | 0.023 | 0.014 | 0.014 | 0.005 | 0.033 | schematic |
| output common mode after power-up (mV) | ≤ 50 | 9.0 | 12.7 | 10.6 | 12.0 | 7.1 | schematic |
| largest mixer-device VGS or VGD (V) | ≤ 1.5 | 1.283 | 1.247 | 1.173 | 1.396 | 1.392 | extracted core |
| logic: setup slack, hold slack (ns), DRC errors | ≥ 0, ≥ 0, 0 | 14.156, 0.120, 0 | | | | | routed logic |

Power, gain and image at the corners other than typ are printed but not bound by the specification.
ssb and power read half a tone period, so the image at the slow corners takes in the end of the
core's start and reads high (design notes N7). The offset's 2.15 mV at fast_cold is one seed (17) of
twenty; the next is 1.12 mV. In that run the comparator's normal and swapped Q thresholds centred 1.8 mV
below zero, where a design run of the same seed with the trim DAC's earlier return centred them within
0.3 mV; why is open (design notes K28). The model's ACLR misses its stretch limit at slow_cold,
where the path's two-tone products are lopsided and one odd term stands in for them (design notes E9).
The slack and DRC figures are the routed logic's (kalmod_logic, 194 x 194 um in design run flow2, the kit's stock
flow); the hold slack is the fast corner's.

The drawn core is 62,309 um2 (347.0 x 179.6 um). It passes the kit's DRC with no error and LVS, and
lo_margin holds on its extraction at every corner: four ordered, non-overlapping 25 % phases from a
3.08 GHz clock.

## Pins

| pin | direction | function |
|---|---|---|
| iinp_i, iinn_i, iinp_q, iinn_q | in | DAC currents of the I and Q paths, 0 to 200 uA per side, 100 uA at mid-scale |
| clkp, clkn | in | 2.8 GHz differential clock, 0 to vdd; it must run before en rises |
| rfp, rfn | out | RF outputs into 1 pF per side |
| ibias | in | 10 uA bias current, sunk by the IP |
| ti7..ti0, tq7..tq0 | in | trim codes of the I and Q paths, offset binary (128 is zero) |
| swap, selq, cmpclk | in | comparator input swap, I/Q select and strobe (the rising edge decides) |
| comp | out | comparator decision, 1 when the selected path is positive after the swap |
| en | in | LO and mixer enable, low during calibration; low clamps the switch gates to vss |
| sel2, sel1, sel0 | in | one-hot pole setting: 7, 20, 50 MHz |
| vdd, vss | supply | 1.08 to 1.32 V and ground |

Each clock pin must be driven rail to rail from 50 ohm or less with edges of 30 ps or less, as in the
lo_margin bench; from a weaker driver, such as a kit inv_8 through 50 ohm, the LO does not run at
slow_cold and slow_hot. The image figures are for an ideal source with 16 ps edges and no skew; the
drawn clkn input carries more wire capacitance than clkp, so a source's output resistance delays clkn
and raises the image.

The calibration logic (rtl/kalmod_cal.sv) drives the trim, comparator and en pins and reads comp.

| logic pin | direction | function |
|---|---|---|
| clk_cal | in | 26 MHz |
| rst_n | in | asynchronous reset, active low; its release starts a calibration |
| cal_start | in | a rising edge restarts a calibration |
| cal_meas | out | high while the final codes are settled and en is low (the residual's read window) |
| cal_done | out | high once the calibration has finished and en is high |
| cal_err | out | a pass ended at a range end |

## Calibration

Release rst_n once the supply and the bias have ramped (the benches release it 0.8 us after the
start of a 0.5 us ramp). The logic then runs with en low:

1. Both trim codes start at mid-scale (128).
2. A 7-bit search on the even codes runs for I and Q side by side. Each trial code settles for 7
   clk_cal cycles (bits 6 to 4) or 5 cycles (bits 3 to 0), then the comparator decides I, then Q.
3. The search runs again with the comparator's inputs swapped and its decision inverted, and the
   final code is c1 + c2 + 1 of the two passes. cal_err is set if a pass ended at a range end.
4. The final codes settle for N_END = 10 cycles, cal_meas is high for N_MEAS = 4 cycles, and then en
   and cal_done rise.

At 26 MHz the whole sequence takes 139 clk_cal cycles, about 5.35 us from rst_n to cal_done. The
trim's final LSB is 0.70 mV at the mixer input (0.67 mV at slow_cold), and its codes 0 and 254 give
-90.0 and +88.6 mV at typ (the model review's scratch run trimlsb, mixer off).

## Curves

The plots are made by scripts/plots.py (`make plots`) from the runs named under each. The layout
plot comes from the drawn core.

![Filter response](plots/response.png)

The path's response from the DAC current to the mixer input at each pole setting, with the mixer's
load as its port equivalent (bench response at typ, run under build/plots/response). The -3 dB
frequency is 8.1, 9.9 and 10.4 MHz at the three settings.

![Output spectrum](plots/spectrum.png)

`make sim` at typ (bench power, run under build/plots/power): the RF output over the half tone period
that the power bench reads, through a Hann window. The line near 4.2 GHz is the mixer's third harmonic
(3 fLO - 8.75 MHz), 11 dB under the wanted sideband, and the small line at 2.8 GHz is the clock's.

![Calibration](plots/calibration.png)

One calibration at typ (bench cal, the first draw of mismatch seed 7, run under build/plots/cal): both trim codes and both paths' voltage at the
mixer input from power-up to cal_done.

![lo_mixer layout](lo_mixer_layout.png)

The drawn core: the LO generator and the mixer's switch row between the baseband inputs and the RF
outputs.
