# kalmod real-number model

The model is a SystemVerilog description of the whole modulator in real numbers. It runs in Icarus
Verilog at a fixed time step, with the calibration logic of rtl/ in its loop, and it takes every
parameter from block simulations that the model bench makes at the same corner. It serves the records
that are too long for transistors (the calibration over many seeds, multitone spectra, long IM3 runs)
and is held to the transistors on one figure, the wanted-sideband gain (row model_gain, 0.5 dB).

## Files

| file | contents |
|---|---|
| model/kalmod_model.sv | the model, with rtl/kalmod_cal.sv instantiated in its loop |
| model/kalmod_model_tb.sv, model/run_model.sh | its Icarus runs: tone, multitone, calibration, filter |
| model/params.sh, model/fit.py, model/blocks/*.sp | the block runs at the corner and their fit into params.txt |
| model/reference.sp | the whole path on transistors, gain only, half a tone period read |
| model/bench.sh, model/range.sh | benches model and modelrange |

Built as planned, with these choices (design notes E2 to E8): the bilinear transform is prewarped at
8.75 MHz; the mixer's gain is taken at 14 MHz from a core run that repeats ssb's stimulus; modelrange
takes the path at DC from the trim runs, with no filter or odd term; the model's offset_mv is its bare
residual, because its comparator draws noise at every decision. The long records (the 1,000-seed
calibration, multitone spectra) and the IM3 record with the running mixer are not built yet.

## Plan

The first plan was reviewed before any model code was written (design review M1 to M10); this is the
plan after that review.

### Signal path

We model each path (I and Q) from the DAC's differential current to the mixer input, then the mixer
and the load. All signals are differential voltages or currents. The time step is 1/(32 x 26 MHz) for
the baseband and the calibration. The mixer is modelled on the complex envelope around fLO, so no
signal in the model runs at RF.

| block | model | parameters (from) |
|---|---|---|
| TIA and Tow-Thomas biquad | v_a3 = H_f(s) (i_dac + i_trim), a real pole and a complex pair, bilinear transform at the time step | R_tia, f_p, f_0, Q: a magnitude fit from 100 kHz to 30 MHz of a quadrature .ac of both paths with the pole and the mixer port equivalent, at each pole setting; the bench gives no figure when the fit misses the sweep by more than 0.05 dB at the tone (M2) |
| switched pole and the mixer's load | I and Q together: C dv_I/dt = (a3_I - v_I)/R - kG(v_I + v_Q), C dv_Q/dt = (a3_Q - v_Q)/R - kG(v_Q - v_I), which makes the two sidebands see different gains (M1) | R and C per setting from the same sweep; k and G = 2 fLO CL from the core's transient |
| path nonlinearity | odd term at the mixer input, v = v_lin - a3 v_lin^3 | a3 = (4/3) 10^(IM3/20) / A^2 from a short two-tone transient of the im3 circuit at in-band tones (M5) |
| trim DAC | a current at the TIA input, (code - 128) I_lsb, so that its steps settle through the path (M7) | I_lsb from a .dc of trim_idac into the TIA with the mixer off (M8) |
| comparator | sign(v_p - v_n + v_os1 + (-1)^swap v_os2 + n) at the strobe, n Gaussian | sigma_n from .noise of the paths and the preamplifier at code 128 (M9); v_os1 (before the swap) and v_os2 (after it) drawn for the long records (M6) |
| mixer | complex envelope: rf = G_m z + G_i conj(z), z = I - jQ | G_m, G_i from a core transient at the same corner (extracted lo_mixer, pole cell, 1 pF loads), half a tone period read |

### Calibration

kalmod_cal (rtl/, not a copy) runs on a 26 MHz clock inside the model. The comparator model feeds its
comp input, its trim codes drive the trim current, and en gates the mixer model. The model's own
offset after calibration is read over cal_meas, as the cal bench does.

### Benches

`model` (a command bench listing its blocks in cell), at each corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST: the block runs above, the fit into a parameter file in the run folder (no number
typed in, no cache), Icarus on the model (an 8.75 MHz in-band I/Q tone from the DAC at the power
bench's level, 20 MHz pole; a 10 MHz-wide multitone for aclr_dbc; a calibration for offset_mv), and the
transistor reference: the whole path at the same corner, LO running, the same tone, read for gain only
over a short window. gain_error_db = |model - transistors| in dB of RF wanted sideband over DAC current.

`modelrange` (a short command bench, no transistor transient): the trim and path .dc runs, the
comparator's noise and Icarus calibrations with the budget's split of offsets at the range ends, path
+/-52 mV and comparator +/-23 mV in all four sign pairs (M8). It prints range_offset_mv, held by a
project row (model_range, at most 2.5 mV). The planted fault aims at it (M3, M4): trim_idac's replica
resistor drawn at twice its length, so that the LSB halves, the trim spans about +/-44 mV and the
calibration ends at a range end.

Budget (M4): model at about 8 to 11 minutes a corner (the reference is the larger part), modelrange
about 0.5 minutes a corner, and the planted fault reruns modelrange only.

### Long records (make targets, results recorded in doc/)

- `make model-cal`: 1000 seeds at each corner with offsets drawn from mismatch samples of the path at
  code 128 and of the comparator's threshold normal and swapped (M6).
- `make model-aclr`: multitone spectra.
- IM3 with lo_mixer switching into its 1 pF loads at slow_hot on the extracted core, with 8 and 10 MHz
  tones (a 0.5 us common period), about 35 minutes on transistors (M10).
