kalmod design review table
==========================

Each finding of the design reviews of the plan is listed with its failing case, its severity, the fix
or the reason for none, and the test or run that covers it. R1 to R10 come from the review of the
first plan, R11 to R15 from the review of the plan for the second step of work. S1 to S4 are the cases
of the second review of the plan (found by reading the plan and the specification, nothing simulated),
and F1 on are findings of our own work. Severity is *high* where a limit of the specification fails,
*medium* where a budget of the plan or a project row fails, and *low* otherwise.

Figures name their run. CI run R2 is the sign-off run of this step (see the README). Design runs are
`signoff sim` of one bench at one corner.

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
     - PENDING
     - high
     - PENDING
     - PENDING
   * - R12
     - PENDING
     - high
     - PENDING
     - PENDING
   * - R13
     - PENDING
     - high
     - PENDING
     - PENDING
   * - R14
     - PENDING
     - medium
     - PENDING
     - PENDING
   * - R15
     - PENDING
     - medium
     - PENDING
     - PENDING
