v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -160 0 0 {name=p2 lab=clki}
C {opin.sym} -400 -120 0 0 {name=p3 lab=clkq}
C {opin.sym} -400 0 0 0 {name=p4 lab=clkdi}
C {opin.sym} -400 40 0 0 {name=p5 lab=clkdq}
C {iopin.sym} -400 -80 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=clkb}
C {lab_pin.sym} 20 -230 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 20 -200 0 1 {name=l9 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -80 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 -110 0 1 {name=l11 lab=clkb}
C {lab_pin.sym} 20 -50 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l13 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -300 0 0 {name=M3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 -300 0 0 {name=l14 lab=clkb}
C {lab_pin.sym} 270 -270 0 1 {name=l15 lab=clki}
C {lab_pin.sym} 270 -330 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 270 -300 0 1 {name=l17 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -180 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 -180 0 0 {name=l18 lab=clkb}
C {lab_pin.sym} 270 -210 0 1 {name=l19 lab=clki}
C {lab_pin.sym} 270 -150 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 270 -180 0 1 {name=l21 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=M5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 0 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 270 30 0 1 {name=l23 lab=clkq}
C {lab_pin.sym} 270 -30 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 270 0 0 1 {name=l25 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 120 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 120 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 270 90 0 1 {name=l27 lab=clkq}
C {lab_pin.sym} 270 150 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 270 120 0 1 {name=l29 lab=VSS}
N -20 -200 -20 -80 {lab=clk}
N 20 -170 20 -110 {lab=clkb}
N 230 -300 230 -180 {lab=clkb}
N 270 -270 270 -210 {lab=clki}
N 230 0 230 120 {lab=clkb}
N 270 30 270 90 {lab=clkq}
T {M1, M2 W/L 6/3 (pMOS/nMOS) /0.13: about 10 fF on the 50 Ohm clock input
M3 to M6 W/L 16/8: each drives one comparator clock (about 60 fF) with
sharp edges, both branches identical so that their delays match} -200 -380 0 0 0.25 0.25 {}
C {capa.sym} 100 250 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 100 220 0 1 {name=l30 lab=clkb}
C {lab_pin.sym} 100 280 0 1 {name=l31 lab=VSS}
C {capa.sym} 200 250 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 200 220 0 1 {name=l32 lab=clki}
C {lab_pin.sym} 200 280 0 1 {name=l33 lab=VSS}
C {capa.sym} 300 250 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 300 220 0 1 {name=l34 lab=clkq}
C {lab_pin.sym} 300 280 0 1 {name=l35 lab=VSS}
T {Cw1: wire-load estimate. Cw2, Cw3: estimates of the matched routes to the comparators} 100 320 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -300 0 0 {name=l101 lab=clkb}
C {lab_pin.sym} 620 -330 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 620 -270 0 1 {name=l103 lab=dla}
C {lab_pin.sym} 620 -300 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -300 0 0 {name=l105 lab=clkb}
C {lab_pin.sym} 870 -330 0 1 {name=l106 lab=dla}
C {lab_pin.sym} 870 -270 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 870 -300 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=M9 l=1u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l109 lab=dla}
C {lab_pin.sym} 1120 -330 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 1120 -270 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1120 -300 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -300 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 -300 0 0 {name=l113 lab=dla}
C {lab_pin.sym} 1370 -330 0 1 {name=l114 lab=VDD}
C {lab_pin.sym} 1370 -270 0 1 {name=l115 lab=dlb}
C {lab_pin.sym} 1370 -300 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -130 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -130 0 0 {name=l117 lab=dla}
C {lab_pin.sym} 620 -160 0 1 {name=l118 lab=dlb}
C {lab_pin.sym} 620 -100 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 620 -130 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -130 0 0 {name=M12 l=1u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 -130 0 0 {name=l121 lab=dlb}
C {lab_pin.sym} 870 -160 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 870 -100 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 870 -130 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -130 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -130 0 0 {name=l125 lab=dlb}
C {lab_pin.sym} 1120 -160 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 1120 -100 0 1 {name=l127 lab=clkdi}
C {lab_pin.sym} 1120 -130 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 -130 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 -130 0 0 {name=l129 lab=dlb}
C {lab_pin.sym} 1370 -160 0 1 {name=l130 lab=clkdi}
C {lab_pin.sym} 1370 -100 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1370 -130 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 40 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 40 0 0 {name=l133 lab=dlb}
C {lab_pin.sym} 620 10 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 620 70 0 1 {name=l135 lab=clkdq}
C {lab_pin.sym} 620 40 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 40 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 830 40 0 0 {name=l137 lab=dlb}
C {lab_pin.sym} 870 10 0 1 {name=l138 lab=clkdq}
C {lab_pin.sym} 870 70 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 870 40 0 1 {name=l140 lab=VSS}
C {capa.sym} 400 250 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 400 220 0 1 {name=l141 lab=clkdi}
C {lab_pin.sym} 400 280 0 1 {name=l142 lab=VSS}
C {capa.sym} 500 250 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 500 220 0 1 {name=l143 lab=clkdq}
C {lab_pin.sym} 500 280 0 1 {name=l144 lab=VSS}
T {M7, M8 and M10, M11 W/L 1/0.5 (pMOS/nMOS) /0.13: two slow inverters, each loaded by the gate
of an nMOS (M9, M12, W/L 3.5/1), delay the retiming clocks clkdi and clkdq behind clki and clkq
by 0.58 ns at tt and 0.89 ns at slow, so that the retiming edge reaches the flip-flops 1.05 ns
after the clock pin at slow. With MIM loads the chain was 2.4 times slower at slow than at fast,
with gate loads 2.0, against 2.0 to 2.2 for the comparator's decisions from 10 to 0.5 mV.
M13 to M16 W/L 4/2: each drives one flip-flop's clock and its route. One chain feeds both, so
only these two inverters differ between the paths} 600 260 0 0 0.25 0.25 {}
T {Cw4, Cw5: estimates of the matched routes to the retiming flip-flops} 400 450 0 0 0.25 0.25 {}
