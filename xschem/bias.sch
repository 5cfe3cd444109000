v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -200 0 0 {name=p1 lab=nbias}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -200 0 1 {name=M3 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -200 0 0 {name=M4 l=2u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -200 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -230 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 -200 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 40 -200 100 -200 {}
N 100 -200 160 -200 {}
N 100 -200 100 -150 {}
N 100 -150 200 -150 {}
N 200 -170 200 -150 {}
N 200 -150 200 -30 {}
C {lab_pin.sym} 100 -200 0 1 {name=l5 sig_type=std_logic lab=pg}
T {M3, M4 W/L 20/2: Vsg 0.56 V at 20 uA,
long L so the two branches copy well} -150 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 0 0 1 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=M2 l=1u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 0 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 0 -170 0 -50 {}
N 0 -50 0 -30 {}
N 0 -50 100 -50 {}
N 100 -50 100 0 {}
N 40 0 100 0 {}
N 100 0 160 0 {}
C {lab_pin.sym} 0 -50 0 0 {name=l9 sig_type=std_logic lab=nbias}
C {sg13g2_pr/rppd.sym} 200 100 0 0 {name=R1 w=1e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
N 200 30 200 70 {}
C {lab_pin.sym} 200 50 0 1 {name=l10 sig_type=std_logic lab=source}
C {lab_pin.sym} 200 130 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {M1 W/L 10/1, ng 2: the reference device
that the other cells mirror at l = 1u} -250 60 0 0 0.25 0.25 {}
T {M2 = 8 x M1: 0.1 V across R1
in weak inversion} 60 170 0 0 0.25 0.25 {}
T {R1 5.2k with heads: Iref 20 uA at tt;
w 1u for matching} 260 60 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -200 0 0 {name=M5 l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -200 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -200 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 0 0 0 {name=l15 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 500 30 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l17 sig_type=std_logic lab=VSS}
N 500 -170 500 -100 {}
N 500 -100 500 -30 {}
N 500 -100 640 -100 {}
N 640 -100 640 0 {}
N 640 0 660 0 {}
C {lab_pin.sym} 500 -100 0 1 {name=l18 sig_type=std_logic lab=start}
C {lab_pin.sym} 700 -30 0 1 {name=l19 sig_type=std_logic lab=pg}
C {lab_pin.sym} 700 30 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {Start-up. M5 0.15/40 pulls start up with
at most 0.3 uA, so it draws next to nothing once started.
M6 2/1 mirrors 0.2 Iref and holds start low.
M7 1/0.5 pulls pg low while nbias is down.} 440 -380 0 0 0.25 0.25 {}
C {capa.sym} -200 250 0 0 {name=Cw1 m=1 value=5f}
C {lab_pin.sym} -200 220 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -200 280 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {wire-load
estimate} -185 270 0 0 0.2 0.2 {}
C {capa.sym} -100 250 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} -100 220 0 0 {name=l24 sig_type=std_logic lab=pg}
C {lab_pin.sym} -100 280 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {wire-load
estimate} -85 270 0 0 0.2 0.2 {}
