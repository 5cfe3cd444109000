iq match: I against Q in Rin over DAC1, C1 and the bank's two directions, and the image they imply
.param code=9 level=0.15 step=50m

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
rrefp refp vrefp 1
rrefn refn vrefn 1
vcm vcm 0 {vcm}
xbias nbias vdd 0 bias

* CODE
vc6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}

* INPUT RESISTORS
* one per leg as in the analog top, each from a -6 dBFS peak into a virtual ground held at VCM
vsip sip 0 {vcm+level}
vsin sin 0 {vcm-level}
vsqp sqp 0 {vcm+level}
vsqn sqn 0 {vcm-level}
xrinip sip rip 0 rppd w=2.83u l=35.8u b=0 m=1
xrinin sin rin 0 rppd w=2.83u l=35.8u b=0 m=1
xrinqp sqp rqp 0 rppd w=2.83u l=35.8u b=0 m=1
xrinqn sqn rqn 0 rppd w=2.83u l=35.8u b=0 m=1
vrip rip 0 {vcm}
vrin rin 0 {vcm}
vrqp rqp 0 {vcm}
vrqn rqn 0 {vcm}

* DACS
* one per path, data held by the control block, every port held at VCM
vdi di 0 {vdd}
vdbi dbi 0 0
vdq dq 0 {vdd}
vdbq dbq 0 0
xdaci di dbi dip din d2ip d2in vrefp vrefn vdd 0 dac
xdacq dq dbq dqp dqn d2qp d2qn vrefp vrefn vdd 0 dac
vdip dip 0 {vcm}
vdin din 0 {vcm}
vdqp dqp 0 {vcm}
vdqn dqn 0 {vcm}
vd2ip d2ip 0 {vcm}
vd2in d2in 0 {vcm}
vd2qp d2qp 0 {vcm}
vd2qn d2qn 0 {vcm}

* FIRST INTEGRATOR
* Virtual grounds held at VCM and the capacitor plates driven at AC, so each source carries only
* its own C1. The OTAs run open and their outputs go where they will.
xcint1 vgip vgin vgqp vgqn oip oin oqp oqn pip pin pqp pqn cmci cmcq cmci cmcq
+ c6 c5 c4 c3 c2 c1 c0 nbias vcm vdd 0 cint1
vgip vgip 0 {vcm}
vgin vgin 0 {vcm}
vgqp vgqp 0 {vcm}
vgqn vgqn 0 {vcm}
vpip pip 0 dc {vcm} ac 1
vpin pin 0 dc {vcm} ac 1
vpqp pqp 0 dc {vcm} ac 1
vpqn pqn 0 dc {vcm} ac 1

* BANK
* ip and qp step the same way, so each string carries the step of its own direction
xbank bip bin bqp bqn bgip bgin bgqp bgqn c6 c5 c4 c3 c2 c1 c0 vdd 0 xbank
vbip bip 0 {vcm+step}
vbin bin 0 {vcm-step}
vbqp bqp 0 {vcm+step}
vbqn bqn 0 {vcm-step}
vbgip bgip 0 {vcm}
vbgin bgin 0 {vcm}
vbgqp bgqp 0 {vcm}
vbgqn bgqn 0 {vcm}

.control
set num_threads=1
save vrip#branch vrin#branch vrqp#branch vrqn#branch vdip#branch vdin#branch vdqp#branch vdqn#branch
+ vbgip#branch vbgin#branch vbgqp#branch vbgqn#branch vgip#branch vgin#branch vgqp#branch vgqn#branch
+ vrefp vrefn vcm vdd sip sin sqp sqn bip bin bqp bqn

* DATA HIGH
* Each conductance is its current over its own voltage. Values that outlive a run are kept as
* shell variables, because each analysis opens a new plot.
op
let rin_i = abs(i(vrip))/(v(sip) - v(vcm)) + abs(i(vrin))/(v(vcm) - v(sin))
let rin_q = abs(i(vrqp))/(v(sqp) - v(vcm)) + abs(i(vrqn))/(v(vcm) - v(sqn))
let dac_i = abs(i(vdip))/(v(vrefp) - v(vcm)) + abs(i(vdin))/(v(vcm) - v(vrefn))
let dac_q = abs(i(vdqp))/(v(vrefp) - v(vcm)) + abs(i(vdqn))/(v(vcm) - v(vrefn))
let bank_qi = abs(i(vbgip))/(v(bqp) - v(vcm)) + abs(i(vbgin))/(v(vcm) - v(bqn))
let bank_iq = abs(i(vbgqn))/(v(bip) - v(vcm)) + abs(i(vbgqp))/(v(vcm) - v(bin))
let supply = v(vdd)
set rin_i = $&rin_i
set rin_q = $&rin_q
set dac_i_high = $&dac_i
set dac_q_high = $&dac_q
set bank_qi = $&bank_qi
set bank_iq = $&bank_iq
set supply = $&supply

* DATA LOW
alter vdi dc=0
alter vdbi dc=$supply
alter vdq dc=0
alter vdbq dc=$supply
op
let dac_i = $dac_i_high + abs(i(vdip))/(v(vcm) - v(vrefn)) + abs(i(vdin))/(v(vrefp) - v(vcm))
let dac_q = $dac_q_high + abs(i(vdqp))/(v(vcm) - v(vrefn)) + abs(i(vdqn))/(v(vrefp) - v(vcm))
let gain_i = $rin_i/dac_i
let gain_q = $rin_q/dac_q
let gain_err_pct = 100*(gain_i/gain_q - 1)
let rin_err_pct = 100*($rin_i/$rin_q - 1)
let dac_err_pct = 100*(dac_i/dac_q - 1)
let bank_err_pct = 100*($bank_iq/$bank_qi - 1)
let bank_qi_us = 0.5e6*$bank_qi
let bank_iq_us = 0.5e6*$bank_iq
let ratio = gain_i/gain_q
set gain_ratio = $&ratio
echo "gain_err_pct = $&gain_err_pct"
echo "rin_err_pct = $&rin_err_pct"
echo "dac_err_pct = $&dac_err_pct"
echo "bank_err_pct = $&bank_err_pct"
echo "bank_qi_us = $&bank_qi_us"
echo "bank_iq_us = $&bank_iq_us"

* C1 AT 1 MHZ
ac lin 1 1meg 1meg
let c1_i = abs(imag(i(vgip)) + imag(i(vgin)))/(4*pi*frequency)
let c1_q = abs(imag(i(vgqp)) + imag(i(vgqn)))/(4*pi*frequency)
let c1_err_pct = real(100*(c1_i/c1_q - 1))
let c1_i_pf = real(1e12*c1_i)
let c1_q_pf = real(1e12*c1_q)
echo "c1_err_pct = $&c1_err_pct"
echo "c1_i_pf = $&c1_i_pf"
echo "c1_q_pf = $&c1_q_pf"

* IMPLIED IMAGE
* Exact form for a gain ratio g and a phase error phi between the paths. The phase is that of
* the clock-to-DAC skew at its row's limit, 60 ps at 1 MHz.
let g = $gain_ratio
let phi = 2*pi*1e6*60e-12
let irr = (1 + 2*g*cos(phi) + g*g)/(1 - 2*g*cos(phi) + g*g)
let irr_implied_db = 10*log10(irr)
echo "irr_implied_db = $&irr_implied_db"
.endc
.end
