comparator offset: decision threshold of the comparator behind the clock buffer, from slow ramps
.param tclk=15.625n centre=0 span=24m periods=24 hold=4

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
rrefp refp vrefp 1
rrefn refn vrefn 1
vcm vgnd 0 {vcm}

* CLOCK FROM 50 OHM WITH 100 PS EDGES
vclk clks 0 pulse(0 {vdd} 2n 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
xclk clk clki clkq clkdi clkdq vdd 0 clkbuf
cwclki clki 0 10f
cwclkq clkq 0 10f
cwclkdi clkdi 0 10f
cwclkdq clkdq 0 10f

* DIFFERENTIAL RAMP
* Held at the low end, up over the given periods, held, then down again. 1 kOhm per leg stands
* above OTA2's output resistance at the clock, so kickback is not understated.
vinp inps 0 pwl(0 {vcm+(centre-span)/2} {hold*tclk} {vcm+(centre-span)/2} {(hold+periods)*tclk} {vcm+(centre+span)/2} {(2*hold+periods)*tclk} {vcm+(centre+span)/2} {(2*hold+2*periods)*tclk} {vcm+(centre-span)/2})
vinn inns 0 pwl(0 {vcm-(centre-span)/2} {hold*tclk} {vcm-(centre-span)/2} {(hold+periods)*tclk} {vcm-(centre+span)/2} {(2*hold+periods)*tclk} {vcm-(centre+span)/2} {(2*hold+2*periods)*tclk} {vcm-(centre-span)/2})
xrinp inps inp 0 rppd w=2u l=7.7u b=0 m=1
xrinn inns inn 0 rppd w=2u l=7.7u b=0 m=1
cwinp inp 0 40f
cwinn inn 0 40f

* COMPARATOR, LOADED BY ITS RETIMING FLIP-FLOP AND DAC
x1 inp inn clki q qb vdd 0 comparator
xretime q qb clkdi d db vdd 0 retime
xdac d db vgnd vgnd vgnd vgnd vrefp vrefn vdd 0 dac
cwq q 0 10f
cwqb qb 0 10f

* SECOND COMPARATOR ON CLKQ
vloadp loadp 0 {vcm+10m}
vloadn loadn 0 {vcm-10m}
x2 loadp loadn clkq q2 qb2 vdd 0 comparator
xretime2 q2 qb2 clkdq d2 db2 vdd 0 retime

.control
set num_threads=1
save v(vdd) v(clki) v(q) v(inps) v(inns)

* COARSE RAMPS, 2 MV A PERIOD, THEN FINE RAMPS, 0.15 MV A PERIOD, ABOUT THE COARSE THRESHOLD
* Values that outlive a run are kept as shell variables, because each tran opens a new plot.
set periods = 24
foreach pass 1 2
  if $pass = 2
    alterparam centre = $threshold
    alterparam span = 2.25m
    alterparam periods = 30
    reset
    set periods = 30
  end
  let period = 15.625e-9
  let up_start = 4*period
  let down_start = (8 + $periods)*period
  let down_end = (8 + 2*$periods + 1)*period
  tran 0.2n $&down_end
  let period = 15.625e-9
  let up_start = 4*period
  let down_start = (8 + $periods)*period
  let down_end = (8 + 2*$periods + 1)*period
  let half = v(vdd)[0]/2
  let vdiff = v(inps) - v(inns)

  * the flip must happen inside each ramp, from the right side
  meas tran q_start find v(q) at=$&up_start
  meas tran q_top find v(q) at=$&down_start
  if q_start > half
    echo "q was high below the up ramp: threshold below the ramp or sign swapped"
    quit 1
  end
  if q_top < half
    echo "q was low above the down ramp: threshold above the ramp or sign swapped"
    quit 1
  end

  * threshold at the last clock edge before each flip
  let t_rise = 0
  let t_fall = 0
  meas tran t_rise when v(q)=$&half rise=1 from=$&up_start to=$&down_start
  meas tran t_fall when v(q)=$&half fall=1 from=$&down_start to=$&down_end
  if t_rise < up_start
    echo "q never rose on the up ramp"
    quit 1
  end
  if t_fall < down_start
    echo "q never fell on the down ramp"
    quit 1
  end
  let rise_window = t_rise - period
  let fall_window = t_fall - period
  meas tran edge_up when v(clki)=$&half rise=last from=$&rise_window to=$&t_rise
  meas tran edge_down when v(clki)=$&half rise=last from=$&fall_window to=$&t_fall
  meas tran level_up find vdiff at=$&edge_up
  meas tran level_down find vdiff at=$&edge_down
  let threshold = (level_up + level_down)/2
  let hysteresis = level_up - level_down
  set threshold = $&threshold
end

let offset_mv = 1e3*threshold
let hysteresis_mv = 1e3*hysteresis
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
