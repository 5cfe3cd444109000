startup: bias reference on a 1 ms supply ramp from 0 V

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 1m {vdd})
vcell vdd vddcell 0

* REFERENCE
x1 nbias vddcell 0 bias

* LOAD
* nbias drives 376 gates of w = 10 um, l = 1 um (ng = 2) in the core: 93 in each of the four OTAs
* (replica 1, tail 12, output sinks 2 x 40) and one in each of the four cmfb amplifiers. The
* comparators, DACs, clock buffer and bank take no bias. One of them senses Iref, with its drain held
* near the reference diode's own Vds, because at VDD an l = 1 um mirror reads 40 % high.
vsense mirror 0 pwl(0 0 1m 0.33)
xmirror mirror nbias 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
xload load nbias 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=375
vload vdd load 0

.control
set num_threads=1
save vdd nbias vsense#branch vcell#branch
tran 1u 1.5m 0 2u uic

* a run that stops short gives no figure
let last = length(time) - 1
let end_ms = 1e3*time[last]
echo "tran_end_ms = $&end_ms"
if time[last] < 1.5e-3 - 1e-9
  echo "transient ended early"
  quit 1
end
let iref = -1e6*i(vsense)[last]
let idd = 1e6*i(vcell)[last]
echo "iref_ua = $&iref"
echo "idd_ua = $&idd"
.endc

.end
