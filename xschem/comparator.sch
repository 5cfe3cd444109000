v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -500 0 0 {name=p1 lab=inp}
C {ipin.sym} -900 -460 0 0 {name=p2 lab=inn}
C {ipin.sym} -900 -420 0 0 {name=p3 lab=clk}
C {opin.sym} -900 -380 0 0 {name=p4 lab=q}
C {opin.sym} -900 -340 0 0 {name=p5 lab=qb}
C {iopin.sym} -900 -300 0 0 {name=p6 lab=VDD}
C {iopin.sym} -900 -260 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -360 -440 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -440 0 0 {name=l8 lab=clk}
C {lab_pin.sym} -340 -410 0 1 {name=l9 lab=setb}
C {lab_pin.sym} -340 -470 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} -340 -440 0 1 {name=l11 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -440 0 0 {name=M5 l=0.2u w=4.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -440 0 0 {name=l12 lab=resetb}
C {lab_pin.sym} -140 -410 0 1 {name=l13 lab=setb}
C {lab_pin.sym} -140 -470 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} -140 -440 0 1 {name=l15 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -440 0 0 {name=M6 l=0.2u w=4.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -440 0 0 {name=l16 lab=setb}
C {lab_pin.sym} 220 -410 0 1 {name=l17 lab=resetb}
C {lab_pin.sym} 220 -470 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 220 -440 0 1 {name=l19 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -440 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -440 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 420 -410 0 1 {name=l21 lab=resetb}
C {lab_pin.sym} 420 -470 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 420 -440 0 1 {name=l23 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -320 0 0 {name=M3 l=0.2u w=9.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -320 0 0 {name=l24 lab=resetb}
C {lab_pin.sym} -140 -350 0 1 {name=l25 lab=setb}
C {lab_pin.sym} -140 -290 0 1 {name=l26 lab=integp}
C {lab_pin.sym} -140 -320 0 1 {name=l27 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -320 0 0 {name=M4 l=0.2u w=9.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -320 0 0 {name=l28 lab=setb}
C {lab_pin.sym} 220 -350 0 1 {name=l29 lab=resetb}
C {lab_pin.sym} 220 -290 0 1 {name=l30 lab=integn}
C {lab_pin.sym} 220 -320 0 1 {name=l31 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -200 0 0 {name=M1 l=0.18u w=132u ng=33 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -200 0 0 {name=l32 lab=inp}
C {lab_pin.sym} -140 -230 0 1 {name=l33 lab=integp}
C {lab_pin.sym} -140 -170 0 1 {name=l34 lab=tail}
C {lab_pin.sym} -140 -200 0 1 {name=l35 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=M2 l=0.18u w=132u ng=33 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l36 lab=inn}
C {lab_pin.sym} 220 -230 0 1 {name=l37 lab=integn}
C {lab_pin.sym} 220 -170 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 220 -200 0 1 {name=l39 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -260 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -260 0 0 {name=l40 lab=clk}
C {lab_pin.sym} 60 -230 0 1 {name=l41 lab=integn}
C {lab_pin.sym} 60 -290 0 1 {name=l42 lab=integp}
C {lab_pin.sym} 60 -260 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -80 0 0 {name=M0 l=0.13u w=48u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l44 lab=clk}
C {lab_pin.sym} 60 -110 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 60 -50 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 60 -80 0 1 {name=l47 lab=VSS}
N -340 -470 420 -470 {lab=VDD}
N -340 -410 -140 -410 {lab=setb}
N -140 -410 -140 -350 {lab=setb}
N 220 -410 420 -410 {lab=resetb}
N 220 -410 220 -350 {lab=resetb}
N -140 -290 -140 -230 {lab=integp}
N 220 -290 220 -230 {lab=integn}
N -140 -170 220 -170 {lab=tail}
N 60 -170 60 -110 {lab=tail}
T {M1, M2 W/L 132/0.18 (33 fingers): at ss, 1.08 V, -40 C the inputs
sit at Vth, so the pair width sets the current and the delay; 0.18 um for offset} -560 -620 0 0 0.25 0.25 {}
T {M0 W/L 48/0.13: tail drop under 10 mV} -560 -60 0 0 0.25 0.25 {}
T {M3, M4 W/L 9.2/0.2: nMOS regeneration, long enough that their mismatch stays under the pair's} -560 -20 0 0 0.25 0.25 {}
T {M5, M6 W/L 4.6/0.2: restore the losing side, kept small for load} -560 20 0 0 0.25 0.25 {}
T {M7, M8 W/L 1/0.13: reset also recharges integp, integn and tail through M3, M4} -560 60 0 0 0.25 0.25 {}
T {integp and integn are not reset to VDD. They precharge towards VDD - Vth
through M3 and M4, which saves 0.1 ns at ss. They are still unsettled at the
next edge, so M17 (W/L 2/0.13) shorts them during reset. Without it a 100 mV
decision left 12 mV between them and the next 1 mV decision repeated it.} -560 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -440 0 0 {name=M9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -440 0 0 {name=l48 lab=setb}
C {lab_pin.sym} 720 -410 0 1 {name=l49 lab=q}
C {lab_pin.sym} 720 -470 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 720 -440 0 1 {name=l51 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -440 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 840 -440 0 0 {name=l52 lab=qb}
C {lab_pin.sym} 880 -410 0 1 {name=l53 lab=q}
C {lab_pin.sym} 880 -470 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 880 -440 0 1 {name=l55 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -320 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -320 0 0 {name=l56 lab=qb}
C {lab_pin.sym} 720 -350 0 1 {name=l57 lab=q}
C {lab_pin.sym} 720 -290 0 1 {name=l58 lab=setstack}
C {lab_pin.sym} 720 -320 0 1 {name=l59 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -260 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -260 0 0 {name=l60 lab=setb}
C {lab_pin.sym} 720 -230 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 720 -260 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -440 0 0 {name=M13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -440 0 0 {name=l63 lab=resetb}
C {lab_pin.sym} 1120 -410 0 1 {name=l64 lab=qb}
C {lab_pin.sym} 1120 -470 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1120 -440 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -440 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 -440 0 0 {name=l67 lab=q}
C {lab_pin.sym} 1280 -410 0 1 {name=l68 lab=qb}
C {lab_pin.sym} 1280 -470 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1280 -440 0 1 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -320 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -320 0 0 {name=l71 lab=q}
C {lab_pin.sym} 1120 -350 0 1 {name=l72 lab=qb}
C {lab_pin.sym} 1120 -290 0 1 {name=l73 lab=resetstack}
C {lab_pin.sym} 1120 -320 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -260 0 0 {name=M16 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -260 0 0 {name=l75 lab=resetb}
C {lab_pin.sym} 1120 -230 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1120 -260 0 1 {name=l77 lab=VSS}
N 720 -410 880 -410 {lab=q}
N 720 -410 720 -350 {lab=q}
N 1120 -410 1280 -410 {lab=qb}
N 1120 -410 1120 -350 {lab=qb}
T {M9, M13 W 3: set input, drives q into the retiming flip-flop and its route
M10, M14 W 1: feedback only
M11, M12, M15, M16 W 4: series pair, feedback input at the output} 660 -620 0 0 0.25 0.25 {}
C {capa.sym} 700 -40 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 700 -70 0 1 {name=l78 lab=setb}
C {lab_pin.sym} 700 -10 0 1 {name=l79 lab=VSS}
C {capa.sym} 800 -40 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 800 -70 0 1 {name=l80 lab=resetb}
C {lab_pin.sym} 800 -10 0 1 {name=l81 lab=VSS}
C {capa.sym} 900 -40 0 0 {name=Cw3 m=1 value=1f}
C {lab_pin.sym} 900 -70 0 1 {name=l82 lab=integp}
C {lab_pin.sym} 900 -10 0 1 {name=l83 lab=VSS}
C {capa.sym} 1000 -40 0 0 {name=Cw4 m=1 value=1f}
C {lab_pin.sym} 1000 -70 0 1 {name=l84 lab=integn}
C {lab_pin.sym} 1000 -10 0 1 {name=l85 lab=VSS}
C {capa.sym} 1100 -40 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 1100 -70 0 1 {name=l86 lab=tail}
C {lab_pin.sym} 1100 -10 0 1 {name=l87 lab=VSS}
T {Cw1 to Cw5: wire-load estimates} 700 40 0 0 0.25 0.25 {}
