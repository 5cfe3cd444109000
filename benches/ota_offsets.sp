ota offsets: input offset of the four OTAs of the core, each held in resistive feedback
* Each OTA's inputs are tied to its outputs through Rin's geometry and to the common mode through
* another, so the pins settle at the input offset within 2/A. Four instances, so that each OTA of
* a mismatch sample takes its own draw.

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
xbias nbias vdd 0 bias

* OTA1 AND OTA2 OF BOTH PATHS
xota1i g1in g1ip o1ip o1in c1i nbias vdd 0 ota
xcmfb1i o1ip o1in vcm c1i nbias vdd 0 cmfb
xota1q g1qn g1qp o1qp o1qn c1q nbias vdd 0 ota
xcmfb1q o1qp o1qn vcm c1q nbias vdd 0 cmfb
xota2i g2in g2ip o2ip o2in c2i nbias vdd 0 ota
xcmfb2i o2ip o2in vcm c2i nbias vdd 0 cmfb
xota2q g2qn g2qp o2qp o2qn c2q nbias vdd 0 ota
xcmfb2q o2qp o2qn vcm c2q nbias vdd 0 cmfb

* FEEDBACK AND INPUT RESISTORS
xf1ip o1ip g1ip 0 rppd w=2.83u l=35.8u b=0 m=1
xf1in o1in g1in 0 rppd w=2.83u l=35.8u b=0 m=1
xr1ip g1ip vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xr1in g1in vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xf1qp o1qp g1qp 0 rppd w=2.83u l=35.8u b=0 m=1
xf1qn o1qn g1qn 0 rppd w=2.83u l=35.8u b=0 m=1
xr1qp g1qp vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xr1qn g1qn vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xf2ip o2ip g2ip 0 rppd w=2.83u l=35.8u b=0 m=1
xf2in o2in g2in 0 rppd w=2.83u l=35.8u b=0 m=1
xr2ip g2ip vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xr2in g2in vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xf2qp o2qp g2qp 0 rppd w=2.83u l=35.8u b=0 m=1
xf2qn o2qn g2qn 0 rppd w=2.83u l=35.8u b=0 m=1
xr2qp g2qp vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xr2qn g2qn vcm 0 rppd w=2.83u l=35.8u b=0 m=1

.control
set num_threads=1
op
* offset as vgin - vgip, the pin difference at which the output difference is zero
let vos_1_i_mv = 1e3*(v(g1in) - v(g1ip))
let vos_1_q_mv = 1e3*(v(g1qn) - v(g1qp))
let vos_2_i_mv = 1e3*(v(g2in) - v(g2ip))
let vos_2_q_mv = 1e3*(v(g2qn) - v(g2qp))
echo "vos_1_i_mv = $&vos_1_i_mv"
echo "vos_1_q_mv = $&vos_1_q_mv"
echo "vos_2_i_mv = $&vos_2_i_mv"
echo "vos_2_q_mv = $&vos_2_q_mv"
.endc
.end
