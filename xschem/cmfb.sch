v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -560 -300 0 0 {name=p1 lab=outp}
C {ipin.sym} -560 -260 0 0 {name=p2 lab=outn}
C {ipin.sym} -560 -220 0 0 {name=p3 lab=vcm}
C {opin.sym} -560 -180 0 0 {name=p4 lab=cmc}
C {ipin.sym} -560 -140 0 0 {name=p5 lab=nbias}
C {iopin.sym} -560 -100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -560 -60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=R1 w=1e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 1 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} -400 30 0 1 {name=l2 sig_type=std_logic lab=sense}
C {sg13g2_pr/cap_cmim.sym} -260 0 0 0 {name=C1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -260 -30 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} -260 30 0 1 {name=l4 sig_type=std_logic lab=sense}
C {sg13g2_pr/rppd.sym} -120 0 0 0 {name=R2 w=1e-6 l=300e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -30 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} -120 30 0 1 {name=l6 sig_type=std_logic lab=sense}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l7 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 30 0 1 {name=l8 sig_type=std_logic lab=sense}
T {R1 R2 78 kOhm: 0.2 % of the output load} -460 70 0 0 0.25 0.25 {}
T {C1 C2 0.38 pF: zero near 5 MHz in the common-mode loop, for margin at ff with 40 fF on cmc} -460 95 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -250 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -250 0 0 {name=l10 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 220 -220 0 1 {name=l11 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 220 -250 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -250 0 1 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -280 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -250 0 1 {name=l14 sig_type=std_logic lab=ref}
C {lab_pin.sym} 460 -220 0 0 {name=l15 sig_type=std_logic lab=ref}
C {lab_pin.sym} 460 -250 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l17 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=sense}
C {lab_pin.sym} 220 30 0 1 {name=l19 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 1 {name=M2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l21 sig_type=std_logic lab=ref}
C {lab_pin.sym} 500 0 0 1 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 460 30 0 0 {name=l23 sig_type=std_logic lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 200 0 0 {name=M3 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 170 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 200 0 0 {name=l26 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 360 230 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 360 200 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {M4 M5 4/1: diode loads, cmc mirrors into the OTA first-stage loads} 560 -290 0 0 0.25 0.25 {}
T {M1 M2 20/1: weak inversion, headroom for the tail at ss cold} 560 -20 0 0 0.25 0.25 {}
T {M3 1 unit: 20 uA} 400 190 0 0 0.25 0.25 {}
T {Cw1 Cw2: wire-load estimates} -360 300 0 0 0.25 0.25 {}
C {capa.sym} -320 380 0 0 {name=Cw1 m=1 value=20f}
C {lab_pin.sym} -320 350 0 1 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} -320 410 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {capa.sym} -200 380 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} -200 350 0 1 {name=l31 sig_type=std_logic lab=tail}
C {lab_pin.sym} -200 410 0 1 {name=l32 sig_type=std_logic lab=VSS}
