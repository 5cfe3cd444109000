* two-finger pair, a single device and a wire capacitance, written in the form of an extraction
.subckt pair a b g h VDD VSS
X0 a g b VSS sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=1.6u l=0.4u pre_layout=0
X1 b g a VSS sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=1.6u l=0.4u pre_layout=0
X2 a h b VSS sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=1.6u l=0.4u pre_layout=0
X3 a g b VDD sg13_lv_pmos ad=0.4p pd=2u as=0.4p ps=2u w=3.2u l=0.18u pre_layout=0
X4 a g b VSS sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=1.6u l=0.13u pre_layout=0
Cw0 a VSS 1.5e-15
.ends
