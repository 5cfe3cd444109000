clkbuf block: delay and skew of the comparator and retiming clocks, supply current at 64 MHz
.param tclk=15.625n

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

* CLOCK FROM 50 OHM WITH 100 PS EDGES
vclk clks 0 pulse(0 {vdd} 2n 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
x1 clk clki clkq clkdi clkdq vddb 0 clkbuf

* BOTH COMPARATORS AS LOADS, ONE AT 1 MV AND ONE AT 300 MV
vip ip 0 {vdd/2+0.5m}
vin in 0 {vdd/2-0.5m}
vqp qp 0 {vdd/2-150m}
vqn qn 0 {vdd/2+150m}
xi ip in clki qi qbi vdd 0 comparator
xq qp qn clkq qq qbq vdd 0 comparator
cqi qi 0 15f
cqbi qbi 0 15f
cqq qq 0 15f
cqbq qbq 0 15f

* RETIMING FLIP-FLOPS AS LOADS, EACH BEHIND ITS COMPARATOR
xri qi qbi clkdi di dbi pini vdd 0 retime
xrq qq qbq clkdq dq dbq pinq vdd 0 retime
cdi di 0 5f
cdbi dbi 0 5f
cdq dq 0 5f
cdbq dbq 0 5f
cpini pini 0 10f
cpinq pinq 0 10f

.control
set num_threads=1
save v(vdd) v(clk) v(clki) v(clkq) v(clkdi) v(clkdq) i(vddb)
tran 5p 70n

let half = v(vdd)[0]/2
let delay_worst = 0
let skew_worst = 0
let retime_low = 1
let retime_high = 0
let retime_skew_worst = 0
foreach edge rise fall
  foreach k 2 3 4
    let tin = 1
    let ti = 1
    let tq = 1
    meas tran tin when v(clk)=$&half $edge=$k
    meas tran ti when v(clki)=$&half $edge=$k
    meas tran tq when v(clkq)=$&half $edge=$k
    if ti - tin > delay_worst
      let delay_worst = ti - tin
    end
    if abs(ti - tq) > skew_worst
      let skew_worst = abs(ti - tq)
    end
    let tdi = 0
    let tdq = 0
    meas tran tdi when v(clkdi)=$&half $edge=$k
    meas tran tdq when v(clkdq)=$&half $edge=$k
    if tdi < tin
      echo "clkdi missed clock $edge $k"
      quit 1
    end
    if tdq < tin
      echo "clkdq missed clock $edge $k"
      quit 1
    end
    let retime_low = min(retime_low, tdi - tin)
    let retime_high = max(retime_high, tdi - tin)
    let retime_skew_worst = max(retime_skew_worst, abs(tdi - tdq))
  end
end

meas tran iavg avg i(vddb) from=2n to=64.5n
let delay_ns = 1e9*delay_worst
let skew_ps = 1e12*skew_worst
let retime_delay_ns = 1e9*retime_high
let retime_early_ns = 1e9*retime_low
let retime_skew_ps = 1e12*retime_skew_worst
let idd_ua = -1e6*iavg
echo "delay_ns = $&delay_ns"
echo "skew_ps = $&skew_ps"
echo "retime_delay_ns = $&retime_delay_ns"
echo "retime_early_ns = $&retime_early_ns"
echo "retime_skew_ps = $&retime_skew_ps"
echo "idd_ua = $&idd_ua"
.endc
.end
