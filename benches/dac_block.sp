dac block: port currents, driver on-resistance and delay
.param tclk=15.625n first=4n

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
rrefp refp vrefp 1
rrefn refn vrefn 1

* DATA FROM THE COMPARATOR
* Clock from 50 Ohm with 100 ps edges through the clock buffer. The comparator sees +-50 mV from
* 1 kOhm per leg, the sign changing every period, and its retiming flip-flop sets d high after even
* edges and low after odd ones. A second comparator and flip-flop load clkq and clkdq.
vclk clks 0 pulse(0 {vdd} {first} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
xclk clk clki clkq clkdi clkdq vdd 0 clkbuf
vip ips 0 pulse({vcm-25m} {vcm+25m} {first-tclk/4} 100p 100p {tclk-100p} {2*tclk})
vin ins 0 pulse({vcm+25m} {vcm-25m} {first-tclk/4} 100p 100p {tclk-100p} {2*tclk})
rip ips inp 1k
rin ins inn 1k
xcmp inp inn clki q qb vdd 0 comparator
xretime q qb clkdi d db pin vdd 0 retime
cpin pin 0 10f
vloadp loadp 0 {vcm+10m}
vloadn loadn 0 {vcm-10m}
xload loadp loadn clkq qload qbload vdd 0 comparator
xretimeload qload qbload clkdq dload dbload pinload vdd 0 retime

* VIRTUAL GROUNDS HELD AT COMMON MODE
v1p vg1p 0 {vcm}
v1n vg1n 0 {vcm}
v2p vg2p 0 {vcm}
v2n vg2n 0 {vcm}

x1 d db vg1p vg1n vg2p vg2n vrefp vrefn vdd 0 dac

.control
set num_threads=1
save v(d) v(vdd) v(vrefp) v(vrefn) i(v1p) i(v1n) i(v2p) i(v2n) i(vdd)
+ v(x1.drive1p) v(x1.drive1n) v(x1.drive2p) v(x1.drive2n)
tran 2p 68n

* LEVELS AT THE END OF EACH BIT
* d rises on the clock edge at 35.25 ns and falls on the one at 50.875 ns; the first edges are left
* to the latch, which starts metastable
let half = v(vdd)[0]/2
let ron_worst = 0
let mismatch_worst = 0
let delay_worst = 0
let settle_worst = 0
foreach port 1p 1n 2p 2n
  meas tran ihigh find i(v$port) at=50.4n
  meas tran ilow find i(v$port) at=66n
  meas tran dhigh find v(x1.drive$port) at=50.4n
  meas tran dlow find v(x1.drive$port) at=66n
  meas tran refp find v(vrefp) at=50.4n
  meas tran refn find v(vrefn) at=50.4n
  let ihigh_ua = 1e6*ihigh
  let ilow_ua = 1e6*ilow
  echo "i_high_ua_$port = $&ihigh_ua"
  echo "i_low_ua_$port = $&ilow_ua"

  * the port sits high on d high for the p side and low for the n side
  if ihigh > 0
    let ron_high = (refp - dhigh)/ihigh
    let ron_low = (dlow - refn)/abs(ilow)
  else
    let ron_high = (dhigh - refn)/abs(ihigh)
    let ron_low = (refp - dlow)/ilow
  end
  let rdac = abs(dhigh - dlow)/abs(ihigh - ilow)
  echo "rdac_ohm_$port = $&rdac"
  let ratio = 100*max(ron_high, ron_low)/rdac
  if ratio > ron_worst
    let ron_worst = ratio
  end
  let mismatch = 200*(abs(ihigh) - abs(ilow))/(abs(ihigh) + abs(ilow))
  if abs(mismatch) > abs(mismatch_worst)
    let mismatch_worst = mismatch
  end

  * delay to the midpoint and settling to 1 % of the step, both edges
  let mid = (ihigh + ilow)/2
  let band_high = ihigh - 0.01*(ihigh - ilow)
  let band_low = ilow + 0.01*(ihigh - ilow)
  let mid_rise = 1
  let mid_fall = 1
  let end_rise = 1
  let end_fall = 1
  meas tran trig_rise when v(d)=$&half td=34n rise=1
  meas tran trig_fall when v(d)=$&half td=49n fall=1
  meas tran mid_rise when i(v$port)=$&mid from=35n to=50.8n cross=1
  meas tran mid_fall when i(v$port)=$&mid from=50.8n to=66.4n cross=1
  meas tran end_rise when i(v$port)=$&band_high from=35n to=50.8n cross=last
  meas tran end_fall when i(v$port)=$&band_low from=50.8n to=66.4n cross=last
  let delay = max(mid_rise - trig_rise, mid_fall - trig_fall)
  let settle = max(end_rise - trig_rise, end_fall - trig_fall)
  if delay > delay_worst
    let delay_worst = delay
  end
  if settle > settle_worst
    let settle_worst = settle
  end
end

let delay_ns = 1e9*delay_worst
let settle_ns = 1e9*settle_worst
echo "ron_ratio_pct = $&ron_worst"
echo "level_mismatch_pct = $&mismatch_worst"
echo "delay_ns = $&delay_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
