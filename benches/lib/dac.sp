* dac - the bench DAC (benches only): current steering, per side 0-200 uA with 100 uA at mid-scale,
* sourced into the filter's input, with Ro = 50 kohm || Co = 0.5 pF per side (architecture, section 1).
* ports: outp outn ctl   ctl is a bench voltage in volts = signal current in units of 100 uA
*        (i(outp) = 100 uA * (1 + ctl), i(outn) = 100 uA * (1 - ctl); |ctl| <= 1 is full scale).
* Ro returns to a quiet node (ret) near the filter's input common mode so that its DC share is small.
.subckt bench_dac outp outn ctl ret
gp ret outp value={100u*(1 + v(ctl))}
gn ret outn value={100u*(1 - v(ctl))}
rop outp ret 50k
ron outn ret 50k
cop outp ret 0.5p
con outn ret 0.5p
.ends bench_dac
