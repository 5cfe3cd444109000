* ota and cmfb in the first integrator, with its loads

* BIAS
* the core's own reference, one for each copy, so the tail sees the current of the corner
xbias_a nbias_a vdd 0 bias
xbias_b nbias_b vdd 0 bias
vdd vdd 0 {vdd}
vdd_a vdd_a 0 {vdd}
vcm vcm 0 {vcm}

* INTEGRATOR
* Rin from the source, Rdac with the DAC held at mid level, bank strings at typical code to the
* other path, switch capacitance. The loop is opened between each OTA output and its C1 plate
* (vprobe, iprobe) and between the cmfb output and cmc (vcm_probe, icm_probe).
vsrc_p srcp vcm dc 0 ac 0
vsrc_n srcn vcm dc 0 ac 0
rin_p srcp vgn 3.3k
rin_n srcn vgp 3.3k
rdac_p vgn vcm 3.3k
rdac_n vgp vcm 3.3k
rbank_in_p vgn vcm 23k
rbank_in_n vgp vcm 23k
csw_p vgn 0 0.3p
csw_n vgp 0 0.3p
xota vgp vgn outp outn cmc nbias_a vdd_a 0 ota
vprobe_p plate_p outp dc 0 ac 0
vprobe_n plate_n outn dc 0 ac 0
iprobe_p 0 plate_p dc 0 ac 0
iprobe_n 0 plate_n dc 0 ac 0
xc1_p plate_p vgn cap_cmim w=105.2u l=105.2u m=1
xc1_n plate_n vgp cap_cmim w=105.2u l=105.2u m=1
rc_p outp vcm 3.3k
rc_n outn vcm 3.3k
rbank_out_p outp vcm 23k
rbank_out_n outn vcm 23k
xcmfb outp outn vcm cmfb_out nbias_a vdd_a 0 cmfb
vcm_probe cmc cmfb_out dc 0 ac 0
icm_probe 0 cmc dc 0 ac 0

* OPEN-LOOP COPY
* Inputs driven directly. Each output drives its 16.6 pF into a stand-in for the opposite
* virtual ground that carries the same resistors and switch capacitance but no feedback, so
* no signal reaches the output through C1. cin stands for the gate capacitance of the input
* pair (0.6 pF at tt from the operating point).
vdrive inp_b inn_b dc 0 ac 1
vhold inn_b vcm dc 0
xota_b inp_b inn_b outp_b outn_b cmc_b nbias_b vdd 0 ota
xcmfb_b outp_b outn_b vcm cmc_b nbias_b vdd 0 cmfb
xc1_bp outp_b vgn_b cap_cmim w=105.2u l=105.2u m=1
xc1_bn outn_b vgp_b cap_cmim w=105.2u l=105.2u m=1
rin_bp vgp_b vcm 3.3k
rin_bn vgn_b vcm 3.3k
rdac_bp vgp_b vcm 3.3k
rdac_bn vgn_b vcm 3.3k
rbank_in_bp vgp_b vcm 23k
rbank_in_bn vgn_b vcm 23k
csw_bp vgp_b 0 0.3p
csw_bn vgn_b 0 0.3p
cin_bp vgp_b 0 0.6p
cin_bn vgn_b 0 0.6p
rc_bp outp_b vcm 3.3k
rc_bn outn_b vcm 3.3k
rbank_bp outp_b vcm 23k
rbank_bn outn_b vcm 23k

.control
set num_threads=1
save all

* OPERATING POINT
op
let idd_ma = -i(vdd_a)*1e3
let out_cm_v = (v(outp) + v(outn))/2
let out_diff_mv = (v(outp) - v(outn))*1e3
let tail_vds_mv = @n.xota.xm3.nsg13_lv_nmos[vds]*1e3
let tail_margin_mv = tail_vds_mv - @n.xota.xm3.nsg13_lv_nmos[vdss]*1e3
let iref_ua = @n.xbias_a.xm1.nsg13_lv_nmos[ids]*1e6
echo "iref_ua = $&iref_ua"
echo "idd_ma = $&idd_ma"
echo "out_cm_v = $&out_cm_v"
echo "out_diff_mv = $&out_diff_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "tail_margin_mv = $&tail_margin_mv"

* DIFFERENTIAL LOOP
* Middlebrook's double injection at the output break, voltage run then current run:
* T = (Tv*Ti - 1)/(Tv + Ti + 2), with Ti = i/(0.5 - i) for a half-unit current on each side.
alter vprobe_p acmag=0.5
alter vprobe_n acmag=-0.5
ac dec 20 1 1e10
let tv = -(v(outp) - v(outn))/(v(plate_p) - v(plate_n))
let gain = (v(outp) - v(outn))/(v(vgp) - v(vgn))
let gain_db = db(gain[0])
echo "gain_db = $&gain_db"
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=0.5
alter iprobe_n acmag=-0.5
ac dec 20 1 1e10
let iy = (i(vprobe_p) - i(vprobe_n))/2
let ti = iy/(0.5 - iy)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let pm = 180 + 180/pi*cph(t)
meas ac fc when tdb=0 fall=1
meas ac pm_deg find pm when tdb=0 fall=1
let fc_mhz = fc/1e6
echo "fc_mhz = $&fc_mhz"
echo "pm_deg = $&pm_deg"
alter iprobe_p acmag=0
alter iprobe_n acmag=0

* COMMON-MODE LOOP
alter vcm_probe acmag=1
ac dec 20 1e3 1e10
let tvc = -v(cmfb_out)/v(cmc)
alter vcm_probe acmag=0
alter icm_probe acmag=1
ac dec 20 1e3 1e10
let tic = i(vcm_probe)/(1 - i(vcm_probe))
let tc = (ac3.tvc*tic - 1)/(ac3.tvc + tic + 2)
let tcdb = db(tc)
let pmc = 180 + 180/pi*cph(tc)
let cm_loop_db = tcdb[0]
meas ac fcm when tcdb=0 fall=1
meas ac cm_pm_deg find pmc when tcdb=0 fall=1
let cm_fc_mhz = fcm/1e6
echo "cm_loop_db = $&cm_loop_db"
echo "cm_fc_mhz = $&cm_fc_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
alter icm_probe acmag=0

* OWN GAIN, OPEN-LOOP COPY
ac dec 20 1 1e10
let ownb = db(v(outp_b) - v(outn_b))
let gain_copy_db = ownb[0]
meas ac ugb when ownb=0 fall=1
let ugb_mhz = ugb/1e6
echo "gain_copy_db = $&gain_copy_db"
echo "ugb_mhz = $&ugb_mhz"

* INPUT NOISE, OPEN-LOOP COPY
* Power average linear in frequency over 10 kHz to 2 MHz, trapezoids on the dec 20 grid.
noise v(outp_b, outn_b) vdrive dec 20 1e4 2e6
setplot previous
let vn = inoise_spectrum
let f = real(frequency)
let n = length(f)
let vn_1mhz_nv = vn[40]*1e9
let vn2 = vn*vn
let area = mean((f[1,n-1] - f[0,n-2])*(vn2[1,n-1] + vn2[0,n-2])/2)*(n-1)
let vn_avg_nv = sqrt(area/(f[n-1] - f[0]))*1e9
echo "vn_1mhz_nv = $&vn_1mhz_nv"
echo "vn_avg_nv = $&vn_avg_nv"
.endc
.end
