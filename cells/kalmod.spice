* kalmod - top level of the modulator: I and Q baseband paths, trim DACs, comparator, LO generator
* and mixer core, bias. The calibration logic (rtl/kalmod_cal.sv) sits outside this netlist and reaches
* it through the digital pins below; in the benches it runs through d_cosim.
* ports: iinp_i iinn_i iinp_q iinn_q   DAC current inputs of the I and Q paths (0-200 uA per side)
*        clkp clkn                     2.8 GHz differential LO clock
*        rfp rfn                       RF outputs (drive the pre-PA's 1 pF per side)
*        ibias                         10 uA bench bias current, sunk here
*        ti7..ti0 tq7..tq0             trim codes of the I and Q paths (offset binary, 128 = zero)
*        swap selq cmpclk              comparator input swap, I/Q select and strobe (rising edge decides)
*        comp                          comparator decision (1: selected path positive after the swap)
*        en                            LO and mixer enable (low during calibration)
*        sel2 sel1 sel0                one-hot pole setting: 7, 20, 50 MHz
*        vdd vss                       1.08-1.32 V supply and ground
* assumes: logic levels 0/vdd on the digital pins; the DAC sources 100 uA +/- signal into each input.
.include tilpf.spice
.include pole.spice
.include trim_idac.spice
.include comparator.spice
.include lo_mixer.spice
.include bias.spice
.subckt kalmod iinp_i iinn_i iinp_q iinn_q clkp clkn rfp rfn ibias
+ ti7 ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0
+ swap selq cmpclk comp en sel2 sel1 sel0 vdd vss
* bias: the bench current, the common-mode reference and one 10 uA branch for each block (ib_mx
* feeds the mixer's gate-bias replica, so that the core draws no current from vcm)
xbias ibias vcm ib_fi ib_fq ib_ti ib_tq ib_mx vdd vss bias
* I path: filter, switched pole; its CP nodes (cpip, cpin) are the mixer's and comparator's I inputs
xfi iinp_i iinn_i a3ip a3in nx7ip nx7in nx20ip nx20in nx50ip nx50in sel2 sel1 sel0 vcm ib_fi vdd vss tilpf
xpi a3ip a3in nx7ip nx7in nx20ip nx20in nx50ip nx50in cpip cpin sel2 sel1 sel0 vdd vss pole
xti ti7 ti6 ti5 ti4 ti3 ti2 ti1 ti0 iinp_i iinn_i ib_ti vdd vss trim_idac
* Q path: the same
xfq iinp_q iinn_q a3qp a3qn nx7qp nx7qn nx20qp nx20qn nx50qp nx50qn sel2 sel1 sel0 vcm ib_fq vdd vss tilpf
xpq a3qp a3qn nx7qp nx7qn nx20qp nx20qn nx50qp nx50qn cpqp cpqn sel2 sel1 sel0 vdd vss pole
xtq tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0 iinp_q iinn_q ib_tq vdd vss trim_idac
* calibration comparator on the CP nodes of both paths
xcmp cpip cpin cpqp cpqn selq swap cmpclk comp vdd vss comparator
* LO generator and mixer core onto the RF outputs
xcore cpip cpin cpqp cpqn clkp clkn en vcm rfp rfn ib_mx vdd vss lo_mixer
.ends kalmod
