loop delay near the comparator's flip point: clock pin to differential DAC1 current, dropped decisions, d to db skew and DAC1 common mode
.param tclk=15.625n first=1n pre=-50m test=50m

* SUPPLIES AND REFERENCES
* reference from 1 Ohm with the top level's decoupling
vdd vdd 0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
rrefp refp vrefp 1
rrefn refn vrefn 1
xcrefp vrefp 0 cap_cmim w=81.6u l=81.6u
xcrefn vrefn 0 cap_cmim w=81.6u l=81.6u
vcm vcm 0 {vcm}

* CLOCK FROM 50 OHM WITH 100 PS EDGES
vclk clks 0 pulse(0 {vdd} {first} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
xclk clk clki clkq clkdi clkdq vdd 0 clkbuf
cwclki clki 0 10f
cwclkq clkq 0 10f
cwclkdi clkdi 0 10f
cwclkdq clkdq 0 10f

* COMPARATOR INPUT
* One decision at pre, then the one under test at test, set a quarter period before its edge.
* 1 kOhm per leg is above OTA2's output resistance at the clock, so kickback is not understated.
vdiff diff 0 pwl(0 {pre} {first+0.75*tclk} {pre} {first+0.75*tclk+100p} {test})
bip ips 0 v={vcm}+v(diff)/2
bin ins 0 v={vcm}-v(diff)/2
rip ips cip 1k
rin ins cin 1k
cwip cip 0 40f
cwin cin 0 40f

* PATH I: COMPARATOR, RETIMING FLIP-FLOP AND DAC
* d and db carry 5 fF of wire each and the buffered pin its 10 fF load.
xcmpi cip cin clki qi qbi vdd 0 comparator
cwqi qi 0 5f
cwqbi qbi 0 5f
xrti qi qbi clkdi di dbi pini vdd 0 retime
xdaci di dbi d1ip d1in d2ip d2in vrefp vrefn vdd 0 dac
cdouti di 0 5f
cdoutbi dbi 0 5f
cpini pini 0 10f

* PATH Q AS THE CLOCK BUFFER'S OTHER LOAD, AWAY FROM ITS THRESHOLD
vqp cqp 0 {vcm+25m}
vqn cqn 0 {vcm-25m}
xcmpq cqp cqn clkq qq qbq vdd 0 comparator
xrtq qq qbq clkdq dq dbq pinq vdd 0 retime
cwqq qq 0 5f
cwqbq qbq 0 5f
cdq dq 0 5f
cdbq dbq 0 5f
cpinq pinq 0 10f

* VIRTUAL-GROUND LOADS
* Each DAC1 port meets C1 and Rin as in the first integrator. At the clock the OTA output behind C1
* is taken as 100 Ohm to VCM, and Rin returns to the 50 Ohm input source. DAC2 ports meet C2 and Rc.
vs1ip d1ip vg1ip 0
vs1in d1in vg1in 0
xc1ip vg1ip o1ip cap_cmim w=105.15u l=105.15u
xc1in vg1in o1in cap_cmim w=105.15u l=105.15u
ro1ip o1ip vcm 100
ro1in o1in vcm 100
xrinip vg1ip s1ip 0 rppd w=2.83u l=35.8u b=0 m=1
xrinin vg1in s1in 0 rppd w=2.83u l=35.8u b=0 m=1
rs1ip s1ip vcm 50
rs1in s1in vcm 50
cw1ip vg1ip 0 25f
cw1in vg1in 0 25f
xc2ip d2ip o2ip cap_cmim w=105.15u l=105.15u
xc2in d2in o2in cap_cmim w=105.15u l=105.15u
ro2ip o2ip vcm 100
ro2in o2in vcm 100
xrcip d2ip vcm 0 rppd w=2u l=20.7u b=0 m=1
xrcin d2in vcm 0 rppd w=2u l=20.7u b=0 m=1

* reltol 1e-3 in place of the configuration's 1e-4 halves the CPU. At slow and fast, 85 C it moved
* the flip point by 8 uV at most, clock to DAC1 at 50 mV by 8 ps, the skew by 1.2 ps and the
* common-mode peak by 18 %, and left the clean distance and dropped decisions as they were (design
* notes, cost of a sign-off).
.options reltol=1e-3

.control
set num_threads=1
save v(vdd) v(clk) v(qi) v(di) v(dbi) i(vs1ip) i(vs1in)

* Each run makes one decision at pre and then one at test. The decision under test is read from
* the SR latch (qi) and from the differential DAC1 current (p half minus n half) 4 ns after its
* clock edge. The current's mid level lies halfway between its value before the edge and at the
* end. A decision whose current does not reach the input's sign by the end is dropped.
* The common-mode current is half the sum of both halves, which each virtual ground takes. The
* bench's virtual grounds settle from the operating point with about 27 ns, so the kick is read
* against the common-mode current 0.5 ns before the edge, and its charge over 1 ns around the
* DAC1 edge.
let period = 15.625e-9
let edge_nominal = 1e-9 + period
let t_end = edge_nominal + 4e-9
let t_before = edge_nominal - 0.5e-9
let t_window = edge_nominal - 1e-9
let limit = 30e-12
let tmax = 50e-12
let half = 0.6
let skew_worst = 0
let cm_worst = 0
let charge_worst = 0
let runs = 0
let low = 0
let high = 0
let pre_value = 0
let test_value = 0
let lower = 0
let upper = 0
let dac50 = 0*vector(2)
let spread = 0*vector(2)
let flip = 0*vector(2)
let late = 0*vector(9)
let lost = 0*vector(9)
compose distances values 1e-3 562e-6 316e-6 178e-6 100e-6 56.2e-6 31.6e-6 17.8e-6 10e-6

* REFERENCE AT 50 MV AND THE SPREAD AT 10, 2 AND 0.5 MV, FROM ZERO
* Index 0 follows a -50 mV decision (the current rises), index 1 a +50 mV one.
let sign_of = vector(2)
let sign_of[0] = 1
let sign_of[1] = -1
foreach side 0 1
  let low = 1
  let high = 0
  foreach overdrive 50000 10000 2000 500
    let pre_value = -0.05*sign_of[$side]
    let test_value = 1e-6*$overdrive*sign_of[$side]
    alterparam pre = $&pre_value
    alterparam test = $&test_value
    reset
    tran 5p $&t_end 0 $&tmax
    let half = v(vdd)[0]/2
    let runs = runs + 1
    let idiff = i(vs1ip) - i(vs1in)
    let icm = (i(vs1ip) + i(vs1in))/2
    let edge = 0
    meas tran edge when v(clk)=$&half td=$&t_window rise=1
    if edge < t_window
      echo "clock edge missing at $overdrive uV"
      quit 1
    end
    let i_before = 1
    meas tran i_before find idiff at=$&t_before
    if abs(i_before) > 0.1
      echo "no DAC1 current before the edge"
      quit 1
    end
    let cm_base = 1
    meas tran cm_base find icm at=$&t_before
    if abs(cm_base) > 0.1
      echo "no DAC1 common-mode current before the edge"
      quit 1
    end
    let kick = icm - cm_base
    let i_after = idiff[length(idiff) - 1]
    if (i_after - i_before)*sign_of[$side] < 50e-6
      echo "decision at $overdrive uV never reached DAC1"
      quit 1
    end
    let mid = (i_before + i_after)/2
    let t_dac = 0
    meas tran t_dac when idiff=$&mid td=$&edge cross=1
    if t_dac < edge
      echo "DAC1 current never crossed its mid level at $overdrive uV"
      quit 1
    end
    let delay = t_dac - edge
    let charge_from = t_dac - 0.5e-9
    let charge_to = min(t_dac + 0.5e-9, t_end)
    let cm_charge = 1
    meas tran cm_charge integ kick from=$&charge_from to=$&charge_to
    if abs(cm_charge) > 1e-9
      echo "no DAC1 common-mode charge at $overdrive uV"
      quit 1
    end
    let charge_worst = max(charge_worst, abs(cm_charge))
    if $overdrive = 50000
      let dac50[$side] = delay
    end
    let low = min(low, delay)
    let high = max(high, delay)
    let t_d = 0
    let t_db = 0
    meas tran t_d when v(di)=$&half td=$&edge cross=1
    meas tran t_db when v(dbi)=$&half td=$&edge cross=1
    if t_d < edge
      echo "d never crossed half supply at $overdrive uV"
      quit 1
    end
    if t_db < edge
      echo "db never crossed half supply at $overdrive uV"
      quit 1
    end
    let skew_worst = max(skew_worst, abs(t_d - t_db))
    let cm_high = -1
    let cm_low = 1
    meas tran cm_high max kick from=$&edge to=$&t_end
    meas tran cm_low min kick from=$&edge to=$&t_end
    if cm_high < cm_low
      echo "no DAC1 common-mode current after the edge"
      quit 1
    end
    let cm_worst = max(cm_worst, max(abs(cm_high), abs(cm_low)))
    let delay_ns = 1e9*delay
    echo "dac_{$overdrive}uv_{$side}_ns = $&delay_ns"
  end
  let spread[$side] = high - low
end

* FLIP POINT AFTER A 50 MV DECISION OF EACH SIGN
* Bisection between -1 and +1 mV, eleven steps to under 1 uV. The latch output at the end gives
* the side; an input too close to resolve in 4 ns lies within the last step anyway. A flip point
* outside the interval reads 2 mV.
foreach side 0 1
  let lower = -1e-3
  let upper = 1e-3
  let pre_value = -0.05*sign_of[$side]
  alterparam pre = $&pre_value
  foreach step 1 2 3 4 5 6 7 8 9 10 11
    let test_value = (lower + upper)/2
    alterparam test = $&test_value
    reset
    tran 5p $&t_end 0 $&tmax
    let half = v(vdd)[0]/2
    let runs = runs + 1
    let q_end = v(qi)[length(v(qi)) - 1]
    if q_end > half
      let upper = test_value
    else
      let lower = test_value
    end
  end
  let flip[$side] = (lower + upper)/2
  if upper >= 1e-3
    let flip[$side] = 2e-3
  end
  if lower <= -1e-3
    let flip[$side] = -2e-3
  end
  let flip_mv = 1e3*flip[$side]
  echo "flip_{$side}_mv = $&flip_mv"
end

* BOTH SIDES OF THE FLIP POINT, FOUR POINTS A DECADE FROM 1 MV TO 10 UV
* Each input lies on the side that reverses the previous decision: above the flip point after
* -50 mV, below it after +50 mV. A decision is late when clock to DAC1 leaves its 50 mV value
* by more than 30 ps. The clean distance is the smallest distance from which no decision that
* reached DAC1 is late, and dropped decisions are counted from there out.
foreach side 0 1
  let pre_value = -0.05*sign_of[$side]
  alterparam pre = $&pre_value
  foreach point 0 1 2 3 4 5 6 7 8
    let test_value = flip[$side] + distances[$point]*sign_of[$side]
    alterparam test = $&test_value
    reset
    tran 5p $&t_end 0 $&tmax
    let half = v(vdd)[0]/2
    let runs = runs + 1
    let idiff = i(vs1ip) - i(vs1in)
    let icm = (i(vs1ip) + i(vs1in))/2
    let edge = 0
    meas tran edge when v(clk)=$&half td=$&t_window rise=1
    if edge < t_window
      echo "clock edge missing near the flip point"
      quit 1
    end
    let i_before = 1
    meas tran i_before find idiff at=$&t_before
    if abs(i_before) > 0.1
      echo "no DAC1 current before the edge"
      quit 1
    end
    let cm_base = 1
    meas tran cm_base find icm at=$&t_before
    if abs(cm_base) > 0.1
      echo "no DAC1 common-mode current before the edge"
      quit 1
    end
    let kick = icm - cm_base
    let i_after = idiff[length(idiff) - 1]
    let uv = 1e6*distances[$point]
    if (i_after - i_before)*sign_of[$side] < 50e-6
      let lost[$point] = lost[$point] + 1
      echo "dropped decision at $&uv uV from the flip point, side $side"
    else
      let mid = (i_before + i_after)/2
      let t_dac = 0
      meas tran t_dac when idiff=$&mid td=$&edge cross=1
      if t_dac < edge
        echo "DAC1 current never crossed its mid level near the flip point"
        quit 1
      end
      let delay = t_dac - edge
      let charge_from = t_dac - 0.5e-9
      let charge_to = min(t_dac + 0.5e-9, t_end)
      let cm_charge = 1
      meas tran cm_charge integ kick from=$&charge_from to=$&charge_to
      if abs(cm_charge) > 1e-9
        echo "no DAC1 common-mode charge near the flip point"
        quit 1
      end
      let charge_worst = max(charge_worst, abs(cm_charge))
      if abs(delay - dac50[$side]) > limit
        let late[$point] = 1
      end
      let delay_ns = 1e9*delay
      echo "dac_{$point}_{$side}_ns = $&delay_ns"
      let t_d = 0
      let t_db = 0
      meas tran t_d when v(di)=$&half td=$&edge cross=1
      meas tran t_db when v(dbi)=$&half td=$&edge cross=1
      if t_d < edge
        echo "d never crossed half supply near the flip point"
        quit 1
      end
      if t_db < edge
        echo "db never crossed half supply near the flip point"
        quit 1
      end
      let skew_worst = max(skew_worst, abs(t_d - t_db))
    end
    let cm_high = -1
    let cm_low = 1
    meas tran cm_high max kick from=$&edge to=$&t_end
    meas tran cm_low min kick from=$&edge to=$&t_end
    if cm_high < cm_low
      echo "no DAC1 common-mode current after the edge"
      quit 1
    end
    let cm_worst = max(cm_worst, max(abs(cm_high), abs(cm_low)))
  end
end

* FIGURES
* With a late decision at 1 mV the clean distance reads 2 mV, beyond the sweep.
let clean = 2e-3
let dropped = 0
let inside = 1
foreach point 0 1 2 3 4 5 6 7 8
  if inside = 1
    if late[$point] = 0
      let clean = distances[$point]
    else
      let inside = 0
    end
  end
end
foreach point 0 1 2 3 4 5 6 7 8
  if distances[$point] >= clean
    let dropped = dropped + lost[$point]
  end
end
let clean_distance_uv = 1e6*clean
let flip_point_mv = 1e3*flip[0]
if abs(flip[1]) > abs(flip[0])
  let flip_point_mv = 1e3*flip[1]
end
let skew_ps = 1e12*skew_worst
let cm_peak_ua = 1e6*cm_worst
let cm_charge_fc = 1e15*charge_worst
let dac_50mv_ns = 1e9*max(dac50[0], dac50[1])
let dac_spread_ps = 1e12*max(spread[0], spread[1])
echo "runs = $&runs"
echo "clean_distance_uv = $&clean_distance_uv"
echo "dropped = $&dropped"
echo "flip_point_mv = $&flip_point_mv"
echo "skew_ps = $&skew_ps"
echo "cm_peak_ua = $&cm_peak_ua"
echo "cm_charge_fc = $&cm_charge_fc"
echo "dac_50mv_ns = $&dac_50mv_ns"
echo "dac_spread_ps = $&dac_spread_ps"
.endc
.end
