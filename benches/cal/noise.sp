kalmod cal noise: the paths' output noise at the final codes, at the comparator's inputs
* path_i.txt, path_q.txt = frequency and noise density (V/sqrt(Hz)) of v(cp+) - v(cp-)

* COMPARATOR
* Instantiated first, so that it draws the same mismatch sample here as in the preamplifier deck
* (benches/cal/preamp.sp), where it stands alone: ngspice draws in netlist order.
xcmp cpip cpin cpqp cpqn selq swap strobe comp vdd 0 comparator

* SUPPLY AND BIAS
vdd vdd 0 dc {vdd}
ib vdd ibias dc 10u
cib ibias 0 0.5p                                ; the bias source's own output capacitance
xbias ibias vcm ib_fi ib_fq ib_ti ib_tq ib_mx vdd 0 bias
rmx ib_mx 0 50k
vret ret 0 dc 0.42
vsel2 sel2 0 0
vsel1 sel1 0 dc {vdd}
vsel0 sel0 0 0

* BENCH DAC
bdip ret iinp_i i = 100u*tanh(max(v(vdd)-v(iinp_i), 0)/0.1)
bdin ret iinn_i i = 100u*tanh(max(v(vdd)-v(iinn_i), 0)/0.1)
bdqp ret iinp_q i = 100u*tanh(max(v(vdd)-v(iinp_q), 0)/0.1)
bdqn ret iinn_q i = 100u*tanh(max(v(vdd)-v(iinn_q), 0)/0.1)
rdip iinp_i ret 50k
rdin iinn_i ret 50k
rdqp iinp_q ret 50k
rdqn iinn_q ret 50k
cdip iinp_i ret 0.5p
cdin iinn_i ret 0.5p
cdqp iinp_q ret 0.5p
cdqn iinn_q ret 0.5p
iacip ret iinp_i dc 0 ac 1u
iacqp ret iinp_q dc 0 ac 1u

* I PATH
xfi iinp_i iinn_i a3ip a3in nx7ip nx7in nx20ip nx20in nx50ip nx50in sel2 sel1 sel0 vcm ib_fi vdd 0 tilpf
xpi a3ip a3in nx7ip nx7in nx20ip nx20in nx50ip nx50in cpip cpin sel2 sel1 sel0 vdd 0 pole
xti ti7 ti6 ti5 ti4 ti3 ti2 ti1 ti0 iinp_i iinn_i ib_ti vdd 0 trim_idac

* Q PATH
xfq iinp_q iinn_q a3qp a3qn nx7qp nx7qn nx20qp nx20qn nx50qp nx50qn sel2 sel1 sel0 vcm ib_fq vdd 0 tilpf
xpq a3qp a3qn nx7qp nx7qn nx20qp nx20qn nx50qp nx50qn cpqp cpqn sel2 sel1 sel0 vdd 0 pole
xtq tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0 iinp_q iinn_q ib_tq vdd 0 trim_idac

* COMPARATOR PINS
vselq selq 0 0
vswap swap 0 0
vstrobe strobe 0 0

* TRIM CODES
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k+1))}
vti7 ti7 0 dc {vdd*bit(code_i, 7)}
vti6 ti6 0 dc {vdd*bit(code_i, 6)}
vti5 ti5 0 dc {vdd*bit(code_i, 5)}
vti4 ti4 0 dc {vdd*bit(code_i, 4)}
vti3 ti3 0 dc {vdd*bit(code_i, 3)}
vti2 ti2 0 dc {vdd*bit(code_i, 2)}
vti1 ti1 0 dc {vdd*bit(code_i, 1)}
vti0 ti0 0 dc {vdd*bit(code_i, 0)}
vtq7 tq7 0 dc {vdd*bit(code_q, 7)}
vtq6 tq6 0 dc {vdd*bit(code_q, 6)}
vtq5 tq5 0 dc {vdd*bit(code_q, 5)}
vtq4 tq4 0 dc {vdd*bit(code_q, 4)}
vtq3 tq3 0 dc {vdd*bit(code_q, 3)}
vtq2 tq2 0 dc {vdd*bit(code_q, 2)}
vtq1 tq1 0 dc {vdd*bit(code_q, 1)}
vtq0 tq0 0 dc {vdd*bit(code_q, 0)}

* NOISE
* The paths' noise at the comparator's inputs, from 100 kHz (slower noise acts as offset over the 5 us
* search) to 10 GHz. The bench sources hold the trim codes (code_i, code_q from the command) and the
* comparator's pins. gmin and source stepping fail on this circuit (design notes K12), so Newton's
* first iteration starts from nodesets at the cal transient's final state (given by the command). If
* that fails, ngspice falls back to its transient operating point, a 1.5 us run with the sources ramped
* over 0.5 us, whose end is not yet the DC point (design notes K24), so the command then gives no
* figure. No KLU, because it breaks .noise.
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
optran 1 0 0 5n 1.5u 0.5u
noise v(cpip,cpin) iacip dec 20 1e5 1e10
setplot previous
wrdata path_i.txt onoise_spectrum
optran 1 0 0 5n 1.5u 0.5u
noise v(cpqp,cpqn) iacqp dec 20 1e5 1e10
setplot previous
wrdata path_q.txt onoise_spectrum
.endc
.end
