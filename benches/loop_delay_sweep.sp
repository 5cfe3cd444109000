loop delay against overdrive: clock pin to comparator output, retiming clock and DAC1 current at 50, 10, 2 and 0.5 mV
.param tclk=15.625n first=4n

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

* COMPARATOR INPUTS
* The sign alternates every period and the amplitude steps down every six periods (50, 10, 2 and
* 0.5 mV), each value set a quarter period before its clock edge. Three periods at 50 mV come first.
* A mismatch sample's offset can exceed 10 mV (comparator offset bench), so the small steps mean
* something at the corners only, and the skew row stays with the loop-delay bench.
* 1 kOhm per leg is above OTA2's output resistance at the clock, so kickback is not understated.
vsign sign 0 pulse(-1 1 {first-tclk/4} 100p 100p {tclk-100p} {2*tclk})
vamp amp 0 pwl(0 50m {first+9*tclk-tclk/4} 50m {first+9*tclk-tclk/4+100p} 10m
+ {first+15*tclk-tclk/4} 10m {first+15*tclk-tclk/4+100p} 2m
+ {first+21*tclk-tclk/4} 2m {first+21*tclk-tclk/4+100p} 0.5m)
bip ips 0 v={vcm}+v(amp)*v(sign)/2
bin ins 0 v={vcm}-v(amp)*v(sign)/2
rip ips cip 1k
rin ins cin 1k
rqp ips cqp 1k
rqn ins cqn 1k
cwip cip 0 40f
cwin cin 0 40f
cwqp cqp 0 40f
cwqn cqn 0 40f

* COMPARATORS, RETIMING FLIP-FLOPS AND DACS, ONE PER PATH
xcmpi cip cin clki qi qbi vdd 0 comparator
xcmpq cqp cqn clkq qq qbq vdd 0 comparator
cwqi qi 0 5f
cwqbi qbi 0 5f
cwqq qq 0 5f
cwqbq qbq 0 5f
xrti qi qbi clkdi douti doutbi vdd 0 retime
xrtq qq qbq clkdq doutq doutbq vdd 0 retime
cdouti douti 0 10f
cdoutq doutq 0 10f
xdaci douti doutbi d1ip d1in d2ip d2in vrefp vrefn vdd 0 dac
xdacq doutq doutbq d1qp d1qn d2qp d2qn vrefp vrefn vdd 0 dac

* VIRTUAL-GROUND LOADS
* Each DAC1 port meets C1 and Rin as in the first integrator. At the clock the OTA output behind C1
* is taken as 100 Ohm to VCM, and Rin returns to the 50 Ohm input source. DAC2 ports meet C2 and Rc.
vs1ip d1ip vg1ip 0
vs1qp d1qp vg1qp 0
vs1in d1in vg1in 0
vs1qn d1qn vg1qn 0
xc1ip vg1ip o1ip cap_cmim w=105.15u l=105.15u
xc1in vg1in o1in cap_cmim w=105.15u l=105.15u
xc1qp vg1qp o1qp cap_cmim w=105.15u l=105.15u
xc1qn vg1qn o1qn cap_cmim w=105.15u l=105.15u
ro1ip o1ip vcm 100
ro1in o1in vcm 100
ro1qp o1qp vcm 100
ro1qn o1qn vcm 100
xrinip vg1ip s1ip 0 rppd w=2.83u l=35.8u b=0 m=1
xrinin vg1in s1in 0 rppd w=2.83u l=35.8u b=0 m=1
xrinqp vg1qp s1qp 0 rppd w=2.83u l=35.8u b=0 m=1
xrinqn vg1qn s1qn 0 rppd w=2.83u l=35.8u b=0 m=1
rs1ip s1ip vcm 50
rs1in s1in vcm 50
rs1qp s1qp vcm 50
rs1qn s1qn vcm 50
cw1ip vg1ip 0 25f
cw1in vg1in 0 25f
cw1qp vg1qp 0 25f
cw1qn vg1qn 0 25f
xc2ip d2ip o2ip cap_cmim w=105.15u l=105.15u
xc2in d2in o2in cap_cmim w=105.15u l=105.15u
xc2qp d2qp o2qp cap_cmim w=105.15u l=105.15u
xc2qn d2qn o2qn cap_cmim w=105.15u l=105.15u
ro2ip o2ip vcm 100
ro2in o2in vcm 100
ro2qp o2qp vcm 100
ro2qn o2qn vcm 100
xrcip d2ip vcm 0 rppd w=2u l=20.7u b=0 m=1
xrcin d2in vcm 0 rppd w=2u l=20.7u b=0 m=1
xrcqp d2qp vcm 0 rppd w=2u l=20.7u b=0 m=1
xrcqn d2qn vcm 0 rppd w=2u l=20.7u b=0 m=1

.control
set num_threads=1
save v(clk) v(vdd) v(qi) v(qq) v(clkdi) v(clkdq) i(vs1ip) i(vs1qp)
tran 5p 440n 0 20p

* DELAYS FOR EACH OVERDRIVE
* Each segment's first edge follows a larger decision and is left out. For each edge the DAC1
* current's mid level lies halfway between its value before the edge and one period later, and the
* comparator output's last crossing of half supply within half a period counts. Setup is the time
* from that crossing to the retiming clock's rising edge. Hold is the time from the retiming edge to
* the comparator output's first crossing after the next clock edge.
let half = v(vdd)[0]/2
let period = 15.625e-9
let segment = 0
let spread_low = 1
let spread_high = 0
let hold = 1
foreach overdrive 50 10 2 0p5
  let first_edge = 3 + 6*segment
  let dac_sum = 0
  let dac_worst = 0
  let q_sum = 0
  let q_worst = 0
  let clkd_sum = 0
  let setup = 1
  let count = 0
  foreach offset 1 2 3 4 5 6
    let nominal = 4e-9 + (first_edge + $offset)*period
    let start = nominal - 1e-9
    let before = nominal - 0.5e-9
    let after = nominal + period - 0.5e-9
    let edge = 0
    meas tran edge when v(clk)=$&half td=$&start rise=1
    if edge < start
      echo "clock edge missing at $overdrive mV"
      quit 1
    end
    let window = edge + period/2
    foreach path i q
      let t_first = 0
      let t_q = 0
      meas tran t_first when v(q{$path})=$&half cross=1 from=$&edge to=$&window
      if t_first < edge
        echo "comparator output of path $path never crossed half supply at $overdrive mV"
        quit 1
      end
      if $offset > 1
        let hold = min(hold, t_first - t_clkd_$path)
      end
      if $offset < 6
        let t_dac = 0
        let t_clkd_$path = 0
        meas tran i_before find i(vs1{$path}p) at=$&before
        meas tran i_after find i(vs1{$path}p) at=$&after
        if abs(i_after - i_before) < 50e-6
          echo "no DAC1 step on path $path at $overdrive mV"
          quit 1
        end
        let mid = (i_before + i_after)/2
        meas tran t_dac when i(vs1{$path}p)=$&mid td=$&edge cross=1
        meas tran t_q when v(q{$path})=$&half cross=last from=$&edge to=$&window
        meas tran t_clkd_$path when v(clkd{$path})=$&half td=$&edge rise=1
        if t_dac < edge
          echo "DAC1 current of path $path never crossed its mid level at $overdrive mV"
          quit 1
        end
        if t_clkd_$path < edge
          echo "retiming clock of path $path never rose at $overdrive mV"
          quit 1
        end
        let dac_sum = dac_sum + t_dac - edge
        let dac_worst = max(dac_worst, t_dac - edge)
        let q_sum = q_sum + t_q - edge
        let q_worst = max(q_worst, t_q - edge)
        let clkd_sum = clkd_sum + t_clkd_$path - edge
        let setup = min(setup, t_clkd_$path - t_q)
        let count = count + 1
      end
    end
  end
  let dac_ns = 1e9*dac_sum/count
  let dac_worst_ns = 1e9*dac_worst
  let q_ns = 1e9*q_sum/count
  let q_worst_ns = 1e9*q_worst
  let clkd_ns = 1e9*clkd_sum/count
  let setup_ps = 1e12*setup
  echo "dac_{$overdrive}mv_ns = $&dac_ns"
  echo "dac_{$overdrive}mv_worst_ns = $&dac_worst_ns"
  echo "q_{$overdrive}mv_ns = $&q_ns"
  echo "q_{$overdrive}mv_worst_ns = $&q_worst_ns"
  echo "clkd_{$overdrive}mv_ns = $&clkd_ns"
  echo "setup_{$overdrive}mv_ps = $&setup_ps"
  let spread_low = min(spread_low, dac_sum/count)
  let spread_high = max(spread_high, dac_sum/count)
  let segment = segment + 1
end

let dac_spread_ps = 1e12*(spread_high - spread_low)
let hold_ns = 1e9*hold
echo "dac_spread_ps = $&dac_spread_ps"
echo "hold_ns = $&hold_ns"
.endc
.end
