loop delay: clock pin to DAC1 current through the clock buffer, both comparators, their retiming flip-flops and DACs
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
* +-50 mV differential, the sign changing every period a quarter period before the clock edge.
* 10 mV was below the comparator's offset in one of ten mismatch samples (comparator_offset, tt).
* 1 kOhm per leg is above OTA2's output resistance at the clock, so kickback is not understated.
vip ips 0 pulse({vcm-25m} {vcm+25m} {first-tclk/4} 100p 100p {tclk-100p} {2*tclk})
vin ins 0 pulse({vcm+25m} {vcm-25m} {first-tclk/4} 100p 100p {tclk-100p} {2*tclk})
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
xrti qi qbi clkdi douti doutbi pini vdd 0 retime
xrtq qq qbq clkdq doutq doutbq pinq vdd 0 retime
cdouti douti 0 5f
cdoutq doutq 0 5f
cdoutbi doutbi 0 5f
cdoutbq doutbq 0 5f
cpini pini 0 10f
cpinq pinq 0 10f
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

* reltol 1e-3 in place of the configuration's 1e-4 moved each delay by 3 ps at tt (design notes,
* cost of a sign-off)
.options reltol=1e-3

.control
set num_threads=1
save v(clk) v(vdd) i(vs1ip) i(vs1qp)
* 20 ps steps read 0.9 ps off 10 ps steps at tt, in half the time
tran 5p 115n 0 20p

* DELAY, FOUR EDGES FROM THE FOURTH
* The SR latch starts metastable at the operating point, so the first decisions are left out. The
* inputs alternate, so the four edges hold two decisions of each sign.
* For each edge the current's mid level lies halfway between its value before the edge and its
* value one period later; a path whose current does not cross it gives no figure.
let half = v(vdd)[0]/2
let period = 15.625e-9
let worst_i = 0
let worst_q = 0
let worst_skew = 0
let edges = 0
foreach k 3 4 5 6
  let nominal = 4e-9 + $k*period
  let start = nominal - 1e-9
  let before = nominal - 0.5e-9
  let after = nominal + period - 0.5e-9
  let edge = 0
  let t_i = 0
  let t_q = 0
  meas tran edge when v(clk)=$&half td=$&start rise=1
  meas tran i_before find i(vs1ip) at=$&before
  meas tran i_after find i(vs1ip) at=$&after
  meas tran q_before find i(vs1qp) at=$&before
  meas tran q_after find i(vs1qp) at=$&after
  let mid_i = (i_before + i_after)/2
  let mid_q = (q_before + q_after)/2
  let step_i = abs(i_after - i_before)
  let step_q = abs(q_after - q_before)
  if step_i < 50e-6
    echo "no DAC1 step on path I at edge $k"
    quit 1
  end
  if step_q < 50e-6
    echo "no DAC1 step on path Q at edge $k"
    quit 1
  end
  meas tran t_i when i(vs1ip)=$&mid_i td=$&edge cross=1
  meas tran t_q when i(vs1qp)=$&mid_q td=$&edge cross=1
  if edge < start
    echo "clock edge $k not found"
    quit 1
  end
  if t_i < edge
    echo "path I current never crossed its mid level after edge $k"
    quit 1
  end
  if t_q < edge
    echo "path Q current never crossed its mid level after edge $k"
    quit 1
  end
  let delay_i = t_i - edge
  let delay_q = t_q - edge
  let worst_i = max(worst_i, delay_i)
  let worst_q = max(worst_q, delay_q)
  let worst_skew = max(worst_skew, abs(delay_i - delay_q))
  let edges = edges + 1
end

let delay_i_ns = 1e9*worst_i
let delay_q_ns = 1e9*worst_q
let delay_ns = max(delay_i_ns, delay_q_ns)
let delay_skew_ps = 1e12*worst_skew
echo "delay_i_ns = $&delay_i_ns"
echo "delay_q_ns = $&delay_q_ns"
echo "delay_ns = $&delay_ns"
echo "delay_skew_ps = $&delay_skew_ps"
echo "edges = $&edges"
.endc
.end
