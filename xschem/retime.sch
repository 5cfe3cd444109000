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
C {iopin.sym} -900 -400 0 0 {name=p6 lab=VDD}
C {iopin.sym} -900 -360 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -400 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -400 0 0 {name=l1 lab=ck}
C {lab_pin.sym} -480 -430 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -480 -370 0 1 {name=l3 lab=ckb}
C {lab_pin.sym} -480 -400 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -400 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 -400 0 0 {name=l5 lab=ck}
C {lab_pin.sym} -220 -430 0 1 {name=l6 lab=ckb}
C {lab_pin.sym} -220 -370 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -220 -400 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -400 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -400 0 0 {name=l9 lab=ckb}
C {lab_pin.sym} 40 -430 0 1 {name=l10 lab=dq}
C {lab_pin.sym} 40 -370 0 1 {name=l11 lab=ap}
C {lab_pin.sym} 40 -400 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -400 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -400 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 300 -430 0 1 {name=l14 lab=ap}
C {lab_pin.sym} 300 -370 0 1 {name=l15 lab=dq}
C {lab_pin.sym} 300 -400 0 1 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 -400 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -400 0 0 {name=l17 lab=ckb}
C {lab_pin.sym} 560 -430 0 1 {name=l18 lab=dqb}
C {lab_pin.sym} 560 -370 0 1 {name=l19 lab=an}
C {lab_pin.sym} 560 -400 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l21 lab=ck}
C {lab_pin.sym} 820 -430 0 1 {name=l22 lab=an}
C {lab_pin.sym} 820 -370 0 1 {name=l23 lab=dqb}
C {lab_pin.sym} 820 -400 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -240 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -240 0 0 {name=l25 lab=an}
C {lab_pin.sym} -480 -270 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -480 -210 0 1 {name=l27 lab=kpp}
C {lab_pin.sym} -480 -240 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 -240 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 -240 0 0 {name=l29 lab=ckb}
C {lab_pin.sym} -220 -270 0 1 {name=l30 lab=kpp}
C {lab_pin.sym} -220 -210 0 1 {name=l31 lab=ap}
C {lab_pin.sym} -220 -240 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -240 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -240 0 0 {name=l33 lab=ck}
C {lab_pin.sym} 40 -270 0 1 {name=l34 lab=ap}
C {lab_pin.sym} 40 -210 0 1 {name=l35 lab=kpn}
C {lab_pin.sym} 40 -240 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -240 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -240 0 0 {name=l37 lab=an}
C {lab_pin.sym} 300 -270 0 1 {name=l38 lab=kpn}
C {lab_pin.sym} 300 -210 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 300 -240 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -240 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -240 0 0 {name=l41 lab=ap}
C {lab_pin.sym} 560 -270 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 560 -210 0 1 {name=l43 lab=knp}
C {lab_pin.sym} 560 -240 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -240 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -240 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 820 -270 0 1 {name=l46 lab=knp}
C {lab_pin.sym} 820 -210 0 1 {name=l47 lab=an}
C {lab_pin.sym} 820 -240 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -80 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -80 0 0 {name=l49 lab=ck}
C {lab_pin.sym} -480 -110 0 1 {name=l50 lab=an}
C {lab_pin.sym} -480 -50 0 1 {name=l51 lab=knn}
C {lab_pin.sym} -480 -80 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 -80 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 -80 0 0 {name=l53 lab=ap}
C {lab_pin.sym} -220 -110 0 1 {name=l54 lab=knn}
C {lab_pin.sym} -220 -50 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -220 -80 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -80 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -80 0 0 {name=l57 lab=ap}
C {lab_pin.sym} 40 -110 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 40 -50 0 1 {name=l59 lab=mbp}
C {lab_pin.sym} 40 -80 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -80 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -80 0 0 {name=l61 lab=ap}
C {lab_pin.sym} 300 -110 0 1 {name=l62 lab=mbp}
C {lab_pin.sym} 300 -50 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 300 -80 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -80 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l65 lab=an}
C {lab_pin.sym} 560 -110 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 560 -50 0 1 {name=l67 lab=mbn}
C {lab_pin.sym} 560 -80 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -80 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -80 0 0 {name=l69 lab=an}
C {lab_pin.sym} 820 -110 0 1 {name=l70 lab=mbn}
C {lab_pin.sym} 820 -50 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 820 -80 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 80 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 80 0 0 {name=l73 lab=ck}
C {lab_pin.sym} -480 50 0 1 {name=l74 lab=mbn}
C {lab_pin.sym} -480 110 0 1 {name=l75 lab=d}
C {lab_pin.sym} -480 80 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 80 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -260 80 0 0 {name=l77 lab=ckb}
C {lab_pin.sym} -220 50 0 1 {name=l78 lab=d}
C {lab_pin.sym} -220 110 0 1 {name=l79 lab=mbn}
C {lab_pin.sym} -220 80 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 80 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 80 0 0 {name=l81 lab=ck}
C {lab_pin.sym} 40 50 0 1 {name=l82 lab=mbp}
C {lab_pin.sym} 40 110 0 1 {name=l83 lab=db}
C {lab_pin.sym} 40 80 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 80 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 80 0 0 {name=l85 lab=ckb}
C {lab_pin.sym} 300 50 0 1 {name=l86 lab=db}
C {lab_pin.sym} 300 110 0 1 {name=l87 lab=mbp}
C {lab_pin.sym} 300 80 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 80 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 80 0 0 {name=l89 lab=db}
C {lab_pin.sym} 560 50 0 1 {name=l90 lab=VDD}
C {lab_pin.sym} 560 110 0 1 {name=l91 lab=kdp}
C {lab_pin.sym} 560 80 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 80 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 80 0 0 {name=l93 lab=ck}
C {lab_pin.sym} 820 50 0 1 {name=l94 lab=kdp}
C {lab_pin.sym} 820 110 0 1 {name=l95 lab=d}
C {lab_pin.sym} 820 80 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 240 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 240 0 0 {name=l97 lab=ckb}
C {lab_pin.sym} -480 210 0 1 {name=l98 lab=d}
C {lab_pin.sym} -480 270 0 1 {name=l99 lab=kdn}
C {lab_pin.sym} -480 240 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -240 240 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -260 240 0 0 {name=l101 lab=db}
C {lab_pin.sym} -220 210 0 1 {name=l102 lab=kdn}
C {lab_pin.sym} -220 270 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} -220 240 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 240 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 240 0 0 {name=l105 lab=d}
C {lab_pin.sym} 40 210 0 1 {name=l106 lab=VDD}
C {lab_pin.sym} 40 270 0 1 {name=l107 lab=kbp}
C {lab_pin.sym} 40 240 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 240 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 240 0 0 {name=l109 lab=ck}
C {lab_pin.sym} 300 210 0 1 {name=l110 lab=kbp}
C {lab_pin.sym} 300 270 0 1 {name=l111 lab=db}
C {lab_pin.sym} 300 240 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 240 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 240 0 0 {name=l113 lab=ckb}
C {lab_pin.sym} 560 210 0 1 {name=l114 lab=db}
C {lab_pin.sym} 560 270 0 1 {name=l115 lab=kbn}
C {lab_pin.sym} 560 240 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 240 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 240 0 0 {name=l117 lab=d}
C {lab_pin.sym} 820 210 0 1 {name=l118 lab=kbn}
C {lab_pin.sym} 820 270 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 820 240 0 1 {name=l120 lab=VSS}
C {capa.sym} -500 460 0 0 {name=Cw1 m=1 value=1f}
C {lab_pin.sym} -500 430 0 1 {name=l121 lab=ap}
C {lab_pin.sym} -500 490 0 1 {name=l122 lab=VSS}
C {capa.sym} -380 460 0 0 {name=Cw2 m=1 value=1f}
C {lab_pin.sym} -380 430 0 1 {name=l123 lab=an}
C {lab_pin.sym} -380 490 0 1 {name=l124 lab=VSS}
C {capa.sym} -260 460 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} -260 430 0 1 {name=l125 lab=mbp}
C {lab_pin.sym} -260 490 0 1 {name=l126 lab=VSS}
C {capa.sym} -140 460 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} -140 430 0 1 {name=l127 lab=mbn}
C {lab_pin.sym} -140 490 0 1 {name=l128 lab=VSS}
C {capa.sym} -20 460 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} -20 430 0 1 {name=l129 lab=ckb}
C {lab_pin.sym} -20 490 0 1 {name=l130 lab=VSS}
T {Master: M3 to M6 pass dq and dqb onto ap and an while ck is low. At the rising edge of ck
the clocked cross-coupled pair M7 to M14 regenerates their difference, so d and db always
come out complementary, even from an SR latch caught in its transition.} -500 540 0 0 0.25 0.25 {}
T {Slave: M19 to M22 pass the master's buffered outputs onto d and db while ck is high, and the
clocked keepers M23 to M30 hold them while ck is low. d and db are the keeper's own nodes, so
a held clock leaves them set by the latch state alone.} -500 630 0 0 0.25 0.25 {}
T {M3 to M6 W 2: at W 1, with the retiming edge 90 ps earlier, 0.5 mV decisions at slow came out
100 ps late. At W 2, decisions down to 2 mV at slow and 0.5 mV at tt and fast move the DAC edge
by under 5 ps.} -500 720 0 0 0.25 0.25 {}
T {M7 to M14 W 1: regeneration of a master caught near its midpoint at the sampling edge. Two
single-ended masters with their own keepers left d and db both high after a 0.5 mV decision at slow.} -500 810 0 0 0.25 0.25 {}
T {M15 to M18 W/L 2/1 (pMOS/nMOS) /0.13: drive d or db with the DAC's first inverter and 10 fF of route} -500 880 0 0 0.25 0.25 {}
T {M19 to M22 W 2: pass gates into that load, as wide as the buffers} -500 930 0 0 0.25 0.25 {}
T {M23 to M30 W 0.5: keepers only, small so that the pass gates overcome them while ckb falls} -500 980 0 0 0.25 0.25 {}
T {M1, M2 W/L 2/1 /0.13: local ckb for the eight gates on it} -500 1030 0 0 0.25 0.25 {}
T {Cw1 to Cw5: wire-load estimates} -500 1080 0 0 0.25 0.25 {}
