* virtual grounds with their wire load
.subckt cint1 vgip vgin oip oin pip pin VDD VSS
+ spare
X1 vgip pip cap_cmim w=105.15u l=105.15u
X2 vgin pin cap_cmim w=105.15u l=105.15u
Cw1 VSS vgip 200f
Cw2 vgip vgin 60e-15
Cw3 pip vgip 40f
Cw4 vgip VDD 5f m=2
Cw5 vgin VSS 1.5e-13
Cw6 pin vgin 30f
Cw7 oip VSS 9f
Cw8 pip VSS 20f
Cw9 pip pin 8f
Cw10 oip pip 5f
.ends
.subckt cint1 vgip vgin oip oin pip pin VDD VSS spare
Cw1 vgip VSS 1p
.ends
