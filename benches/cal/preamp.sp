kalmod cal preamp: the comparator's preamplifier balanced at its decision threshold, I then Q
* gain_x.txt = frequency and |gain| to v(o2p) - v(o2n), preamp_x.txt = its own output noise (V/sqrt(Hz))

* SOURCES
* The chosen pair sits at the path's common mode from the cal transient (cm_i, cm_q, given by the
* command) and at the differential input x that balances the preamplifier, as in the last decisions.
* The pole's output impedance (21 ohm, 200 pF differential) feeds each input.
vdd vdd 0 {vdd}
vx x 0 dc 0 ac 1
vcm cm 0 {cm_i}
bip ips 0 v = v(cm) + v(x)/2
bin ins 0 v = v(cm) - v(x)/2
rip ips ip 21
rin ins in 21
rqp ips qp 21
rqn ins qn 21
cip ip 0 400p
cin in 0 400p
cqp qp 0 400p
cqn qn 0 400p
vselq selq 0 0
vswap swap 0 0
vstrobe strobe 0 0
xcmp ip in qp qn selq swap strobe out vdd 0 comparator

* BALANCE, GAIN AND NOISE
* The decisions are taken where the preamplifier's output crosses zero, so its gain and noise are taken
* there and not at the final codes, where its own offset (a few mV) saturates it.
* The sweep's 0.25 mV steps find the balance of 0.05 mV steps within 1 uV, because the output is linear
* between the two points around its zero.
.option method=gear reltol=1e-5
.csparam vhigh={vdd} cmq={cm_q}
.control
set num_threads=1
set wr_singlescale
let vq = vhigh
let cq = cmq

* I PAIR
dc vx -30m 30m 0.25m
let vo = v(xcmp.o2p) - v(xcmp.o2n)
meas dc xbal when vo=0 cross=1
let balance_mv = xbal*1e3
echo "balance_i_mv = $&balance_mv"
set balance = "$&xbal"
alter vx dc = $balance
ac dec 20 1e5 1e10
let gain = mag(v(xcmp.o2p) - v(xcmp.o2n))
wrdata gain_i.txt gain
noise v(xcmp.o2p,xcmp.o2n) vx dec 20 1e5 1e10
setplot previous
wrdata preamp_i.txt onoise_spectrum

* Q PAIR
alter vselq dc = $&vq
alter vcm dc = $&cq
dc vx -30m 30m 0.25m
let vo = v(xcmp.o2p) - v(xcmp.o2n)
meas dc xbal when vo=0 cross=1
let balance_mv = xbal*1e3
echo "balance_q_mv = $&balance_mv"
set balance = "$&xbal"
alter vx dc = $balance
ac dec 20 1e5 1e10
let gain = mag(v(xcmp.o2p) - v(xcmp.o2n))
wrdata gain_q.txt gain
noise v(xcmp.o2p,xcmp.o2n) vx dec 20 1e5 1e10
setplot previous
wrdata preamp_q.txt onoise_spectrum
.endc
.end
