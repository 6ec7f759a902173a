kalmod model block trim_noise: trim DAC current per code and the paths' noise at code 128, mixer off
* path_i.txt, path_q.txt = frequency and noise density (V/sqrt(Hz)) of v(cp+) - v(cp-)

* COMPARATOR
* Instantiated first, so that it draws the same mismatch sample here as in the preamplifier deck
* (benches/cal/preamp.sp), where it stands alone: ngspice draws in netlist order.
xcmp cpip cpin cpqp cpqn selq swap strobe comp vdd 0 comparator

* SUPPLY, BIAS AND SELECT
vdd vdd 0 {vdd}
vbb vbb 0 {vdd}
ib vbb ibias dc 10u
xbias ibias vcm ib_fi ib_fq ib_ti ib_tq ib_mx vdd 0 bias
xdmx ib_mx ib_mx 0 0 sg13_lv_nmos w=4u l=2u
vs2 sel2 0 0
vs1 sel1 0 {vdd}
vs0 sel0 0 0

* BENCH DAC AT MID-SCALE
* iacip and iacqp are the .noise input references only.
vret ret 0 0.42
vctl ctl 0 0
xdaci iinp_i iinn_i ctl ret bench_dac
xdacq iinp_q iinn_q ctl ret bench_dac
iacip ret iinp_i dc 0 ac 1u
iacqp ret iinp_q dc 0 ac 1u

* I PATH
* The trim DAC's outputs reach the TIA's inputs through 0 V probes.
xfi iinp_i iinn_i a3ip a3in nx7ip nx7in nx20ip nx20in nx50ip nx50in sel2 sel1 sel0 vcm ib_fi vdd 0 tilpf
xpi a3ip a3in nx7ip nx7in nx20ip nx20in nx50ip nx50in cpip cpin sel2 sel1 sel0 vdd 0 pole
xti ti7 ti6 ti5 ti4 ti3 ti2 ti1 ti0 tip tin ib_ti vdd 0 trim_idac
vtip tip iinp_i 0
vtin tin iinn_i 0

* Q PATH
xfq iinp_q iinn_q a3qp a3qn nx7qp nx7qn nx20qp nx20qn nx50qp nx50qn sel2 sel1 sel0 vcm ib_fq vdd 0 tilpf
xpq a3qp a3qn nx7qp nx7qn nx20qp nx20qn nx50qp nx50qn cpqp cpqn sel2 sel1 sel0 vdd 0 pole
xtq tq7 tq6 tq5 tq4 tq3 tq2 tq1 tq0 tqp tqn ib_tq vdd 0 trim_idac
vtqp tqp iinp_q 0
vtqn tqn iinn_q 0

* COMPARATOR PINS
vselq selq 0 0
vswap swap 0 0
vstrobe strobe 0 0

* TRIM CODES
.param code=128
.func bit(x, k) {floor(x/2**k) - 2*floor(x/2**(k+1))}
vti7 ti7 0 dc {vdd*bit(code, 7)}
vti6 ti6 0 dc {vdd*bit(code, 6)}
vti5 ti5 0 dc {vdd*bit(code, 5)}
vti4 ti4 0 dc {vdd*bit(code, 4)}
vti3 ti3 0 dc {vdd*bit(code, 3)}
vti2 ti2 0 dc {vdd*bit(code, 2)}
vti1 ti1 0 dc {vdd*bit(code, 1)}
vti0 ti0 0 dc {vdd*bit(code, 0)}
vtq7 tq7 0 dc {vdd*bit(code, 7)}
vtq6 tq6 0 dc {vdd*bit(code, 6)}
vtq5 tq5 0 dc {vdd*bit(code, 5)}
vtq4 tq4 0 dc {vdd*bit(code, 4)}
vtq3 tq3 0 dc {vdd*bit(code, 3)}
vtq2 tq2 0 dc {vdd*bit(code, 2)}
vtq1 tq1 0 dc {vdd*bit(code, 1)}
vtq0 tq0 0 dc {vdd*bit(code, 0)}
* The code inverters' guesses follow the code, so that Newton starts near every code's DC point.
.nodeset v(xti.d7b)={vdd*(1-bit(code, 7))} v(xti.d6b)={vdd*(1-bit(code, 6))} v(xti.d5b)={vdd*(1-bit(code, 5))}
.nodeset v(xti.d4b)={vdd*(1-bit(code, 4))} v(xti.d3b)={vdd*(1-bit(code, 3))} v(xti.d2b)={vdd*(1-bit(code, 2))}
.nodeset v(xti.d1b)={vdd*(1-bit(code, 1))} v(xti.d0b)={vdd*(1-bit(code, 0))}
.nodeset v(xtq.d7b)={vdd*(1-bit(code, 7))} v(xtq.d6b)={vdd*(1-bit(code, 6))} v(xtq.d5b)={vdd*(1-bit(code, 5))}
.nodeset v(xtq.d4b)={vdd*(1-bit(code, 4))} v(xtq.d3b)={vdd*(1-bit(code, 3))} v(xtq.d2b)={vdd*(1-bit(code, 2))}
.nodeset v(xtq.d1b)={vdd*(1-bit(code, 1))} v(xtq.d0b)={vdd*(1-bit(code, 0))}

* OPERATING POINTS AND NOISE
* gmin and source stepping fail on this circuit (design notes K12), so Newton starts from the guesses
* of benches/lib/kalmod_nodeset.sp (given by the command) with no stepping. A transient operating point
* is never taken: the command gives no figure when the log shows one. No KLU, because it breaks .noise.
* The trim current at each code is read at the TIA's inputs with both paths at the same code. A reset
* restores ngspice's own stepping, so optran follows each one.
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
optran 1 0 0 5n 1.5u 0.5u

* CODE 128: COMMON MODES AND NOISE
op
let cm_i = (v(cpip) + v(cpin))/2
let cm_q = (v(cpqp) + v(cpqn))/2
let vmix_i = v(cpip) - v(cpin)
let vmix_q = v(cpqp) - v(cpqn)
let it_i = i(vtip) - i(vtin)
let it_q = i(vtqp) - i(vtqn)
echo "cm_i = $&cm_i"
echo "cm_q = $&cm_q"
echo "vmix_i_128 = $&vmix_i"
echo "vmix_q_128 = $&vmix_q"
echo "itrim_i_128 = $&it_i"
echo "itrim_q_128 = $&it_q"
noise v(cpip,cpin) iacip dec 20 1e5 1e10
setplot previous
wrdata path_i.txt onoise_spectrum
noise v(cpqp,cpqn) iacqp dec 20 1e5 1e10
setplot previous
wrdata path_q.txt onoise_spectrum

* CODES 0 AND 254
foreach c 0 254
  alterparam code=$c
  reset
  optran 1 0 0 5n 1.5u 0.5u
  op
  let vmix_i = v(cpip) - v(cpin)
  let vmix_q = v(cpqp) - v(cpqn)
  let it_i = i(vtip) - i(vtin)
  let it_q = i(vtqp) - i(vtqn)
  echo "vmix_i_$c = $&vmix_i"
  echo "vmix_q_$c = $&vmix_q"
  echo "itrim_i_$c = $&it_i"
  echo "itrim_q_$c = $&it_q"
end
echo "trim_noise_done = 1"
.endc
.end
