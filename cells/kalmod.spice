.include tilpf.spice
.include pole.spice
.include trim_idac.spice
.include comparator.spice
.include lo_mixer.spice
.include bias.spice

.subckt kalmod iinp_i iinn_i iinp_q iinn_q clkp clkn rfp rfn ibias
+ ti7 ti6 ti5 ti4 ti3 ti2 ti1 ti0 tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0
+ swap selq cmpclk comp en sel2 sel1 sel0 vdd vss

* BIAS
* ib_mx feeds the mixer's gate-bias replica, so that the core draws no current from vcm.
xbias ibias vcm ib_fi ib_fq ib_ti ib_tq ib_mx vdd vss bias

* I PATH
* The CP nodes (cpip, cpin) are the mixer's and the comparator's I inputs.
xfi iinp_i iinn_i a3ip a3in nx7ip nx7in nx20ip nx20in nx50ip nx50in sel2 sel1 sel0 vcm ib_fi vdd vss tilpf
xpi a3ip a3in nx7ip nx7in nx20ip nx20in nx50ip nx50in cpip cpin sel2 sel1 sel0 vdd vss pole
xti ti7 ti6 ti5 ti4 ti3 ti2 ti1 ti0 iinp_i iinn_i ib_ti vdd vss trim_idac

* Q PATH
xfq iinp_q iinn_q a3qp a3qn nx7qp nx7qn nx20qp nx20qn nx50qp nx50qn sel2 sel1 sel0 vcm ib_fq vdd vss tilpf
xpq a3qp a3qn nx7qp nx7qn nx20qp nx20qn nx50qp nx50qn cpqp cpqn sel2 sel1 sel0 vdd vss pole
xtq tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0 iinp_q iinn_q ib_tq vdd vss trim_idac

* CALIBRATION COMPARATOR
xcmp cpip cpin cpqp cpqn selq swap cmpclk comp vdd vss comparator

* LO GENERATOR AND MIXER
xcore cpip cpin cpqp cpqn clkp clkn en vcm rfp rfn ib_mx vdd vss lo_mixer
.ends kalmod
