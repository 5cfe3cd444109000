v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=in}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=qp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=qn}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=vgip}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=vgin}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=vgqp}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=vgqn}
C {ipin.sym} -400 20 0 0 {name=p9 lab=c6}
C {ipin.sym} -400 60 0 0 {name=p10 lab=c5}
C {ipin.sym} -400 100 0 0 {name=p11 lab=c4}
C {ipin.sym} -400 140 0 0 {name=p12 lab=c3}
C {ipin.sym} -400 180 0 0 {name=p13 lab=c2}
C {ipin.sym} -400 220 0 0 {name=p14 lab=c1}
C {ipin.sym} -400 260 0 0 {name=p15 lab=c0}
C {iopin.sym} -400 300 0 0 {name=p16 lab=VDD}
C {iopin.sym} -400 340 0 0 {name=p17 lab=VSS}
T {Code inverters, one per bit for the four strings. The code is static, so the 2u/1u gates only need to hold the pMOS gates low.} -40 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -300 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -220 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -300 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -190 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 -220 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 0 -270 0 -260 {}
N 0 -260 0 -250 {}
C {lab_pin.sym} 0 -260 0 1 {name=l5 sig_type=std_logic lab=c6b}
N -40 -300 -40 -260 {}
N -40 -260 -40 -220 {}
C {lab_pin.sym} -40 -260 0 0 {name=l6 sig_type=std_logic lab=c6}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -220 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -330 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -300 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -190 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -220 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 340 -270 340 -260 {}
N 340 -260 340 -250 {}
C {lab_pin.sym} 340 -260 0 1 {name=l11 sig_type=std_logic lab=c5b}
N 300 -300 300 -260 {}
N 300 -260 300 -220 {}
C {lab_pin.sym} 300 -260 0 0 {name=l12 sig_type=std_logic lab=c5}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -220 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -330 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -300 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -190 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 -220 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 680 -270 680 -260 {}
N 680 -260 680 -250 {}
C {lab_pin.sym} 680 -260 0 1 {name=l17 sig_type=std_logic lab=c4b}
N 640 -300 640 -260 {}
N 640 -260 640 -220 {}
C {lab_pin.sym} 640 -260 0 0 {name=l18 sig_type=std_logic lab=c4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -220 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -190 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -220 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1020 -270 1020 -260 {}
N 1020 -260 1020 -250 {}
C {lab_pin.sym} 1020 -260 0 1 {name=l23 sig_type=std_logic lab=c3b}
N 980 -300 980 -260 {}
N 980 -260 980 -220 {}
C {lab_pin.sym} 980 -260 0 0 {name=l24 sig_type=std_logic lab=c3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -300 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -220 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 -330 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 -300 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 -190 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -220 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1360 -270 1360 -260 {}
N 1360 -260 1360 -250 {}
C {lab_pin.sym} 1360 -260 0 1 {name=l29 sig_type=std_logic lab=c2b}
N 1320 -300 1320 -260 {}
N 1320 -260 1320 -220 {}
C {lab_pin.sym} 1320 -260 0 0 {name=l30 sig_type=std_logic lab=c2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -300 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -220 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -330 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -300 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 -190 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -220 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1700 -270 1700 -260 {}
N 1700 -260 1700 -250 {}
C {lab_pin.sym} 1700 -260 0 1 {name=l35 sig_type=std_logic lab=c1b}
N 1660 -300 1660 -260 {}
N 1660 -260 1660 -220 {}
C {lab_pin.sym} 1660 -260 0 0 {name=l36 sig_type=std_logic lab=c1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 -300 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 -220 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 -330 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2040 -300 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2040 -190 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2040 -220 0 1 {name=l40 sig_type=std_logic lab=VSS}
N 2040 -270 2040 -260 {}
N 2040 -260 2040 -250 {}
C {lab_pin.sym} 2040 -260 0 1 {name=l41 sig_type=std_logic lab=c0b}
N 2000 -300 2000 -260 {}
N 2000 -260 2000 -220 {}
C {lab_pin.sym} 2000 -260 0 0 {name=l42 sig_type=std_logic lab=c0}
T {qp to vgip (Q to I, same polarity)} -300 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=5.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l43 sig_type=std_logic lab=qp}
N 0 30 0 50 {}
N 0 50 0 70 {}
N 0 50 80 50 {}
N 80 50 160 50 {}
N 160 50 160 70 {}
C {lab_pin.sym} 80 50 0 1 {name=l44 sig_type=std_logic lab=tap_ip6}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 100 0 0 {name=M15 l=0.18u w=243.2u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 100 2 1 {name=M16 l=0.4u w=115.2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 100 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 100 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 100 0 0 {name=l47 sig_type=std_logic lab=c6b}
C {lab_pin.sym} 120 100 0 0 {name=l48 sig_type=std_logic lab=c6}
N 0 130 0 150 {}
N 160 130 160 150 {}
N 0 150 160 150 {}
C {lab_pin.sym} 160 150 0 1 {name=l49 sig_type=std_logic lab=vgip}
C {sg13g2_pr/rppd.sym} 340 0 0 0 {name=R2 w=0.5e-6 l=11.52e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 -30 0 0 {name=l50 sig_type=std_logic lab=qp}
N 340 30 340 50 {}
N 340 50 340 70 {}
N 340 50 420 50 {}
N 420 50 500 50 {}
N 500 50 500 70 {}
C {lab_pin.sym} 420 50 0 1 {name=l51 sig_type=std_logic lab=tap_ip5}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 100 0 0 {name=M17 l=0.18u w=121.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 100 2 1 {name=M18 l=0.4u w=57.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 100 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 100 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 100 0 0 {name=l54 sig_type=std_logic lab=c5b}
C {lab_pin.sym} 460 100 0 0 {name=l55 sig_type=std_logic lab=c5}
N 340 130 340 150 {}
N 500 130 500 150 {}
N 340 150 500 150 {}
C {lab_pin.sym} 500 150 0 1 {name=l56 sig_type=std_logic lab=vgip}
C {sg13g2_pr/rppd.sym} 680 0 0 0 {name=R3 w=0.5e-6 l=23.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 -30 0 0 {name=l57 sig_type=std_logic lab=qp}
N 680 30 680 50 {}
N 680 50 680 70 {}
N 680 50 760 50 {}
N 760 50 840 50 {}
N 840 50 840 70 {}
C {lab_pin.sym} 760 50 0 1 {name=l58 sig_type=std_logic lab=tap_ip4}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 100 0 0 {name=M19 l=0.18u w=60.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 100 2 1 {name=M20 l=0.4u w=28.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 100 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 100 0 0 {name=l61 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 800 100 0 0 {name=l62 sig_type=std_logic lab=c4}
N 680 130 680 150 {}
N 840 130 840 150 {}
N 680 150 840 150 {}
C {lab_pin.sym} 840 150 0 1 {name=l63 sig_type=std_logic lab=vgip}
C {sg13g2_pr/rppd.sym} 1020 0 0 0 {name=R4 w=0.5e-6 l=46.91e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l64 sig_type=std_logic lab=qp}
N 1020 30 1020 50 {}
N 1020 50 1020 70 {}
N 1020 50 1100 50 {}
N 1100 50 1180 50 {}
N 1180 50 1180 70 {}
C {lab_pin.sym} 1100 50 0 1 {name=l65 sig_type=std_logic lab=tap_ip3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M21 l=0.18u w=30.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 100 2 1 {name=M22 l=0.4u w=14.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 100 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 100 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l68 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1140 100 0 0 {name=l69 sig_type=std_logic lab=c3}
N 1020 130 1020 150 {}
N 1180 130 1180 150 {}
N 1020 150 1180 150 {}
C {lab_pin.sym} 1180 150 0 1 {name=l70 sig_type=std_logic lab=vgip}
C {sg13g2_pr/rppd.sym} 1360 0 0 0 {name=R5 w=0.5e-6 l=46.69e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1360 -30 0 0 {name=l71 sig_type=std_logic lab=qp}
N 1360 30 1360 50 {}
N 1360 50 1360 70 {}
N 1360 50 1440 50 {}
N 1440 50 1520 50 {}
N 1520 50 1520 70 {}
C {lab_pin.sym} 1440 50 0 1 {name=l72 sig_type=std_logic lab=tap_ip2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 100 0 0 {name=M23 l=0.18u w=15.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 2 1 {name=M24 l=0.4u w=7.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 100 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 100 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 100 0 0 {name=l75 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1480 100 0 0 {name=l76 sig_type=std_logic lab=c2}
N 1360 130 1360 150 {}
N 1520 130 1520 150 {}
N 1360 150 1520 150 {}
C {lab_pin.sym} 1520 150 0 1 {name=l77 sig_type=std_logic lab=vgip}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=R6 w=0.5e-6 l=46.57e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l78 sig_type=std_logic lab=qp}
N 1700 30 1700 50 {}
N 1700 50 1700 70 {}
N 1700 50 1780 50 {}
N 1780 50 1860 50 {}
N 1860 50 1860 70 {}
C {lab_pin.sym} 1780 50 0 1 {name=l79 sig_type=std_logic lab=tap_ip1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 100 0 0 {name=M25 l=0.18u w=7.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 100 2 1 {name=M26 l=0.4u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 100 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 100 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 100 0 0 {name=l82 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1820 100 0 0 {name=l83 sig_type=std_logic lab=c1}
N 1700 130 1700 150 {}
N 1860 130 1860 150 {}
N 1700 150 1860 150 {}
C {lab_pin.sym} 1860 150 0 1 {name=l84 sig_type=std_logic lab=vgip}
C {sg13g2_pr/rppd.sym} 2040 0 0 0 {name=R7 w=0.5e-6 l=46.52e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 2040 -30 0 0 {name=l85 sig_type=std_logic lab=qp}
N 2040 30 2040 50 {}
N 2040 50 2040 70 {}
N 2040 50 2120 50 {}
N 2120 50 2200 50 {}
N 2200 50 2200 70 {}
C {lab_pin.sym} 2120 50 0 1 {name=l86 sig_type=std_logic lab=tap_ip0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 100 0 0 {name=M27 l=0.18u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 100 2 1 {name=M28 l=0.4u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 100 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 100 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 100 0 0 {name=l89 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 2160 100 0 0 {name=l90 sig_type=std_logic lab=c0}
N 2040 130 2040 150 {}
N 2200 130 2200 150 {}
N 2040 150 2200 150 {}
C {lab_pin.sym} 2200 150 0 1 {name=l91 sig_type=std_logic lab=vgip}
T {qn to vgin (Q to I, same polarity)} -300 240 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R8 w=0.5e-6 l=5.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l92 sig_type=std_logic lab=qn}
N 0 330 0 350 {}
N 0 350 0 370 {}
N 0 350 80 350 {}
N 80 350 160 350 {}
N 160 350 160 370 {}
C {lab_pin.sym} 80 350 0 1 {name=l93 sig_type=std_logic lab=tap_in6}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 400 0 0 {name=M29 l=0.18u w=243.2u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 400 2 1 {name=M30 l=0.4u w=115.2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 400 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 400 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 400 0 0 {name=l96 sig_type=std_logic lab=c6b}
C {lab_pin.sym} 120 400 0 0 {name=l97 sig_type=std_logic lab=c6}
N 0 430 0 450 {}
N 160 430 160 450 {}
N 0 450 160 450 {}
C {lab_pin.sym} 160 450 0 1 {name=l98 sig_type=std_logic lab=vgin}
C {sg13g2_pr/rppd.sym} 340 300 0 0 {name=R9 w=0.5e-6 l=11.52e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 270 0 0 {name=l99 sig_type=std_logic lab=qn}
N 340 330 340 350 {}
N 340 350 340 370 {}
N 340 350 420 350 {}
N 420 350 500 350 {}
N 500 350 500 370 {}
C {lab_pin.sym} 420 350 0 1 {name=l100 sig_type=std_logic lab=tap_in5}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=M31 l=0.18u w=121.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 400 2 1 {name=M32 l=0.4u w=57.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 400 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 400 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 400 0 0 {name=l103 sig_type=std_logic lab=c5b}
C {lab_pin.sym} 460 400 0 0 {name=l104 sig_type=std_logic lab=c5}
N 340 430 340 450 {}
N 500 430 500 450 {}
N 340 450 500 450 {}
C {lab_pin.sym} 500 450 0 1 {name=l105 sig_type=std_logic lab=vgin}
C {sg13g2_pr/rppd.sym} 680 300 0 0 {name=R10 w=0.5e-6 l=23.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 270 0 0 {name=l106 sig_type=std_logic lab=qn}
N 680 330 680 350 {}
N 680 350 680 370 {}
N 680 350 760 350 {}
N 760 350 840 350 {}
N 840 350 840 370 {}
C {lab_pin.sym} 760 350 0 1 {name=l107 sig_type=std_logic lab=tap_in4}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 400 0 0 {name=M33 l=0.18u w=60.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 400 2 1 {name=M34 l=0.4u w=28.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 400 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 400 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 400 0 0 {name=l110 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 800 400 0 0 {name=l111 sig_type=std_logic lab=c4}
N 680 430 680 450 {}
N 840 430 840 450 {}
N 680 450 840 450 {}
C {lab_pin.sym} 840 450 0 1 {name=l112 sig_type=std_logic lab=vgin}
C {sg13g2_pr/rppd.sym} 1020 300 0 0 {name=R11 w=0.5e-6 l=46.91e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 270 0 0 {name=l113 sig_type=std_logic lab=qn}
N 1020 330 1020 350 {}
N 1020 350 1020 370 {}
N 1020 350 1100 350 {}
N 1100 350 1180 350 {}
N 1180 350 1180 370 {}
C {lab_pin.sym} 1100 350 0 1 {name=l114 sig_type=std_logic lab=tap_in3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M35 l=0.18u w=30.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 400 2 1 {name=M36 l=0.4u w=14.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 400 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 400 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l117 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1140 400 0 0 {name=l118 sig_type=std_logic lab=c3}
N 1020 430 1020 450 {}
N 1180 430 1180 450 {}
N 1020 450 1180 450 {}
C {lab_pin.sym} 1180 450 0 1 {name=l119 sig_type=std_logic lab=vgin}
C {sg13g2_pr/rppd.sym} 1360 300 0 0 {name=R12 w=0.5e-6 l=46.69e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1360 270 0 0 {name=l120 sig_type=std_logic lab=qn}
N 1360 330 1360 350 {}
N 1360 350 1360 370 {}
N 1360 350 1440 350 {}
N 1440 350 1520 350 {}
N 1520 350 1520 370 {}
C {lab_pin.sym} 1440 350 0 1 {name=l121 sig_type=std_logic lab=tap_in2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 400 0 0 {name=M37 l=0.18u w=15.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 2 1 {name=M38 l=0.4u w=7.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 400 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 400 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 0 0 {name=l124 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1480 400 0 0 {name=l125 sig_type=std_logic lab=c2}
N 1360 430 1360 450 {}
N 1520 430 1520 450 {}
N 1360 450 1520 450 {}
C {lab_pin.sym} 1520 450 0 1 {name=l126 sig_type=std_logic lab=vgin}
C {sg13g2_pr/rppd.sym} 1700 300 0 0 {name=R13 w=0.5e-6 l=46.57e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1700 270 0 0 {name=l127 sig_type=std_logic lab=qn}
N 1700 330 1700 350 {}
N 1700 350 1700 370 {}
N 1700 350 1780 350 {}
N 1780 350 1860 350 {}
N 1860 350 1860 370 {}
C {lab_pin.sym} 1780 350 0 1 {name=l128 sig_type=std_logic lab=tap_in1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 400 0 0 {name=M39 l=0.18u w=7.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 400 2 1 {name=M40 l=0.4u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 400 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 400 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 400 0 0 {name=l131 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1820 400 0 0 {name=l132 sig_type=std_logic lab=c1}
N 1700 430 1700 450 {}
N 1860 430 1860 450 {}
N 1700 450 1860 450 {}
C {lab_pin.sym} 1860 450 0 1 {name=l133 sig_type=std_logic lab=vgin}
C {sg13g2_pr/rppd.sym} 2040 300 0 0 {name=R14 w=0.5e-6 l=46.52e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 2040 270 0 0 {name=l134 sig_type=std_logic lab=qn}
N 2040 330 2040 350 {}
N 2040 350 2040 370 {}
N 2040 350 2120 350 {}
N 2120 350 2200 350 {}
N 2200 350 2200 370 {}
C {lab_pin.sym} 2120 350 0 1 {name=l135 sig_type=std_logic lab=tap_in0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 400 0 0 {name=M41 l=0.18u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 400 2 1 {name=M42 l=0.4u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 400 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 400 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 400 0 0 {name=l138 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 2160 400 0 0 {name=l139 sig_type=std_logic lab=c0}
N 2040 430 2040 450 {}
N 2200 430 2200 450 {}
N 2040 450 2200 450 {}
C {lab_pin.sym} 2200 450 0 1 {name=l140 sig_type=std_logic lab=vgin}
T {ip to vgqn (I to Q, crossed)} -300 540 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R15 w=0.5e-6 l=5.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l141 sig_type=std_logic lab=ip}
N 0 630 0 650 {}
N 0 650 0 670 {}
N 0 650 80 650 {}
N 80 650 160 650 {}
N 160 650 160 670 {}
C {lab_pin.sym} 80 650 0 1 {name=l142 sig_type=std_logic lab=tap_qn6}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 700 0 0 {name=M43 l=0.18u w=243.2u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 700 2 1 {name=M44 l=0.4u w=115.2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 700 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 700 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 700 0 0 {name=l145 sig_type=std_logic lab=c6b}
C {lab_pin.sym} 120 700 0 0 {name=l146 sig_type=std_logic lab=c6}
N 0 730 0 750 {}
N 160 730 160 750 {}
N 0 750 160 750 {}
C {lab_pin.sym} 160 750 0 1 {name=l147 sig_type=std_logic lab=vgqn}
C {sg13g2_pr/rppd.sym} 340 600 0 0 {name=R16 w=0.5e-6 l=11.52e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 570 0 0 {name=l148 sig_type=std_logic lab=ip}
N 340 630 340 650 {}
N 340 650 340 670 {}
N 340 650 420 650 {}
N 420 650 500 650 {}
N 500 650 500 670 {}
C {lab_pin.sym} 420 650 0 1 {name=l149 sig_type=std_logic lab=tap_qn5}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 700 0 0 {name=M45 l=0.18u w=121.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 700 2 1 {name=M46 l=0.4u w=57.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 700 0 1 {name=l150 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 700 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 700 0 0 {name=l152 sig_type=std_logic lab=c5b}
C {lab_pin.sym} 460 700 0 0 {name=l153 sig_type=std_logic lab=c5}
N 340 730 340 750 {}
N 500 730 500 750 {}
N 340 750 500 750 {}
C {lab_pin.sym} 500 750 0 1 {name=l154 sig_type=std_logic lab=vgqn}
C {sg13g2_pr/rppd.sym} 680 600 0 0 {name=R17 w=0.5e-6 l=23.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 570 0 0 {name=l155 sig_type=std_logic lab=ip}
N 680 630 680 650 {}
N 680 650 680 670 {}
N 680 650 760 650 {}
N 760 650 840 650 {}
N 840 650 840 670 {}
C {lab_pin.sym} 760 650 0 1 {name=l156 sig_type=std_logic lab=tap_qn4}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 700 0 0 {name=M47 l=0.18u w=60.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 700 2 1 {name=M48 l=0.4u w=28.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 700 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 700 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 700 0 0 {name=l159 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 800 700 0 0 {name=l160 sig_type=std_logic lab=c4}
N 680 730 680 750 {}
N 840 730 840 750 {}
N 680 750 840 750 {}
C {lab_pin.sym} 840 750 0 1 {name=l161 sig_type=std_logic lab=vgqn}
C {sg13g2_pr/rppd.sym} 1020 600 0 0 {name=R18 w=0.5e-6 l=46.91e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 570 0 0 {name=l162 sig_type=std_logic lab=ip}
N 1020 630 1020 650 {}
N 1020 650 1020 670 {}
N 1020 650 1100 650 {}
N 1100 650 1180 650 {}
N 1180 650 1180 670 {}
C {lab_pin.sym} 1100 650 0 1 {name=l163 sig_type=std_logic lab=tap_qn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 700 0 0 {name=M49 l=0.18u w=30.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 700 2 1 {name=M50 l=0.4u w=14.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 700 0 1 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 700 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 700 0 0 {name=l166 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1140 700 0 0 {name=l167 sig_type=std_logic lab=c3}
N 1020 730 1020 750 {}
N 1180 730 1180 750 {}
N 1020 750 1180 750 {}
C {lab_pin.sym} 1180 750 0 1 {name=l168 sig_type=std_logic lab=vgqn}
C {sg13g2_pr/rppd.sym} 1360 600 0 0 {name=R19 w=0.5e-6 l=46.69e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1360 570 0 0 {name=l169 sig_type=std_logic lab=ip}
N 1360 630 1360 650 {}
N 1360 650 1360 670 {}
N 1360 650 1440 650 {}
N 1440 650 1520 650 {}
N 1520 650 1520 670 {}
C {lab_pin.sym} 1440 650 0 1 {name=l170 sig_type=std_logic lab=tap_qn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 700 0 0 {name=M51 l=0.18u w=15.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 2 1 {name=M52 l=0.4u w=7.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 700 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 700 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 700 0 0 {name=l173 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1480 700 0 0 {name=l174 sig_type=std_logic lab=c2}
N 1360 730 1360 750 {}
N 1520 730 1520 750 {}
N 1360 750 1520 750 {}
C {lab_pin.sym} 1520 750 0 1 {name=l175 sig_type=std_logic lab=vgqn}
C {sg13g2_pr/rppd.sym} 1700 600 0 0 {name=R20 w=0.5e-6 l=46.57e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1700 570 0 0 {name=l176 sig_type=std_logic lab=ip}
N 1700 630 1700 650 {}
N 1700 650 1700 670 {}
N 1700 650 1780 650 {}
N 1780 650 1860 650 {}
N 1860 650 1860 670 {}
C {lab_pin.sym} 1780 650 0 1 {name=l177 sig_type=std_logic lab=tap_qn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 700 0 0 {name=M53 l=0.18u w=7.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 700 2 1 {name=M54 l=0.4u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 700 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 700 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 700 0 0 {name=l180 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1820 700 0 0 {name=l181 sig_type=std_logic lab=c1}
N 1700 730 1700 750 {}
N 1860 730 1860 750 {}
N 1700 750 1860 750 {}
C {lab_pin.sym} 1860 750 0 1 {name=l182 sig_type=std_logic lab=vgqn}
C {sg13g2_pr/rppd.sym} 2040 600 0 0 {name=R21 w=0.5e-6 l=46.52e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 2040 570 0 0 {name=l183 sig_type=std_logic lab=ip}
N 2040 630 2040 650 {}
N 2040 650 2040 670 {}
N 2040 650 2120 650 {}
N 2120 650 2200 650 {}
N 2200 650 2200 670 {}
C {lab_pin.sym} 2120 650 0 1 {name=l184 sig_type=std_logic lab=tap_qn0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 700 0 0 {name=M55 l=0.18u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 700 2 1 {name=M56 l=0.4u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 700 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 700 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 700 0 0 {name=l187 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 2160 700 0 0 {name=l188 sig_type=std_logic lab=c0}
N 2040 730 2040 750 {}
N 2200 730 2200 750 {}
N 2040 750 2200 750 {}
C {lab_pin.sym} 2200 750 0 1 {name=l189 sig_type=std_logic lab=vgqn}
T {in to vgqp (I to Q, crossed)} -300 840 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R22 w=0.5e-6 l=5.62e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l190 sig_type=std_logic lab=in}
N 0 930 0 950 {}
N 0 950 0 970 {}
N 0 950 80 950 {}
N 80 950 160 950 {}
N 160 950 160 970 {}
C {lab_pin.sym} 80 950 0 1 {name=l191 sig_type=std_logic lab=tap_qp6}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 1000 0 0 {name=M57 l=0.18u w=243.2u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1000 2 1 {name=M58 l=0.4u w=115.2u ng=64 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 1000 0 1 {name=l192 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 160 1000 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 1000 0 0 {name=l194 sig_type=std_logic lab=c6b}
C {lab_pin.sym} 120 1000 0 0 {name=l195 sig_type=std_logic lab=c6}
N 0 1030 0 1050 {}
N 160 1030 160 1050 {}
N 0 1050 160 1050 {}
C {lab_pin.sym} 160 1050 0 1 {name=l196 sig_type=std_logic lab=vgqp}
C {sg13g2_pr/rppd.sym} 340 900 0 0 {name=R23 w=0.5e-6 l=11.52e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 870 0 0 {name=l197 sig_type=std_logic lab=in}
N 340 930 340 950 {}
N 340 950 340 970 {}
N 340 950 420 950 {}
N 420 950 500 950 {}
N 500 950 500 970 {}
C {lab_pin.sym} 420 950 0 1 {name=l198 sig_type=std_logic lab=tap_qp5}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1000 0 0 {name=M59 l=0.18u w=121.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1000 2 1 {name=M60 l=0.4u w=57.6u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 1000 0 1 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 1000 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1000 0 0 {name=l201 sig_type=std_logic lab=c5b}
C {lab_pin.sym} 460 1000 0 0 {name=l202 sig_type=std_logic lab=c5}
N 340 1030 340 1050 {}
N 500 1030 500 1050 {}
N 340 1050 500 1050 {}
C {lab_pin.sym} 500 1050 0 1 {name=l203 sig_type=std_logic lab=vgqp}
C {sg13g2_pr/rppd.sym} 680 900 0 0 {name=R24 w=0.5e-6 l=23.32e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 870 0 0 {name=l204 sig_type=std_logic lab=in}
N 680 930 680 950 {}
N 680 950 680 970 {}
N 680 950 760 950 {}
N 760 950 840 950 {}
N 840 950 840 970 {}
C {lab_pin.sym} 760 950 0 1 {name=l205 sig_type=std_logic lab=tap_qp4}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1000 0 0 {name=M61 l=0.18u w=60.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1000 2 1 {name=M62 l=0.4u w=28.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1000 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 840 1000 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 1000 0 0 {name=l208 sig_type=std_logic lab=c4b}
C {lab_pin.sym} 800 1000 0 0 {name=l209 sig_type=std_logic lab=c4}
N 680 1030 680 1050 {}
N 840 1030 840 1050 {}
N 680 1050 840 1050 {}
C {lab_pin.sym} 840 1050 0 1 {name=l210 sig_type=std_logic lab=vgqp}
C {sg13g2_pr/rppd.sym} 1020 900 0 0 {name=R25 w=0.5e-6 l=46.91e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1020 870 0 0 {name=l211 sig_type=std_logic lab=in}
N 1020 930 1020 950 {}
N 1020 950 1020 970 {}
N 1020 950 1100 950 {}
N 1100 950 1180 950 {}
N 1180 950 1180 970 {}
C {lab_pin.sym} 1100 950 0 1 {name=l212 sig_type=std_logic lab=tap_qp3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=M63 l=0.18u w=30.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1000 2 1 {name=M64 l=0.4u w=14.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1000 0 1 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 1000 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l215 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1140 1000 0 0 {name=l216 sig_type=std_logic lab=c3}
N 1020 1030 1020 1050 {}
N 1180 1030 1180 1050 {}
N 1020 1050 1180 1050 {}
C {lab_pin.sym} 1180 1050 0 1 {name=l217 sig_type=std_logic lab=vgqp}
C {sg13g2_pr/rppd.sym} 1360 900 0 0 {name=R26 w=0.5e-6 l=46.69e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {lab_pin.sym} 1360 870 0 0 {name=l218 sig_type=std_logic lab=in}
N 1360 930 1360 950 {}
N 1360 950 1360 970 {}
N 1360 950 1440 950 {}
N 1440 950 1520 950 {}
N 1520 950 1520 970 {}
C {lab_pin.sym} 1440 950 0 1 {name=l219 sig_type=std_logic lab=tap_qp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1000 0 0 {name=M65 l=0.18u w=15.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 2 1 {name=M66 l=0.4u w=7.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1000 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 1000 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 1000 0 0 {name=l222 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1480 1000 0 0 {name=l223 sig_type=std_logic lab=c2}
N 1360 1030 1360 1050 {}
N 1520 1030 1520 1050 {}
N 1360 1050 1520 1050 {}
C {lab_pin.sym} 1520 1050 0 1 {name=l224 sig_type=std_logic lab=vgqp}
C {sg13g2_pr/rppd.sym} 1700 900 0 0 {name=R27 w=0.5e-6 l=46.57e-6 model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1700 870 0 0 {name=l225 sig_type=std_logic lab=in}
N 1700 930 1700 950 {}
N 1700 950 1700 970 {}
N 1700 950 1780 950 {}
N 1780 950 1860 950 {}
N 1860 950 1860 970 {}
C {lab_pin.sym} 1780 950 0 1 {name=l226 sig_type=std_logic lab=tap_qp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1000 0 0 {name=M67 l=0.18u w=7.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 1000 2 1 {name=M68 l=0.4u w=3.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1000 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 1000 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 1000 0 0 {name=l229 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1820 1000 0 0 {name=l230 sig_type=std_logic lab=c1}
N 1700 1030 1700 1050 {}
N 1860 1030 1860 1050 {}
N 1700 1050 1860 1050 {}
C {lab_pin.sym} 1860 1050 0 1 {name=l231 sig_type=std_logic lab=vgqp}
C {sg13g2_pr/rppd.sym} 2040 900 0 0 {name=R28 w=0.5e-6 l=46.52e-6 model=rppd body=VSS spiceprefix=X b=7 m=1}
C {lab_pin.sym} 2040 870 0 0 {name=l232 sig_type=std_logic lab=in}
N 2040 930 2040 950 {}
N 2040 950 2040 970 {}
N 2040 950 2120 950 {}
N 2120 950 2200 950 {}
N 2200 950 2200 970 {}
C {lab_pin.sym} 2120 950 0 1 {name=l233 sig_type=std_logic lab=tap_qp0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1000 0 0 {name=M69 l=0.18u w=3.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 1000 2 1 {name=M70 l=0.4u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 1000 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 1000 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2000 1000 0 0 {name=l236 sig_type=std_logic lab=c0b}
C {lab_pin.sym} 2160 1000 0 0 {name=l237 sig_type=std_logic lab=c0}
N 2040 1030 2040 1050 {}
N 2200 1030 2200 1050 {}
N 2040 1050 2200 1050 {}
C {lab_pin.sym} 2200 1050 0 1 {name=l238 sig_type=std_logic lab=vgqp}
T {bit 6: R 2.995k at tt with heads
l 5.62u, b 0, w 0.5u
TG 243.2u/115.2u: Ron/R 4.7 %
at ss, bcs rppd, 1.08 V, -40 C} -60 1180 0 0 0.25 0.25 {}
T {bit 5: R 5.99k at tt with heads
l 11.52u, b 0, w 0.5u
TG 121.6u/57.6u: Ron/R 4.7 %
at ss, bcs rppd, 1.08 V, -40 C} 280 1180 0 0 0.25 0.25 {}
T {bit 4: R 11.98k at tt with heads
l 23.32u, b 0, w 0.5u
TG 60.8u/28.8u: Ron/R 4.7 %
at ss, bcs rppd, 1.08 V, -40 C} 620 1180 0 0 0.25 0.25 {}
T {bit 3: R 23.96k at tt with heads
l 46.91u, b 0, w 0.5u
TG 30.4u/14.4u: Ron/R 4.7 %
at ss, bcs rppd, 1.08 V, -40 C} 960 1180 0 0 0.25 0.25 {}
T {bit 2: R 47.93k at tt with heads
l 46.69u, b 1, w 0.5u
TG 15.2u/7.2u: Ron/R 4.7 %
at ss, bcs rppd, 1.08 V, -40 C} 1300 1180 0 0 0.25 0.25 {}
T {bit 1: R 95.85k at tt with heads
l 46.57u, b 3, w 0.5u
TG 7.6u/3.6u: Ron/R 4.7 %
at ss, bcs rppd, 1.08 V, -40 C} 1640 1180 0 0 0.25 0.25 {}
T {bit 0: R 191.7k at tt with heads
l 46.52u, b 7, w 0.5u
TG 3.8u/1.8u: Ron/R 4.7 %
at ss, bcs rppd, 1.08 V, -40 C} 1980 1180 0 0 0.25 0.25 {}
T {Bit k is 2^k x G_lsb, G_lsb = 5.215 uS (50 kHz with 16.6 pF). Switch widths scale with bit weight, so Ron/R is equal on every bit.
The nMOS has L 0.4u because on this kit its threshold falls steeply with length: at 0.13u it is off at slow and cold, at 0.4u it carries
half the current there. The pMOS at L 0.18u gave the lowest Ron x C. Drains, the smaller diffusion, sit on the virtual grounds.
An off switch leaves its resistor tied to the integrator output only.
The unit finger is 3.8u/1.8u because ss transistors with bcs rppd at 1.08 V and -40 C are the worst case: 3.2u/1.6u read 5.6 %
there and 3.8u/1.8u reads 4.7 %, for 250 to 300 fF more on each virtual ground at code 127. A 0.13u pMOS of equal width read 7.0 %.} -40 1310 0 0 0.3 0.3 {}
C {capa.sym} 2440 0 0 0 {name=Cw1 m=1 value=6f}
C {lab_pin.sym} 2440 -30 0 0 {name=l239 sig_type=std_logic lab=vgip}
C {lab_pin.sym} 2440 30 0 0 {name=l240 sig_type=std_logic lab=VSS}
T {wire-load
estimate} 2455 25 0 0 0.2 0.2 {}
C {capa.sym} 2560 0 0 0 {name=Cw2 m=1 value=6f}
C {lab_pin.sym} 2560 -30 0 0 {name=l241 sig_type=std_logic lab=vgin}
C {lab_pin.sym} 2560 30 0 0 {name=l242 sig_type=std_logic lab=VSS}
T {wire-load
estimate} 2575 25 0 0 0.2 0.2 {}
C {capa.sym} 2680 0 0 0 {name=Cw3 m=1 value=6f}
C {lab_pin.sym} 2680 -30 0 0 {name=l243 sig_type=std_logic lab=vgqp}
C {lab_pin.sym} 2680 30 0 0 {name=l244 sig_type=std_logic lab=VSS}
T {wire-load
estimate} 2695 25 0 0 0.2 0.2 {}
C {capa.sym} 2800 0 0 0 {name=Cw4 m=1 value=6f}
C {lab_pin.sym} 2800 -30 0 0 {name=l245 sig_type=std_logic lab=vgqn}
C {lab_pin.sym} 2800 30 0 0 {name=l246 sig_type=std_logic lab=VSS}
T {wire-load
estimate} 2815 25 0 0 0.2 0.2 {}
C {capa.sym} 2440 200 0 0 {name=Cw5 m=1 value=4f}
C {lab_pin.sym} 2440 170 0 0 {name=l247 sig_type=std_logic lab=ip}
C {lab_pin.sym} 2440 230 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {wire-load
estimate} 2455 225 0 0 0.2 0.2 {}
C {capa.sym} 2560 200 0 0 {name=Cw6 m=1 value=4f}
C {lab_pin.sym} 2560 170 0 0 {name=l249 sig_type=std_logic lab=in}
C {lab_pin.sym} 2560 230 0 0 {name=l250 sig_type=std_logic lab=VSS}
T {wire-load
estimate} 2575 225 0 0 0.2 0.2 {}
C {capa.sym} 2680 200 0 0 {name=Cw7 m=1 value=4f}
C {lab_pin.sym} 2680 170 0 0 {name=l251 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2680 230 0 0 {name=l252 sig_type=std_logic lab=VSS}
T {wire-load
estimate} 2695 225 0 0 0.2 0.2 {}
C {capa.sym} 2800 200 0 0 {name=Cw8 m=1 value=4f}
C {lab_pin.sym} 2800 170 0 0 {name=l253 sig_type=std_logic lab=qn}
C {lab_pin.sym} 2800 230 0 0 {name=l254 sig_type=std_logic lab=VSS}
T {wire-load
estimate} 2815 225 0 0 0.2 0.2 {}
T {Wire loads: bank routing to each virtual ground
and to each integrator output} 2420 -100 0 0 0.3 0.3 {}
