v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -900 -600 0 0 {name=p1 lab=d}
C {ipin.sym} -900 -560 0 0 {name=p2 lab=db}
C {opin.sym} -900 -520 0 0 {name=p3 lab=vg1p}
C {opin.sym} -900 -480 0 0 {name=p4 lab=vg1n}
C {opin.sym} -900 -440 0 0 {name=p5 lab=vg2p}
C {opin.sym} -900 -400 0 0 {name=p6 lab=vg2n}
C {iopin.sym} -900 -360 0 0 {name=p7 lab=VREFP}
C {iopin.sym} -900 -320 0 0 {name=p8 lab=VREFN}
C {iopin.sym} -900 -280 0 0 {name=p9 lab=VDD}
C {iopin.sym} -900 -240 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -400 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 -400 0 0 {name=l11 lab=d}
C {lab_pin.sym} -480 -370 0 1 {name=l12 lab=chainp1}
C {lab_pin.sym} -480 -430 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -480 -400 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -280 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 -280 0 0 {name=l15 lab=d}
C {lab_pin.sym} -480 -310 0 1 {name=l16 lab=chainp1}
C {lab_pin.sym} -480 -250 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -480 -280 0 1 {name=l18 lab=VSS}
N -520 -400 -520 -280 {lab=d}
N -480 -370 -480 -310 {lab=chainp1}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=M3 l=0.13u w=14u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -400 0 0 {name=l19 lab=chainp1}
C {lab_pin.sym} -280 -370 0 1 {name=l20 lab=chainp2}
C {lab_pin.sym} -280 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -280 -400 0 1 {name=l22 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -280 0 0 {name=M4 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 -280 0 0 {name=l23 lab=chainp1}
C {lab_pin.sym} -280 -310 0 1 {name=l24 lab=chainp2}
C {lab_pin.sym} -280 -250 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} -280 -280 0 1 {name=l26 lab=VSS}
N -320 -400 -320 -280 {lab=chainp1}
N -280 -370 -280 -310 {lab=chainp2}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -400 0 0 {name=M5 l=0.13u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -400 0 0 {name=l27 lab=chainp2}
C {lab_pin.sym} -80 -370 0 1 {name=l28 lab=gatep}
C {lab_pin.sym} -80 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -80 -400 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -280 0 0 {name=M6 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -280 0 0 {name=l31 lab=chainp2}
C {lab_pin.sym} -80 -310 0 1 {name=l32 lab=gatep}
C {lab_pin.sym} -80 -250 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -80 -280 0 1 {name=l34 lab=VSS}
N -120 -400 -120 -280 {lab=chainp2}
N -80 -370 -80 -310 {lab=gatep}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 0 0 0 {name=M7 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -520 0 0 0 {name=l35 lab=db}
C {lab_pin.sym} -480 30 0 1 {name=l36 lab=chainn1}
C {lab_pin.sym} -480 -30 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} -480 0 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 120 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -520 120 0 0 {name=l39 lab=db}
C {lab_pin.sym} -480 90 0 1 {name=l40 lab=chainn1}
C {lab_pin.sym} -480 150 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} -480 120 0 1 {name=l42 lab=VSS}
N -520 0 -520 120 {lab=db}
N -480 30 -480 90 {lab=chainn1}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M9 l=0.13u w=14u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 0 0 0 {name=l43 lab=chainn1}
C {lab_pin.sym} -280 30 0 1 {name=l44 lab=chainn2}
C {lab_pin.sym} -280 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} -280 0 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 120 0 0 {name=M10 l=0.13u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 120 0 0 {name=l47 lab=chainn1}
C {lab_pin.sym} -280 90 0 1 {name=l48 lab=chainn2}
C {lab_pin.sym} -280 150 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} -280 120 0 1 {name=l50 lab=VSS}
N -320 0 -320 120 {lab=chainn1}
N -280 30 -280 90 {lab=chainn2}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 0 0 0 {name=M11 l=0.13u w=90u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 0 0 0 {name=l51 lab=chainn2}
C {lab_pin.sym} -80 30 0 1 {name=l52 lab=gaten}
C {lab_pin.sym} -80 -30 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} -80 0 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 120 0 0 {name=M12 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 120 0 0 {name=l55 lab=chainn2}
C {lab_pin.sym} -80 90 0 1 {name=l56 lab=gaten}
C {lab_pin.sym} -80 150 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} -80 120 0 1 {name=l58 lab=VSS}
N -120 0 -120 120 {lab=chainn2}
N -80 30 -80 90 {lab=gaten}
T {Predrivers W/L 1.5, 7, 30 (nMOS) /0.13, taper 4.5:
input near 5 fF on the retiming flip-flop, pMOS x2, last stage x3 because
the driver nMOS turns on only near the top of the gate swing} -560 220 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=M13 l=0.13u w=136u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l59 lab=gatep}
C {lab_pin.sym} 320 -370 0 1 {name=l60 lab=drive1p}
C {lab_pin.sym} 320 -430 0 1 {name=l61 lab=VREFP}
C {lab_pin.sym} 320 -400 0 1 {name=l62 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=M14 l=0.13u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -280 0 0 {name=l63 lab=gatep}
C {lab_pin.sym} 320 -310 0 1 {name=l64 lab=drive1p}
C {lab_pin.sym} 320 -250 0 1 {name=l65 lab=VREFN}
C {lab_pin.sym} 320 -280 0 1 {name=l66 lab=VSS}
N 280 -400 280 -280 {lab=gatep}
N 320 -370 320 -310 {lab=drive1p}
C {sg13g2_pr/rppd.sym} 400 -340 0 0 {name=R1 w=2.83e-6 l=35.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -370 0 1 {name=l67 lab=drive1p}
C {lab_pin.sym} 400 -310 0 1 {name=l68 lab=vg1p}
N 320 -370 400 -370 {lab=drive1p}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -400 0 0 {name=M15 l=0.13u w=45u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l69 lab=gatep}
C {lab_pin.sym} 520 -370 0 1 {name=l70 lab=drive2p}
C {lab_pin.sym} 520 -430 0 1 {name=l71 lab=VREFP}
C {lab_pin.sym} 520 -400 0 1 {name=l72 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -280 0 0 {name=M16 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -280 0 0 {name=l73 lab=gatep}
C {lab_pin.sym} 520 -310 0 1 {name=l74 lab=drive2p}
C {lab_pin.sym} 520 -250 0 1 {name=l75 lab=VREFN}
C {lab_pin.sym} 520 -280 0 1 {name=l76 lab=VSS}
N 480 -400 480 -280 {lab=gatep}
N 520 -370 520 -310 {lab=drive2p}
C {sg13g2_pr/rppd.sym} 600 -340 0 0 {name=R2 w=2e-6 l=36.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -370 0 1 {name=l77 lab=drive2p}
C {lab_pin.sym} 600 -310 0 1 {name=l78 lab=vg2p}
N 520 -370 600 -370 {lab=drive2p}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M17 l=0.13u w=136u ng=34 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l79 lab=gaten}
C {lab_pin.sym} 320 30 0 1 {name=l80 lab=drive1n}
C {lab_pin.sym} 320 -30 0 1 {name=l81 lab=VREFP}
C {lab_pin.sym} 320 0 0 1 {name=l82 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=M18 l=0.13u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 120 0 0 {name=l83 lab=gaten}
C {lab_pin.sym} 320 90 0 1 {name=l84 lab=drive1n}
C {lab_pin.sym} 320 150 0 1 {name=l85 lab=VREFN}
C {lab_pin.sym} 320 120 0 1 {name=l86 lab=VSS}
N 280 0 280 120 {lab=gaten}
N 320 30 320 90 {lab=drive1n}
C {sg13g2_pr/rppd.sym} 400 60 0 0 {name=R3 w=2.83e-6 l=35.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 30 0 1 {name=l87 lab=drive1n}
C {lab_pin.sym} 400 90 0 1 {name=l88 lab=vg1n}
N 320 30 400 30 {lab=drive1n}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M19 l=0.13u w=45u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l89 lab=gaten}
C {lab_pin.sym} 520 30 0 1 {name=l90 lab=drive2n}
C {lab_pin.sym} 520 -30 0 1 {name=l91 lab=VREFP}
C {lab_pin.sym} 520 0 0 1 {name=l92 lab=VREFP}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 120 0 0 {name=M20 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 120 0 0 {name=l93 lab=gaten}
C {lab_pin.sym} 520 90 0 1 {name=l94 lab=drive2n}
C {lab_pin.sym} 520 150 0 1 {name=l95 lab=VREFN}
C {lab_pin.sym} 520 120 0 1 {name=l96 lab=VSS}
N 480 0 480 120 {lab=gaten}
N 520 30 520 90 {lab=drive2n}
C {sg13g2_pr/rppd.sym} 600 60 0 0 {name=R4 w=2e-6 l=36.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 30 0 1 {name=l97 lab=drive2n}
C {lab_pin.sym} 600 90 0 1 {name=l98 lab=vg2n}
N 520 30 600 30 {lab=drive2n}
T {Rdac1 drivers pMOS 136/0.13, nMOS 72/0.13: Ron under 1 % of 3.3 kOhm at ss,
1.08 V, -40 C (pMOS Vgs -0.9 V, nMOS Vgs 0.78 V with body effect).
Rdac2 drivers pMOS 45/0.13, nMOS 24/0.13: the same Ron share of Rdac2.
pMOS wells at VREFP, so Ron does not move with VDD.} 260 220 0 0 0.25 0.25 {}
T {R1, R3 rppd 2.83/35.8: Rdac1 3.3 kOhm, twice the area of 2/25.27 for 0.15 % matching
R2, R4 rppd 2/36.5: Rdac2 4.76 kOhm (k3 = 0.198/Ts), set by l at the same width. It stays for
the loop delay of 0.91 to 1.88 ns, as Rc does (design notes, retiming at the comparator's threshold)} 260 320 0 0 0.25 0.25 {}
C {capa.sym} 900 -600 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} 900 -630 0 1 {name=l99 lab=gatep}
C {lab_pin.sym} 900 -570 0 1 {name=l100 lab=VSS}
C {capa.sym} 1000 -600 0 0 {name=Cw2 m=1 value=5f}
C {lab_pin.sym} 1000 -630 0 1 {name=l101 lab=gaten}
C {lab_pin.sym} 1000 -570 0 1 {name=l102 lab=VSS}
C {capa.sym} 1100 -600 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 1100 -630 0 1 {name=l103 lab=drive1p}
C {lab_pin.sym} 1100 -570 0 1 {name=l104 lab=VSS}
C {capa.sym} 1200 -600 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 1200 -630 0 1 {name=l105 lab=drive1n}
C {lab_pin.sym} 1200 -570 0 1 {name=l106 lab=VSS}
C {capa.sym} 1300 -600 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 1300 -630 0 1 {name=l107 lab=drive2p}
C {lab_pin.sym} 1300 -570 0 1 {name=l108 lab=VSS}
C {capa.sym} 1400 -600 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 1400 -630 0 1 {name=l109 lab=drive2n}
C {lab_pin.sym} 1400 -570 0 1 {name=l110 lab=VSS}
T {Cw1 to Cw6: wire-load estimates} 900 -520 0 0 0.25 0.25 {}
