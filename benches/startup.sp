startup: bias reference on a 1 ms supply ramp from 0 V

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 1m {vdd})
vcell vdd vddcell 0

* REFERENCE
x1 nbias vddcell 0 bias

* LOAD
* one mirror senses Iref, eight more stand for the gate load of the other cells
* The sense drain is held near the reference diode's own Vds, because at VDD an l = 1 um
* mirror reads 40 % high.
vsense mirror 0 pwl(0 0 1m 0.33)
xmirror mirror nbias 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1
xload load nbias 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=8
vload vdd load 0

.control
set num_threads=1
save vdd nbias vsense#branch vcell#branch
tran 1u 1.5m 0 2u uic
let last = length(time) - 1
let iref = -1e6*i(vsense)[last]
let idd = 1e6*i(vcell)[last]
echo "iref_ua = $&iref"
echo "idd_ua = $&idd"
.endc

.end
