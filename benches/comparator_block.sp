comparator block: decision delay, resolution and supply current at 64 MHz
.param tclk=15.625n

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
rrefp refp vrefp 1
rrefn refn vrefn 1
vcm vgnd 0 {vcm}

* CLOCK THROUGH THE CLOCK BUFFER
vclk clks 0 pulse(0 {vdd} {tclk/2-0.5n} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
xclk clk clki clkq clkdi clkdq vdd 0 clkbuf

* INPUTS, SIGN ALTERNATING, 1 MV DECISIONS RIGHT AFTER 100 MV ONES OF EACH SIGN
* The first decision is large because the SR latch starts metastable at the operating point.
* each value is applied mid reset, a quarter period before its clock edge
vinp inps 0 pwl(0n {vdd/2+50m} 19.5312n {vdd/2+50m} 19.6313n {vdd/2-0.5m} 35.1562n {vdd/2-0.5m} 35.2563n {vdd/2+0.5m} 50.7812n {vdd/2+0.5m} 50.8813n {vdd/2-0.5m} 66.4062n {vdd/2-0.5m} 66.5062n {vdd/2+0.5m} 82.0312n {vdd/2+0.5m} 82.1312n {vdd/2-0.5m} 97.6562n {vdd/2-0.5m} 97.7562n {vdd/2+50m} 113.281n {vdd/2+50m} 113.381n {vdd/2-50m} 128.906n {vdd/2-50m} 129.006n {vdd/2+0.5m} 144.531n {vdd/2+0.5m} 144.631n {vdd/2-50m})
vinn inns 0 pwl(0n {vdd/2-50m} 19.5312n {vdd/2-50m} 19.6313n {vdd/2+0.5m} 35.1562n {vdd/2+0.5m} 35.2563n {vdd/2-0.5m} 50.7812n {vdd/2-0.5m} 50.8813n {vdd/2+0.5m} 66.4062n {vdd/2+0.5m} 66.5062n {vdd/2-0.5m} 82.0312n {vdd/2-0.5m} 82.1312n {vdd/2+0.5m} 97.6562n {vdd/2+0.5m} 97.7562n {vdd/2-50m} 113.281n {vdd/2-50m} 113.381n {vdd/2+50m} 128.906n {vdd/2+50m} 129.006n {vdd/2-0.5m} 144.531n {vdd/2-0.5m} 144.631n {vdd/2+50m})
rinp inps inp 50
rinn inns inn 50

* DEVICE UNDER TEST, LOADED BY ITS RETIMING FLIP-FLOP AND 10 FF
x1 inp inn clki q qb vddc 0 comparator
xretime q qb clkdi d db pin vdd 0 retime
cpin pin 0 10f
xdac d db vgnd vgnd vgnd vgnd vrefp vrefn vdd 0 dac
cq q 0 10f
cqb qb 0 10f

* SECOND COMPARATOR ON CLKQ, OFFSET SO THAT IT NEVER SITS METASTABLE
vloadp loadp 0 {vdd/2+10m}
vloadn loadn 0 {vdd/2-10m}
x2 loadp loadn clkq q2 qb2 vdd 0 comparator
xretime2 q2 qb2 clkdq d2 db2 pin2 vdd 0 retime

.control
set num_threads=1
save v(vdd) v(clki) v(q) v(qb) i(vddc)
tran 10p 165n

let half = v(vdd)[0]/2
let period = 15.625e-9
let delay_1mv = 0
let delay_100mv = 0
let wrong_plus = 0
let wrong_minus = 0
compose small values 0 1 1 1 1 1 0 0 1 0
foreach k 1 2 3 4 5 6 7 8 9
  let nominal = ($k + 0.5)*period
  let start = nominal - 1e-9
  let edge = 1
  let tq = 1
  let tqb = 1
  meas tran edge when v(clki)=$&half td=$&start rise=1
  meas tran tq when v(q)=$&half td=$&edge cross=1
  meas tran tqb when v(qb)=$&half td=$&edge cross=1
  let delay = max(tq, tqb) - edge

  * a decision counts as right only if q has the sign of the input just before the next edge
  let sample = edge + 12e-9
  meas tran qend find v(q) at=$&sample
  let positive = 1 - ($k % 2)
  let right = (qend gt half) eq positive
  if small[$k] eq 1
    if delay > delay_1mv
      let delay_1mv = delay
    end
    if right eq 0
      if positive eq 1
        let wrong_plus = wrong_plus + 1
      else
        let wrong_minus = wrong_minus + 1
      end
    end
  else
    if delay > delay_100mv
      let delay_100mv = delay
    end
  end
end

* supply current over whole periods of toggling 1 mV decisions
meas tran iavg avg i(vddc) from=31.25n to=93.75n
let delay_ns = 1e9*delay_1mv
let delay_100mv_ns = 1e9*delay_100mv
let correct_plus_1mv = wrong_plus eq 0
let correct_minus_1mv = wrong_minus eq 0
let idd_ua = -1e6*iavg
echo "delay_ns = $&delay_ns"
echo "delay_100mv_ns = $&delay_100mv_ns"
echo "correct_plus_1mv = $&correct_plus_1mv"
echo "correct_minus_1mv = $&correct_minus_1mv"
echo "idd_ua = $&idd_ua"
.endc
.end
