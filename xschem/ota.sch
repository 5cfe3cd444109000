v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -760 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -760 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -760 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -760 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -760 -140 0 0 {name=p5 lab=cmc}
C {ipin.sym} -760 -100 0 0 {name=p6 lab=nbias}
C {iopin.sym} -760 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -760 -20 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=M13 l=1u w=4u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -330 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -320 -300 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -280 -270 0 1 {name=l3 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -280 -300 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 0 0 0 {name=M11 l=0.75u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -400 -30 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -440 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} -400 30 0 1 {name=l7 sig_type=std_logic lab=rtail}
C {lab_pin.sym} -400 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 0 0 1 {name=M12 l=0.75u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -160 0 0 1 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} -200 30 0 0 {name=l11 sig_type=std_logic lab=rtail}
C {lab_pin.sym} -200 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 250 0 0 {name=M10 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 220 0 1 {name=l13 sig_type=std_logic lab=rtail}
C {lab_pin.sym} -320 250 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -280 280 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 250 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {M10-M13: replica of the pair and tail at 1/12 current (M10 one unit of M3, M11 M12 20/0.75);} -560 305 0 0 0.25 0.25 {}
T {M13 4 x 4/1, so that M4 M5 carry five times its current.} -560 330 0 0 0.25 0.25 {}
T {The loads M4 M5 follow the tail current as it moves with the} -560 355 0 0 0.25 0.25 {}
T {input common mode. Without them, C1 and the tail output} -560 380 0 0 0.25 0.25 {}
T {conductance close a positive common-mode loop.} -560 405 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M4 l=1u w=4u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -270 0 1 {name=l19 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 20 -300 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M6 l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l22 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 220 -270 0 1 {name=l23 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 220 -300 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M8 l=0.3u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l26 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 420 -270 0 1 {name=l27 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 420 -300 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 1 {name=M9 l=0.3u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -300 0 1 {name=l30 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 580 -270 0 0 {name=l31 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 580 -300 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 1 {name=M7 l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -330 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -300 0 1 {name=l34 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 780 -270 0 0 {name=l35 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 780 -300 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 1 {name=M5 l=1u w=4u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -330 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -300 0 1 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 -270 0 0 {name=l39 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 980 -300 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.75u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l41 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 180 0 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 1 {name=M2 l=0.75u w=200u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l45 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 820 0 0 1 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 780 30 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=M3 l=1u w=10u ng=2 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 250 0 0 {name=l50 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 520 280 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 250 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {M4 M5 20 x 4/1: 100 uA each, strong inversion so that their gm and noise stay low. At 2 um} -40 -490 0 0 0.25 0.25 {}
T {the pbias pole cut the common-mode margin to 35 degrees, for no gain: the pair's gds dominates} -40 -465 0 0 0.25 0.25 {}
T {M6 M7 2.2/0.5: about 10 uA each, so the cmfb pair runs balanced; short, so cmc carries little gate capacitance} -40 -440 0 0 0.25 0.25 {}
T {M8 M9 2.0/0.3: cross-coupled, cancel 81 % of the first-stage conductance at sf, wcs, 1.32 V, -40 C, the largest share} -40 -415 0 0 0.25 0.25 {}
T {(sigma 2.1 % over 100 samples, mean + 5 sigma 91.8 %; 2.25 read 90.6 % nominal) and about half hot; the length of M14, so that their current follows it} -40 -390 0 0 0.25 0.25 {}
T {M1 M2 W/L 200/0.75: weak inversion, gm 3 mS at 120 uA; smaller than} 260 70 0 0 0.25 0.25 {}
T {300/0.75, whose gate load on the virtual ground cost phase margin at ff} 260 95 0 0 0.25 0.25 {}
T {M3 12 units: 240 uA, for unity gain above 200 MHz at ss cold and the top code} 560 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -300 0 0 {name=M14 l=0.3u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -330 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 -300 0 0 {name=l54 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 1400 -270 0 1 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1400 -300 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -300 0 1 {name=M15 l=0.3u w=300u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1840 -300 0 1 {name=l58 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 1800 -270 0 0 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1800 -300 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 250 0 0 {name=M16 l=1u w=10u ng=2 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 220 0 1 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1360 250 0 0 {name=l62 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1400 280 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 250 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 250 0 1 {name=M17 l=1u w=10u ng=2 m=40 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 220 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1840 250 0 1 {name=l66 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1800 280 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 250 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1520 -120 0 0 {name=R1 w=2e-6 l=5.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 -150 0 1 {name=l69 sig_type=std_logic lab=firstp}
C {lab_pin.sym} 1520 -90 0 1 {name=l70 sig_type=std_logic lab=zp}
C {sg13g2_pr/cap_cmim.sym} 1520 0 0 0 {name=C1 model=cap_cmim w=29.4e-6 l=29.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l71 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1520 30 0 1 {name=l72 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 1680 -120 0 0 {name=R2 w=2e-6 l=5.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -150 0 1 {name=l73 sig_type=std_logic lab=firstn}
C {lab_pin.sym} 1680 -90 0 1 {name=l74 sig_type=std_logic lab=zn}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C2 model=cap_cmim w=29.4e-6 l=29.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 1 {name=l75 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1680 30 0 1 {name=l76 sig_type=std_logic lab=outn}
T {M14 M15 W/L 300/0.3: gm 9 mS at 0.7 mA into about 2.9 kOhm,} 1320 -440 0 0 0.25 0.25 {}
T {Vdsat 0.18 V for outputs up to 0.9 V} 1320 -415 0 0 0.25 0.25 {}
T {M16 M17 40 units: 0.8 mA, Vdsat 0.15 V for outputs down to 0.3 V} 1320 330 0 0 0.25 0.25 {}
T {R1 R2 2/5, about 650 Ohm: left-half-plane zero. Longer lifts the loop crossing into the output pole,} 1880 -155 0 0 0.25 0.25 {}
T {shorter costs unity gain at slow (with C1 C2 at 1.2 pF, 2/6: 48.7 degrees on OTA2 at fast, -40 C; 2/4: 206 MHz at slow)} 1880 -130 0 0 0.25 0.25 {}
T {C1 C2 1.3 pF with R1 R2 2/5: 204 MHz at slow, -40 C and the top code and 59.3 degrees at fast, -40 C on the Q path at the low codes, both on the extracted first integrator with the bank's wider switches, where 1.2 pF with 2/4.75 read 199.7 MHz and 58.6 degrees} 1880 -10 0 0 0.25 0.25 {}
T {Cw1-Cw4: wire-load estimates} -560 520 0 0 0.25 0.25 {}
C {capa.sym} -520 600 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} -520 570 0 1 {name=l77 sig_type=std_logic lab=firstp}
C {lab_pin.sym} -520 630 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {capa.sym} -400 600 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} -400 570 0 1 {name=l79 sig_type=std_logic lab=firstn}
C {lab_pin.sym} -400 630 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {capa.sym} -280 600 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} -280 570 0 1 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} -280 630 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {capa.sym} -160 600 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} -160 570 0 1 {name=l83 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -160 630 0 1 {name=l84 sig_type=std_logic lab=VSS}
