ota match: input offset and first-stage gain of OTA1 in the first integrator's DC surroundings

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
xbias nbias vdd 0 bias

* INPUT
* srcn mirrors srcp about the common mode, so the sweep of vsrc is purely differential
vsrc srcp vcm 0
esrc srcn vcm vcm srcp 1

* FIRST INTEGRATOR, I PATH
* Rin and Rdac1 as in the analog top and the DAC, the DAC held at mid level
xrinp srcp vgip 0 rppd w=2.83u l=35.8u b=0 m=1
xrinn srcn vgin 0 rppd w=2.83u l=35.8u b=0 m=1
xrdacp vgin vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xrdacn vgip vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xota vgin vgip oip oin cmc nbias vdd 0 ota
xcmfb oip oin vcm cmc nbias vdd 0 cmfb
xc1p oip vgip cap_cmim w=105.15u l=105.15u
xc1n oin vgin cap_cmim w=105.15u l=105.15u

* BANK AT CODE 9 AND SECOND-INTEGRATOR INPUTS
* The Q path sits at the common mode, so the bank is only a DC load on each output and virtual
* ground. Rc runs to the second integrator's virtual grounds.
xbank oip oin vcm vcm vgip vgin vcm vcm c6 c5 c4 c3 c2 c1 c0 vdd 0 xbank
vc6 c6 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 {vdd}
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 {vdd}
xrcp oip vcm 0 rppd w=2u l=20.7u b=0 m=1
xrcn oin vcm 0 rppd w=2u l=20.7u b=0 m=1

.control
set num_threads=1
save vsrc srcp srcn vgip vgin oip oin xota.firstp xota.firstn

* COARSE SWEEP
* +-50 mV at the source covers about +-20 mV at the OTA's pins. 1 mV steps put the crossing within
* one step of its interpolated place, which the fine sweep's +-1.2 mV holds.
let cross_coarse = -1
dc vsrc -25m 25m 1m
let vout = v(oip) - v(oin)
meas dc cross_coarse when vout=0 cross=1
if cross_coarse < -25m
  echo "output difference never crossed zero in the coarse sweep"
  quit 1
end

* FINE SWEEP AROUND THE CROSSING
* 20 uV steps read the same offset within 1 uV and the gains within 0.1 % of 10 uV steps, at tt
* and at sf with wcs passives, 1.32 V, -40 C (design notes, cost of a sign-off)
let low = cross_coarse - 1.2m
let high = cross_coarse + 1.2m
set low = $&low
dc vsrc $&low $&high 20u
let vpin = v(vgin) - v(vgip)
let vfirst = v(xota.firstn) - v(xota.firstp)
let vout = v(oip) - v(oin)
let first_slope = deriv(vfirst)/deriv(vpin)
let total_slope = deriv(vout)/deriv(vpin)
let cross_fine = $low - 1
meas dc cross_fine when vout=0 cross=1
if cross_fine < $low
  echo "output difference never crossed zero in the fine sweep"
  quit 1
end
meas dc offset find vpin when vout=0 cross=1
meas dc first_gain find first_slope when vout=0 cross=1
meas dc total_gain find total_slope when vout=0 cross=1
meas dc first_diff find vfirst when vout=0 cross=1
meas dc out_cm find v(oip) when vout=0 cross=1
let vsource = v(srcp) - v(srcn)
meas dc offset_source find vsource when vout=0 cross=1

let offset_mv = 1e3*offset
let offset_source_mv = 1e3*offset_source
let first_diff_mv = 1e3*first_diff
echo "offset_mv = $&offset_mv"
echo "offset_source_mv = $&offset_source_mv"
echo "first_gain = $&first_gain"
echo "first_diff_mv = $&first_diff_mv"
echo "total_gain = $&total_gain"
echo "out_cm_v = $&out_cm"

* CANCELLED SHARE
* Share of the first stage's output conductance that the cross-coupled pair cancels, from the
* devices at the balance point: the stage latches once gm8*gm9 exceeds the product of the
* conductances on its two nodes, so the share is the square root of their ratio.
alter vsrc dc = $&cross_fine
op
let cross = @n.xota.xm8.nsg13_lv_pmos[gm]*@n.xota.xm9.nsg13_lv_pmos[gm]
let load_p = @n.xota.xm1.nsg13_lv_nmos[gds] + @n.xota.xm4.nsg13_lv_pmos[gds] + @n.xota.xm6.nsg13_lv_pmos[gds] + @n.xota.xm8.nsg13_lv_pmos[gds]
let load_n = @n.xota.xm2.nsg13_lv_nmos[gds] + @n.xota.xm5.nsg13_lv_pmos[gds] + @n.xota.xm7.nsg13_lv_pmos[gds] + @n.xota.xm9.nsg13_lv_pmos[gds]
let cancelled_pct = 100*sqrt(cross/(load_p*load_n))
echo "cancelled_pct = $&cancelled_pct"
.endc
.end
