v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=dq}
C {ipin.sym} -900 -560 0 0 {name=p2 lab=dqb}
C {ipin.sym} -900 -520 0 0 {name=p3 lab=ck}
C {opin.sym} -900 -480 0 0 {name=p4 lab=d}
C {opin.sym} -900 -440 0 0 {name=p5 lab=db}
C {opin.sym} -900 -320 0 0 {name=p8 lab=dout}
C {iopin.sym} -900 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -900 -360 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -400 0 0 {name=M1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -400 0 0 {name=l1 lab=dq}
C {lab_pin.sym} -480 -430 0 1 {name=l2 lab=xp}
C {lab_pin.sym} -480 -370 0 1 {name=l3 lab=tail}
C {lab_pin.sym} -480 -400 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -400 0 0 {name=M2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 -400 0 0 {name=l5 lab=dqb}
C {lab_pin.sym} -220 -430 0 1 {name=l6 lab=xn}
C {lab_pin.sym} -220 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -220 -400 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -400 0 0 {name=M0 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -400 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 40 -430 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 40 -370 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 40 -400 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -400 0 0 {name=M3 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -400 0 0 {name=l13 lab=sn}
C {lab_pin.sym} 300 -430 0 1 {name=l14 lab=sp}
C {lab_pin.sym} 300 -370 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 300 -400 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -400 0 0 {name=M4 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -400 0 0 {name=l17 lab=sp}
C {lab_pin.sym} 560 -430 0 1 {name=l18 lab=sn}
C {lab_pin.sym} 560 -370 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 560 -400 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -240 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -240 0 0 {name=l21 lab=sn}
C {lab_pin.sym} -480 -270 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} -480 -210 0 1 {name=l23 lab=sp}
C {lab_pin.sym} -480 -240 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -240 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -240 0 0 {name=l25 lab=sp}
C {lab_pin.sym} -220 -270 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -220 -210 0 1 {name=l27 lab=sn}
C {lab_pin.sym} -220 -240 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -240 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -240 0 0 {name=l29 lab=ck}
C {lab_pin.sym} 40 -270 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 40 -210 0 1 {name=l31 lab=sp}
C {lab_pin.sym} 40 -240 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -240 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -240 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 300 -270 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 300 -210 0 1 {name=l35 lab=sn}
C {lab_pin.sym} 300 -240 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -240 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -240 0 0 {name=l37 lab=ck}
C {lab_pin.sym} 560 -270 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 560 -210 0 1 {name=l39 lab=xp}
C {lab_pin.sym} 560 -240 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -240 0 0 {name=l41 lab=ck}
C {lab_pin.sym} 820 -270 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 820 -210 0 1 {name=l43 lab=xn}
C {lab_pin.sym} 820 -240 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -80 0 0 {name=M11 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -80 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} -480 -110 0 1 {name=l46 lab=gu}
C {lab_pin.sym} -480 -50 0 1 {name=l47 lab=sp}
C {lab_pin.sym} -480 -80 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -80 0 0 {name=M12 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -80 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} -220 -110 0 1 {name=l50 lab=sp}
C {lab_pin.sym} -220 -50 0 1 {name=l51 lab=gu}
C {lab_pin.sym} -220 -80 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -80 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -80 0 0 {name=l53 lab=sp}
C {lab_pin.sym} 40 -110 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 40 -50 0 1 {name=l55 lab=set}
C {lab_pin.sym} 40 -80 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -80 0 0 {name=M14 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -80 0 0 {name=l57 lab=sp}
C {lab_pin.sym} 300 -110 0 1 {name=l58 lab=set}
C {lab_pin.sym} 300 -50 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 300 -80 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -80 0 0 {name=M15 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l61 lab=gu}
C {lab_pin.sym} 560 -110 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 560 -50 0 1 {name=l63 lab=d}
C {lab_pin.sym} 560 -80 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=M16 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -80 0 0 {name=l65 lab=set}
C {lab_pin.sym} 820 -110 0 1 {name=l66 lab=db}
C {lab_pin.sym} 820 -50 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 -80 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 80 0 0 {name=M17 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 80 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} -480 50 0 1 {name=l70 lab=gub}
C {lab_pin.sym} -480 110 0 1 {name=l71 lab=sn}
C {lab_pin.sym} -480 80 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 80 0 0 {name=M18 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 80 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} -220 50 0 1 {name=l74 lab=sn}
C {lab_pin.sym} -220 110 0 1 {name=l75 lab=gub}
C {lab_pin.sym} -220 80 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 80 0 0 {name=M19 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 80 0 0 {name=l77 lab=sn}
C {lab_pin.sym} 40 50 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 40 110 0 1 {name=l79 lab=reset}
C {lab_pin.sym} 40 80 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 80 0 0 {name=M20 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 80 0 0 {name=l81 lab=sn}
C {lab_pin.sym} 300 50 0 1 {name=l82 lab=reset}
C {lab_pin.sym} 300 110 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 300 80 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 80 0 0 {name=M21 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 80 0 0 {name=l85 lab=gub}
C {lab_pin.sym} 560 50 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 560 110 0 1 {name=l87 lab=db}
C {lab_pin.sym} 560 80 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 80 0 0 {name=M22 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 80 0 0 {name=l89 lab=reset}
C {lab_pin.sym} 820 50 0 1 {name=l90 lab=d}
C {lab_pin.sym} 820 110 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 820 80 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 240 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 240 0 0 {name=l93 lab=db}
C {lab_pin.sym} -480 210 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} -480 270 0 1 {name=l95 lab=d}
C {lab_pin.sym} -480 240 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 240 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 240 0 0 {name=l97 lab=db}
C {lab_pin.sym} -220 210 0 1 {name=l98 lab=d}
C {lab_pin.sym} -220 270 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} -220 240 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 240 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 240 0 0 {name=l101 lab=d}
C {lab_pin.sym} 40 210 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 40 270 0 1 {name=l103 lab=db}
C {lab_pin.sym} 40 240 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 240 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 240 0 0 {name=l105 lab=d}
C {lab_pin.sym} 300 210 0 1 {name=l106 lab=db}
C {lab_pin.sym} 300 270 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 300 240 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 400 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 400 0 0 {name=l121 lab=d}
C {lab_pin.sym} -480 370 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} -480 430 0 1 {name=l123 lab=dn}
C {lab_pin.sym} -480 400 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 400 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 400 0 0 {name=l125 lab=d}
C {lab_pin.sym} -220 370 0 1 {name=l126 lab=dn}
C {lab_pin.sym} -220 430 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} -220 400 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 400 0 0 {name=M29 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 400 0 0 {name=l129 lab=dn}
C {lab_pin.sym} 40 370 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 40 430 0 1 {name=l131 lab=dout}
C {lab_pin.sym} 40 400 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 400 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 400 0 0 {name=l133 lab=dn}
C {lab_pin.sym} 300 370 0 1 {name=l134 lab=dout}
C {lab_pin.sym} 300 430 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 300 400 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 400 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 400 0 0 {name=l137 lab=db}
C {lab_pin.sym} 560 370 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 560 430 0 1 {name=l139 lab=dbn}
C {lab_pin.sym} 560 400 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l141 lab=db}
C {lab_pin.sym} 820 370 0 1 {name=l142 lab=dbn}
C {lab_pin.sym} 820 430 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 400 0 0 {name=M33 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 400 0 0 {name=l145 lab=dbn}
C {lab_pin.sym} 1080 370 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} 1080 430 0 1 {name=l147 lab=dbout}
C {lab_pin.sym} 1080 400 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 400 0 0 {name=l149 lab=dbn}
C {lab_pin.sym} 1340 370 0 1 {name=l150 lab=dbout}
C {lab_pin.sym} 1340 430 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1340 400 0 1 {name=l152 lab=VSS}
C {capa.sym} -500 460 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} -500 430 0 1 {name=l109 lab=sp}
C {lab_pin.sym} -500 490 0 1 {name=l110 lab=VSS}
C {capa.sym} -380 460 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} -380 430 0 1 {name=l111 lab=sn}
C {lab_pin.sym} -380 490 0 1 {name=l112 lab=VSS}
C {capa.sym} -260 460 0 0 {name=Cw3 m=1 value=0.5f}
C {lab_pin.sym} -260 430 0 1 {name=l113 lab=xp}
C {lab_pin.sym} -260 490 0 1 {name=l114 lab=VSS}
C {capa.sym} -140 460 0 0 {name=Cw4 m=1 value=0.5f}
C {lab_pin.sym} -140 430 0 1 {name=l115 lab=xn}
C {lab_pin.sym} -140 490 0 1 {name=l116 lab=VSS}
C {capa.sym} -20 460 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} -20 430 0 1 {name=l117 lab=d}
C {lab_pin.sym} -20 490 0 1 {name=l118 lab=VSS}
C {capa.sym} 100 460 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 100 430 0 1 {name=l119 lab=db}
C {lab_pin.sym} 100 490 0 1 {name=l120 lab=VSS}
T {Sense amplifier, M0 to M10: samples the SR latch at the rising edge of ck. With ck low, M7 to M10 precharge sp, sn, xp and xn
to VDD, so no decision is carried into the next. Only ck is needed, so no local ckb lags it.} -500 560 0 0 0.25 0.25 {}
T {Output stage, M11 to M22: a falling sp turns on the pull-up of d through the pass gate M11, M12 and the pull-down of db through
the inverter M13, M14, and sn does the same for db and d. Each path has one nMOS and one pMOS in it, so d and db cross
together at skewed corners too. The keeper M23 to M26 holds them while sp and sn are precharged.} -500 640 0 0 0.25 0.25 {}
T {In a slow resolution sp and sn first fall together, which turns both sides' drivers partly on, so d and db are complementary
only once the sense amplifier has decided. The retiming edge leaves it full-swing inputs down to 10 uV from the comparator's
flip point at every corner (loop_delay_sweep).} -500 750 0 0 0.25 0.25 {}
T {M1, M2 W 12 (3 fingers): an SR latch caught in its transition still steers the latch; at W 3 the regeneration
time constant at slow was 220 ps with both inputs at 0.8 V, at W 12 it is 130 ps} -500 860 0 0 0.25 0.25 {}
T {M0 W 24: tail, twice the pair} -500 940 0 0 0.25 0.25 {}
T {M3, M4 W 12: nMOS regeneration, as wide as the pair} -500 990 0 0 0.25 0.25 {}
T {M5, M6 W 4: restore the losing side} -500 1040 0 0 0.25 0.25 {}
T {M7 to M10 W 2: precharge within the low half period} -500 1090 0 0 0.25 0.25 {}
T {M11, M12 W 1.5/3 (nMOS/pMOS) and M17, M18: pass gates held on, whose delay matches the inverters M13, M14 and M19, M20 (W 3/1.5)} -500 1140 0 0 0.25 0.25 {}
T {M15, M21 W 6 and M16, M22 W 2.5: pull d and db with the DAC's first inverter, the pin buffer and the keeper;
at slow ck to d is 0.19 ns and d to db under 2 ps} -500 1190 0 0 0.25 0.25 {}
T {M23 to M26 W 0.5: keeper, small so that the drivers overcome it} -500 1270 0 0 0.25 0.25 {}
T {M27 to M34: pin buffer, so that the pin's load never reaches the DAC's drive. M27, M28 and M31, M32 W 1/0.5
(pMOS/nMOS): the same small load on d and db. M29, M30 W 4/2 drive dout; M33, M34 match them on the db side} -500 1300 0 0 0.25 0.25 {}
T {Cw1 to Cw6: wire-load estimates} -500 1400 0 0 0.25 0.25 {}
