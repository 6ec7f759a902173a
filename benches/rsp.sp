kalmod rsp: on-resistance of the selected SP switch across the swing (design notes, R3)
* The pole cell alone, 7 MHz setting (sel2 = vdd): a3p is swept over A3's whole output window
* (0.10 V to vdd - 0.25 V, beyond the largest swing); nx7p is held 1 mV below it by ideal
* sources, so R_SP = 1 mV / i. Run at slow_cold for the table (highest thresholds, lowest vdd).
* Prints a small table (level in V, R_SP in ohm) and rsp_max_ohm over the window 0.15 V to vdd - 0.3 V.
.include cells/pole.spice

vdd vdd 0 {vdd}
vs2 sel2 0 {vdd}
vs1 sel1 0 0
vs0 sel0 0 0
va a3p 0 0.42
eb nxe 0 a3p 0 1
vd nxe nxm dc 1m
vm nx7p nxm dc 0
va3n a3n 0 0.42
xp a3p a3n nx7p nx7n nx20p nx20n nx50p nx50n outp outn sel2 sel1 sel0 vdd 0 pole
* outputs held at the common mode through a light load (RP carries no current: vm measures SP)
rop outp 0 1meg
ron outn 0 1meg

.control
set num_threads=1
dc va 0.10 1.10 0.05
let vdd0 = v(vdd)[0]
let vl = v(a3p)
let r = 1e-3/i(vm)
let np = length(vl)
echo "rsp table: a3 level (V), R_SP (ohm)"
let rmax = 0
let n = 0
let k = 0
while k < np
  if vl[k] < vdd0 - 0.249
    let vk = vl[k]
    let rk = r[k]
    echo "rsp_row $&vk $&rk"
    if vl[k] > 0.149
      if vl[k] < vdd0 - 0.299
        if rk > rmax
          let rmax = rk
        end
        let n = n + 1
      end
    end
  end
  let k = k + 1
end
if n > 5
  echo "rsp_max_ohm = $&rmax"
end
.endc
.end
