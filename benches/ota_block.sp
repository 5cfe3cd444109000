* ota and cmfb in the first integrator, with its loads

* BIAS
* the core's own reference, one for each copy, so the tail sees the current of the corner
xbias_a nbias_a vdd 0 bias
xbias_b nbias_b vdd 0 bias
vdd vdd 0 {vdd}
vdd_a vdd_a 0 {vdd}
vcm vcm 0 {vcm}

* INTEGRATOR
* Rin from the source, Rdac with the DAC held at mid level, Rc into the second integrator, each
* of the analog top's size, and the bank cell at code 9 with the other path at the common mode.
* The loop is opened between each OTA output and its C1 plate (vprobe, iprobe) and between the
* cmfb output and cmc (vcm_probe, icm_probe).
vsrc_p srcp vcm dc 0 ac 0
vsrc_n srcn vcm dc 0 ac 0
xrin_p srcp vgn 0 rppd w=2.83u l=35.8u b=0 m=1
xrin_n srcn vgp 0 rppd w=2.83u l=35.8u b=0 m=1
xrdac_p vgn vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xrdac_n vgp vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xota vgp vgn outp outn cmc nbias_a vdd_a 0 ota
vprobe_p plate_p outp dc 0 ac 0
vprobe_n plate_n outn dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0
xc1_p plate_p vgn cap_cmim w=105.2u l=105.2u m=1
xc1_n plate_n vgp cap_cmim w=105.2u l=105.2u m=1
xrc_p outp vcm 0 rppd w=2u l=20.7u b=0 m=1
xrc_n outn vcm 0 rppd w=2u l=20.7u b=0 m=1
xbank outp outn vcm vcm vgn vgp vcm vcm b6 b5 b4 b3 b2 b1 b0 vdd 0 xbank
xcmfb outp outn vcm cmfb_out nbias_a vdd_a 0 cmfb
vcm_probe cmc cmfb_out dc 0 ac 0
icm_probe 0 cmc dc 0 ac 0

* WIRE LOAD
* OTA1's, from the extraction of cint1 (make writes the file). vgn and vgp stand for vgip and
* vgin, whose C1 plates are on outp and outn.
.include build/layout/cint1_wire.spice
cwire_n vgn 0 {cwire_vg_ground_p}
cwire_p vgp 0 {cwire_vg_ground_n}
cwire_np vgn vgp {cwire_vg_between}
cwire_beside_n vgn plate_p {cwire_vg_beside_p}
cwire_beside_p vgp plate_n {cwire_vg_beside_n}
cwire_plate_p plate_p 0 {cwire_plate_ground_p}
cwire_plate_n plate_n 0 {cwire_plate_ground_n}
cwire_plate_pn plate_p plate_n {cwire_plate_between}
cwire_out_p outp 0 {cwire_out_ground_p}
cwire_out_n outn 0 {cwire_out_ground_n}
cwire_out_pn outp outn {cwire_out_between}

* BANK CODE 9
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 {vdd}

* OPEN-LOOP COPY
* Inputs driven directly. Each output drives its 16.6 pF into a stand-in for the opposite
* virtual ground that carries the same resistors, bank and wire load but no feedback, so no
* signal reaches the output through C1. cin stands for the gate capacitance of the input pair
* (0.6 pF at tt from the operating point).
vdrive inp_b inn_b dc 0 ac 1
vhold inn_b vcm dc 0
xota_b inp_b inn_b outp_b outn_b cmc_b nbias_b vdd 0 ota
xcmfb_b outp_b outn_b vcm cmc_b nbias_b vdd 0 cmfb
xc1_bp outp_b vgn_b cap_cmim w=105.2u l=105.2u m=1
xc1_bn outn_b vgp_b cap_cmim w=105.2u l=105.2u m=1
xrin_bp vgp_b vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xrin_bn vgn_b vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xrdac_bp vgp_b vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xrdac_bn vgn_b vcm 0 rppd w=2.83u l=35.8u b=0 m=1
cin_bp vgp_b 0 0.6p
cin_bn vgn_b 0 0.6p
xrc_bp outp_b vcm 0 rppd w=2u l=20.7u b=0 m=1
xrc_bn outn_b vcm 0 rppd w=2u l=20.7u b=0 m=1
xbank_b outp_b outn_b vcm vcm vgn_b vgp_b vcm vcm b6 b5 b4 b3 b2 b1 b0 vdd 0 xbank
cwire_bn vgn_b 0 {cwire_vg_ground_p}
cwire_bp vgp_b 0 {cwire_vg_ground_n}
cwire_bnp vgn_b vgp_b {cwire_vg_between}
cwire_beside_bn vgn_b outp_b {cwire_vg_beside_p}
cwire_beside_bp vgp_b outn_b {cwire_vg_beside_n}
cwire_out_bp outp_b 0 {cwire_plate_ground_p + cwire_out_ground_p}
cwire_out_bn outn_b 0 {cwire_plate_ground_n + cwire_out_ground_n}
cwire_out_bpn outp_b outn_b {cwire_plate_between + cwire_out_between}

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
* Tian's probe at the output break, as in the ota bench: odd voltage run, then odd current run
* into the outputs, T = -x/(x + 1) with x = 2*(va*ic - ia*vc) + va + ic.
alter vprobe_p acmag=1
alter vprobe_n acmag=-1
ac dec 20 1 1e10
let va = (v(outp) - v(outn))/2
let ia = (i(vprobe_p) - i(vprobe_n))/2
let gain = (v(outp) - v(outn))/(v(vgp) - v(vgn))
let gain_db = db(gain[0])
echo "gain_db = $&gain_db"
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=1
alter iprobe_n acmag=-1
ac dec 20 1 1e10
let vc = (v(outp) - v(outn))/2
let ic = (i(vprobe_p) - i(vprobe_n))/2
let cross = 2*(ac1.va*ic - ac1.ia*vc) + ac1.va + ic
let t = -cross/(cross + 1)
let tdb = db(t)
let pm = 180 + 180/pi*cph(t)
meas ac fc when tdb=0 fall=last
meas ac pm_deg find pm when tdb=0 fall=last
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
