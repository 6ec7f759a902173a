* lo_mixer — the core: quadrature LO generator and 25 % passive mixer (leaf; to be drawn and extracted)
* ports: ip in qp qn clkp clkn en vcm rfp rfn ibias vdd vss
*   ip in qp qn  baseband inputs (the poles' CP nodes), common mode vcm
*   clkp clkn    2.8 GHz differential clock, 0/vdd
*   en           0/vdd from the calibration logic; 0: LO phases low, gate bias and gates at vss
*   vcm          0.42 V reference, high impedance: it reaches one PMOS gate only (leakage)
*   ibias        10 uA sourced in by the bias cell's PMOS mirror (ib_mx), sunk by an NMOS diode here
*   rfp rfn      RF outputs, 1 pF per side (pre-PA input)
* assumes: the inputs are driven through RP with CP (200 pF per side) as in architecture section 2.
* Until drawn, the schematic carries estimated wiring capacitance on the LO and RF nets (cw_*);
* the extraction replaces them.
.include logen.spice
.include mixer.spice

.subckt lo_mixer ip in qp qn clkp clkn en vcm rfp rfn ibias vdd vss
xlo clkp clkn en lo0 lo1 lo2 lo3 vdd vss logen
xmx ip in qp qn lo0 lo1 lo2 lo3 en vcm rfp rfn ibias vdd vss mixer
* estimated wiring (removed when drawn): LO routes ~150 um from the drivers to the MIM plates,
* RF nets ~100 um across the switch array to the outputs
cw_lo0 lo0 vss 30f                                     ; estimated wiring
cw_lo1 lo1 vss 30f                                     ; estimated wiring
cw_lo2 lo2 vss 30f                                     ; estimated wiring
cw_lo3 lo3 vss 30f                                     ; estimated wiring
cw_rfp rfp vss 20f                                     ; estimated wiring
cw_rfn rfn vss 20f                                     ; estimated wiring
.ends lo_mixer
