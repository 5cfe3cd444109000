cint1 pole: complex pole of the first integrator at the bank code that follows RC

* the bank code, set by the control block
.param code=0

vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* BIAS
* 20 uA into the reference's own diode, so that the block is the only layout in the deck
ibias vdd nbias 20u
xdiode nbias nbias 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=1

* INPUTS
* a positive-frequency complex tone: Q lags I by 90 degrees, 50 Ohm per side
vip ipsrc 0 dc {vcm} ac 0.5 0
vin insrc 0 dc {vcm} ac 0.5 180
vqp qpsrc 0 dc {vcm} ac 0.5 -90
vqn qnsrc 0 dc {vcm} ac 0.5 90
rip ipsrc inip 50
rin insrc inin 50
rqp qpsrc inqp 50
rqn qnsrc inqn 50
xrinip inip vgip 0 rppd w=2.83u l=35.8u b=0 m=1
xrinin inin vgin 0 rppd w=2.83u l=35.8u b=0 m=1
xrinqp inqp vgqp 0 rppd w=2.83u l=35.8u b=0 m=1
xrinqn inqn vgqn 0 rppd w=2.83u l=35.8u b=0 m=1

* DAC1 RESISTORS
* their driver ends held at the common mode
xrdacip vgip vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xrdacin vgin vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xrdacqp vgqp vcm 0 rppd w=2.83u l=35.8u b=0 m=1
xrdacqn vgqn vcm 0 rppd w=2.83u l=35.8u b=0 m=1

* FIRST INTEGRATOR
* output plates and common-mode loops joined as in the modulator
xdut vgip vgin vgqp vgqn oip oin oqp oqn oip oin oqp oqn cmfbi cmfbq cmfbi cmfbq
+ c6 c5 c4 c3 c2 c1 c0 nbias vcm vdd 0 cint1

* LOAD
* the second integrator's coupling resistors into its virtual grounds
xrcip oip vcm 0 rppd w=2u l=20.7u b=0 m=1
xrcin oin vcm 0 rppd w=2u l=20.7u b=0 m=1
xrcqp oqp vcm 0 rppd w=2u l=20.7u b=0 m=1
xrcqn oqn vcm 0 rppd w=2u l=20.7u b=0 m=1

* CODE
vc6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(code-2*floor(code/2))}

.control
set num_threads=1
save oip oin oqp oqn

* code 9 and the 422.65 kHz zero are the coefficient tool's for FC = 1 MHz, BW = 2 MHz
set code_typ = 9
set target = 422.65e3
alterparam code = $code_typ
reset

* OPERATING POINT
* a railed output leaves no pole to measure
op
let offset = 1e3*max(abs(v(oip) - v(oin)), abs(v(oqp) - v(oqn)))
echo "out_offset_mv = $&offset"
set offset = "$&offset"

* POLE
* A coarse sweep finds the peak of the complex response and a fine one places it. The first
* pass is at the typical code, the second at the code that brings this corner's pole nearest
* the target.
set pass = 0
repeat 2
  ac dec 40 50k 5meg
  let response = mag(v(oip) - v(oin) + j(v(oqp) - v(oqn)))
  let peak = vecmax(response)
  let k = 0
  let at = 0
  while k < length(response)
    if response[k] = peak
      let at = k
    end
    let k = k + 1
  end
  let f1 = 0.92*real(frequency[at])
  let f2 = 1.08*real(frequency[at])
  ac lin 321 $&f1 $&f2
  let response = mag(v(oip) - v(oin) + j(v(oqp) - v(oqn)))
  let peak = vecmax(response)
  let k = 0
  let at = -1
  while k < length(response)
    if response[k] = peak
      let at = k
    end
    let k = k + 1
  end
  let pole = 0
  if at > 0 & at < length(response) - 1
    let pole = real(frequency[at])
  end
  set pole = "$&pole"
  if $pass = 0
    let pole_code9_khz = $pole/1e3
    echo "pole_code9_khz = $&pole_code9_khz"
    let code_now = 0
    if $pole > 0
      let code_now = floor($code_typ*$target/$pole + 0.5)
    end
    echo "code = $&code_now"
    alterparam code = $&code_now
    reset
  end
  set pass = 1
end

let pole_khz = $pole/1e3
let pole_error_pct = 100*($pole - $target)/$target
if $offset > 100 | $pole = 0
  let pole_error_pct = 1e3
end
echo "pole_khz = $&pole_khz"
echo "pole_error_pct = $&pole_error_pct"
.endc

.end
