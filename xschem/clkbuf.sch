v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {opin.sym} -400 -160 0 0 {name=p2 lab=clki}
C {opin.sym} -400 -120 0 0 {name=p3 lab=clkq}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=VSS}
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
