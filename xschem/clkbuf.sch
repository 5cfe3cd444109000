v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=clk}
C {opin.sym} -900 -560 0 0 {name=p2 lab=clki}
C {opin.sym} -900 -520 0 0 {name=p3 lab=clkq}
C {opin.sym} -900 -480 0 0 {name=p4 lab=clkdi}
C {opin.sym} -900 -440 0 0 {name=p5 lab=clkdq}
C {iopin.sym} -900 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -900 -360 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=clkb}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -300 0 0 {name=M2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -300 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 280 -330 0 1 {name=l6 lab=clkb}
C {lab_pin.sym} 280 -270 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 -300 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -300 0 0 {name=M3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -300 0 0 {name=l9 lab=clkb}
C {lab_pin.sym} 540 -330 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 540 -270 0 1 {name=l11 lab=clki}
C {lab_pin.sym} 540 -300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -300 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -300 0 0 {name=l13 lab=clkb}
C {lab_pin.sym} 800 -330 0 1 {name=l14 lab=clki}
C {lab_pin.sym} 800 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 800 -300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=M5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -300 0 0 {name=l17 lab=clkb}
C {lab_pin.sym} 1060 -330 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1060 -270 0 1 {name=l19 lab=clkq}
C {lab_pin.sym} 1060 -300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l21 lab=clkb}
C {lab_pin.sym} 1320 -330 0 1 {name=l22 lab=clkq}
C {lab_pin.sym} 1320 -270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 -300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l25 lab=clkb}
C {lab_pin.sym} 20 -170 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 -110 0 1 {name=l27 lab=dla}
C {lab_pin.sym} 20 -140 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -140 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -140 0 0 {name=l29 lab=clkb}
C {lab_pin.sym} 280 -170 0 1 {name=l30 lab=dla}
C {lab_pin.sym} 280 -110 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 280 -140 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -140 0 0 {name=M9 l=1u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -140 0 0 {name=l33 lab=dla}
C {lab_pin.sym} 540 -170 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 540 -110 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 540 -140 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -140 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -140 0 0 {name=l37 lab=dla}
C {lab_pin.sym} 800 -170 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 800 -110 0 1 {name=l39 lab=dlb}
C {lab_pin.sym} 800 -140 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -140 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -140 0 0 {name=l41 lab=dla}
C {lab_pin.sym} 1060 -170 0 1 {name=l42 lab=dlb}
C {lab_pin.sym} 1060 -110 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1060 -140 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -140 0 0 {name=M12 l=1u w=4.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -140 0 0 {name=l45 lab=dlb}
C {lab_pin.sym} 1320 -170 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1320 -110 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 -140 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 20 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l49 lab=dlb}
C {lab_pin.sym} 20 -10 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 20 50 0 1 {name=l51 lab=dlc}
C {lab_pin.sym} 20 20 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 20 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 20 0 0 {name=l53 lab=dlb}
C {lab_pin.sym} 280 -10 0 1 {name=l54 lab=dlc}
C {lab_pin.sym} 280 50 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 280 20 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 20 0 0 {name=M19 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 20 0 0 {name=l57 lab=dlc}
C {lab_pin.sym} 540 -10 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 540 50 0 1 {name=l59 lab=dld}
C {lab_pin.sym} 540 20 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 20 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 20 0 0 {name=l61 lab=dlc}
C {lab_pin.sym} 800 -10 0 1 {name=l62 lab=dld}
C {lab_pin.sym} 800 50 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 800 20 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M13 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 180 0 0 {name=l65 lab=dld}
C {lab_pin.sym} 20 150 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 210 0 1 {name=l67 lab=clkdi}
C {lab_pin.sym} 20 180 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 180 0 0 {name=M14 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 180 0 0 {name=l69 lab=dld}
C {lab_pin.sym} 280 150 0 1 {name=l70 lab=clkdi}
C {lab_pin.sym} 280 210 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 280 180 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 180 0 0 {name=M15 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 180 0 0 {name=l73 lab=dld}
C {lab_pin.sym} 540 150 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 540 210 0 1 {name=l75 lab=clkdq}
C {lab_pin.sym} 540 180 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 180 0 0 {name=M16 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 180 0 0 {name=l77 lab=dld}
C {lab_pin.sym} 800 150 0 1 {name=l78 lab=clkdq}
C {lab_pin.sym} 800 210 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 800 180 0 1 {name=l80 lab=VSS}
C {capa.sym} 0 400 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 0 370 0 1 {name=l81 lab=clkb}
C {lab_pin.sym} 0 430 0 1 {name=l82 lab=VSS}
C {capa.sym} 120 400 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 120 370 0 1 {name=l83 lab=clki}
C {lab_pin.sym} 120 430 0 1 {name=l84 lab=VSS}
C {capa.sym} 240 400 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 240 370 0 1 {name=l85 lab=clkq}
C {lab_pin.sym} 240 430 0 1 {name=l86 lab=VSS}
C {capa.sym} 360 400 0 0 {name=Cw4 m=1 value=5f}
C {lab_pin.sym} 360 370 0 1 {name=l87 lab=clkdi}
C {lab_pin.sym} 360 430 0 1 {name=l88 lab=VSS}
C {capa.sym} 480 400 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 480 370 0 1 {name=l89 lab=clkdq}
C {lab_pin.sym} 480 430 0 1 {name=l90 lab=VSS}
T {M1, M2 W/L 6/3 (pMOS/nMOS) /0.13: about 10 fF on the 50 Ohm clock input
M3 to M6 W/L 16/8: each drives one comparator clock (about 60 fF) with
sharp edges, both branches identical so that their delays match} 0 500 0 0 0.25 0.25 {}
T {M7, M8 and M10, M11 W/L 1/0.5 /0.13: two slow inverters, each loaded by the gate of an nMOS (M9, M12, W/L 4.8/1),
delay the retiming clocks clkdi and clkdq behind clki and clkq. With MIM loads the chain was 2.4 times slower at slow
than at fast, against 2.0 to 2.2 for the comparator's decisions from 10 to 0.5 mV, and gate loads track it better.
At 3.5/1 a decision 17.8 uV from the comparator's flip point reached DAC1 0.93 ns late at slow. At 4.8/1 the
retiming edge comes 1.35 ns after the clock pin at slow (loop_delay_sweep).} 0 610 0 0 0.25 0.25 {}
T {M17, M18 W/L 1/0.5 and M19, M20 W/L 4/2: sharpen the chain's slow edge for the final inverters} 0 780 0 0 0.25 0.25 {}
T {M13 to M16 W/L 12/6: each drives one flip-flop's sense-amplifier clock (a W 24 tail and four W 2 precharge devices)
and its route, rising in 0.11 ns at slow. One chain feeds both, so only these two inverters differ between the paths} 0 830 0 0 0.25 0.25 {}
T {Cw1: wire-load estimate. Cw2, Cw3: estimates of the matched routes to the comparators.
Cw4, Cw5: estimates of the matched routes to the retiming flip-flops} 0 910 0 0 0.25 0.25 {}
