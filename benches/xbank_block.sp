xbank block: switch share of each bit, bank conductance, virtual-ground capacitance

.param code=127 step=10m

* BANK
x1 ip in qp qn vgip vgin vgqp vgqn c6 c5 c4 c3 c2 c1 c0 vdd 0 xbank

vdd vdd 0 {vdd}

* outputs stepped around 0.6 V, virtual grounds held
* ip and qp step the same way, so the vgqn and vgip strings compare Q with I
vip ip 0 {0.6+step}
vin in 0 {0.6-step}
vqp qp 0 {0.6+step}
vqn qn 0 {0.6-step}
vgip vgip 0 dc 0.6 ac 1
vgin vgin 0 0.6
vgqp vgqp 0 0.6
vgqn vgqn 0 0.6

* CODE
vc6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}

.control
set num_threads=1
save ip in qp qn vgip vgin vgqp vgqn vgip#branch vgqn#branch
+ x1.tap_ip0 x1.tap_ip1 x1.tap_ip2 x1.tap_ip3 x1.tap_ip4 x1.tap_ip5 x1.tap_ip6
+ x1.tap_in0 x1.tap_in1 x1.tap_in2 x1.tap_in3 x1.tap_in4 x1.tap_in5 x1.tap_in6
+ x1.tap_qp0 x1.tap_qp1 x1.tap_qp2 x1.tap_qp3 x1.tap_qp4 x1.tap_qp5 x1.tap_qp6
+ x1.tap_qn0 x1.tap_qn1 x1.tap_qn2 x1.tap_qn3 x1.tap_qn4 x1.tap_qn5 x1.tap_qn6

* SWITCH RON AGAINST ITS RESISTOR, ALL BITS ON
* each string carries one current, so Ron/R is the switch's voltage over the resistor's
op
let worst = 0
let k = 0
while k < 7
  let ratio_ip = 100*(v(x1.tap_ip{$&k}) - v(vgip))/(v(qp) - v(x1.tap_ip{$&k}))
  let ratio_in = 100*(v(x1.tap_in{$&k}) - v(vgin))/(v(qn) - v(x1.tap_in{$&k}))
  let ratio_qp = 100*(v(x1.tap_qp{$&k}) - v(vgqp))/(v(in) - v(x1.tap_qp{$&k}))
  let ratio_qn = 100*(v(x1.tap_qn{$&k}) - v(vgqn))/(v(ip) - v(x1.tap_qn{$&k}))
  echo "ron_ratio_b$&k = $&ratio_ip"
  let worst = max(worst, max(ratio_ip, max(ratio_in, max(ratio_qp, ratio_qn))))
  let k = k + 1
end
echo "ron_ratio_max_pct = $&worst"

* CONDUCTANCE AND CAPACITANCE
let g = 1e6*i(vgip)/(v(qp) - v(vgip))
echo "g_code127_us = $&g"
let iq_diff = 100*(i(vgqn) - i(vgip))/i(vgip)
echo "g_iq_diff_pct = $&iq_diff"

ac lin 1 1meg 1meg
let c = -1e15*imag(i(vgip))/(2*pi*frequency)
echo "c_vg_ff_code127 = $&c"

alterparam code=8
reset
op
let g = 1e6*i(vgip)/(v(qp) - v(vgip))
echo "g_code8_us = $&g"

alterparam code=1
reset
op
let g = 1e6*i(vgip)/(v(qp) - v(vgip))
echo "g_code1_us = $&g"

alterparam code=0
reset
ac lin 1 1meg 1meg
let c = -1e15*imag(i(vgip))/(2*pi*frequency)
echo "c_vg_ff_code0 = $&c"
.endc

.end
