comparator offset: decision threshold of both paths' comparators behind the clock buffer, by bisection
.param tclk=15.625n level_i=0 level_q=0 before=-50m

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

* DIFFERENTIAL STEPS, ONE A PATH
* The first edge decides on the level before, the second on each path's trial level, which is
* applied while the clock is low. 1 kOhm per leg stands above OTA2's output resistance at the
* clock, so kickback is not understated.
vinpi inpsi 0 pwl(0 {vcm+before/2} {2n+tclk/2} {vcm+before/2} {2n+tclk/2+100p} {vcm+level_i/2})
vinni innsi 0 pwl(0 {vcm-before/2} {2n+tclk/2} {vcm-before/2} {2n+tclk/2+100p} {vcm-level_i/2})
vinpq inpsq 0 pwl(0 {vcm+before/2} {2n+tclk/2} {vcm+before/2} {2n+tclk/2+100p} {vcm+level_q/2})
vinnq innsq 0 pwl(0 {vcm-before/2} {2n+tclk/2} {vcm-before/2} {2n+tclk/2+100p} {vcm-level_q/2})
xrinpi inpsi inpi 0 rppd w=2u l=7.7u b=0 m=1
xrinni innsi inni 0 rppd w=2u l=7.7u b=0 m=1
xrinpq inpsq inpq 0 rppd w=2u l=7.7u b=0 m=1
xrinnq innsq innq 0 rppd w=2u l=7.7u b=0 m=1
cwinpi inpi 0 40f
cwinni inni 0 40f
cwinpq inpq 0 40f
cwinnq innq 0 40f

* COMPARATORS, EACH LOADED BY ITS RETIMING FLIP-FLOP AND DAC
xi inpi inni clki qi qbi vdd 0 comparator
xretimei qi qbi clkdi di dbi pini vdd 0 retime
xdaci di dbi vgnd vgnd vgnd vgnd vrefp vrefn vdd 0 dac
cwqi qi 0 10f
cwqbi qbi 0 10f
cpini pini 0 10f
xq inpq innq clkq qq qbq vdd 0 comparator
xretimeq qq qbq clkdq dq dbq pinq vdd 0 retime
xdacq dq dbq vgnd vgnd vgnd vgnd vrefp vrefn vdd 0 dac
cwqq qq 0 10f
cwqbq qbq 0 10f
cpinq pinq 0 10f

* reltol 1e-3 in place of the configuration's 1e-4: the same thresholds within 10 uV at tt, in
* about half the CPU (design notes, cost of a sign-off)
.options reltol=1e-3

.control
set num_threads=1
save v(vdd) v(qi) v(qq)
* BISECTION AFTER A LOW AND AFTER A HIGH DECISION, BOTH PATHS AT ONCE
* Each trial runs two clock periods from the operating point, and each path halves its own
* interval on its own decision. Ten halvings of the +-24 mV range leave 47 uV. A path's threshold
* is the mean of its two searches, which takes out the comparator's memory of its last decision.
* Values that outlive a run are kept as shell variables, because each tran opens a new plot. A
* measure starts at -10 V, so that one that failed is told from a low output a little below zero.
foreach before -0.05 0.05
  set low_i = -0.024
  set high_i = 0.024
  set low_q = -0.024
  set high_q = 0.024
  foreach halving 1 2 3 4 5 6 7 8 9 10
    let middle_i = ($low_i + $high_i)/2
    let middle_q = ($low_q + $high_q)/2
    set middle_i = $&middle_i
    set middle_q = $&middle_q
    alterparam before = $before
    alterparam level_i = $middle_i
    alterparam level_q = $middle_q
    reset
    tran 0.2n 24n
    let half = v(vdd)[0]/2
    let q_before = -10
    let q_trial = -10
    meas tran q_before find v(qi) at=12n
    meas tran q_trial find v(qi) at=23.5n
    if q_before < -5
      echo "no decision of path i on the level before"
      quit 1
    end
    if q_trial < -5
      echo "no decision of path i on the trial level"
      quit 1
    end
    * a decision that does not follow a 50 mV input means a swapped sign or a dead clock
    if $before < 0
      if q_before > half
        echo "qi was high after -50 mV"
        quit 1
      end
    else
      if q_before < half
        echo "qi was low after +50 mV"
        quit 1
      end
    end
    if q_trial > half
      set high_i = $middle_i
    else
      set low_i = $middle_i
    end
    let q_before = -10
    let q_trial = -10
    meas tran q_before find v(qq) at=12n
    meas tran q_trial find v(qq) at=23.5n
    if q_before < -5
      echo "no decision of path q on the level before"
      quit 1
    end
    if q_trial < -5
      echo "no decision of path q on the trial level"
      quit 1
    end
    * a decision that does not follow a 50 mV input means a swapped sign or a dead clock
    if $before < 0
      if q_before > half
        echo "qq was high after -50 mV"
        quit 1
      end
    else
      if q_before < half
        echo "qq was low after +50 mV"
        quit 1
      end
    end
    if q_trial > half
      set high_q = $middle_q
    else
      set low_q = $middle_q
    end
  end
  * a search that never moved one end found no threshold inside the range
  if $low_i = -0.024
    echo "threshold of path i below the search range"
    quit 1
  end
  if $high_i = 0.024
    echo "threshold of path i above the search range"
    quit 1
  end
  let found = ($low_i + $high_i)/2
  if $before < 0
    set up_i = $&found
  else
    set down_i = $&found
  end
  * a search that never moved one end found no threshold inside the range
  if $low_q = -0.024
    echo "threshold of path q below the search range"
    quit 1
  end
  if $high_q = 0.024
    echo "threshold of path q above the search range"
    quit 1
  end
  let found = ($low_q + $high_q)/2
  if $before < 0
    set up_q = $&found
  else
    set down_q = $&found
  end
end

* FIGURES
* offset_mv and hysteresis_mv are path I's, as the bench has printed them from the start; path Q's
* have their own names and row.
let threshold_i_mv = 1e3*($up_i + $down_i)/2
let threshold_q_mv = 1e3*($up_q + $down_q)/2
let hysteresis_i_mv = 1e3*($up_i - $down_i)
let hysteresis_q_mv = 1e3*($up_q - $down_q)
echo "threshold_i_mv = $&threshold_i_mv"
echo "threshold_q_mv = $&threshold_q_mv"
echo "hysteresis_q_mv = $&hysteresis_q_mv"
echo "offset_mv = $&threshold_i_mv"
echo "hysteresis_mv = $&hysteresis_i_mv"
.endc
.end
