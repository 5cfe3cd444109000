* cells for the ota bench's copy of the virtual ground
.subckt ota inp inn outp outn cmc nbias VDD VSS
XM11 pbias inp rtail VSS sg13_lv_nmos w=20u l=0.75u ng=2 m=1
XM12 pbias inn rtail VSS sg13_lv_nmos w=20u l=0.75u ng=2 m=1
XM10 rtail nbias VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=1
XM1 firstp inp tail VSS sg13_lv_nmos w=200u l=0.75u ng=20 m=1
XM2 firstn inn tail VSS sg13_lv_nmos w=200u l=0.75u ng=20 m=1
XM3 tail nbias VSS VSS sg13_lv_nmos w=10u l=1u ng=2 m=12
.ends
.subckt dac d db vg1p vg1n vg2p vg2n VREFP VREFN VDD VSS
XR1 drive1p vg1p VSS rppd w=2e-6 l=25.27e-6 m=1 b=0
XR2 drive2p vg2p VSS rppd w=2e-6 l=36.5e-6 m=1 b=0
.ends
