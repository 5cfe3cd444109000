* quadrature bandpass modulator, analog top

* CORE
* The loop-break pairs of both integrators stay apart here: the benches open them there.
.subckt qdsm_core VDD VSS VREFP VREFN CLK INIP ININ INQP INQN DOUTI DOUTQ
+ c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ oip oin oqp oqn pip pin pqp pqn cmfbi cmfbq cmci cmcq
+ o2ip o2in o2qp o2qn p2ip p2in p2qp p2qn cmfb2i cmfb2q cmc2i cmc2q

* INPUT RESISTORS
* 3.3 kOhm, the same geometry as Rdac1 so that full scale is the reference span; 2.83/35.8 for
* the I/Q gain match (0.15 % a resistor)
xrinip INIP vg1ip VSS rppd w=2.83u l=35.8u b=0 m=1
xrinin ININ vg1in VSS rppd w=2.83u l=35.8u b=0 m=1
xrinqp INQP vg1qp VSS rppd w=2.83u l=35.8u b=0 m=1
xrinqn INQN vg1qn VSS rppd w=2.83u l=35.8u b=0 m=1

* INTEGRATORS
xcint1 vg1ip vg1in vg1qp vg1qn oip oin oqp oqn pip pin pqp pqn cmfbi cmfbq cmci cmcq
+ c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 nbias vcm VDD VSS cint1
xcint2 vg2ip vg2in vg2qp vg2qn o2ip o2in o2qp o2qn p2ip p2in p2qp p2qn cmfb2i cmfb2q cmc2i cmc2q
+ c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 nbias vcm VDD VSS cint2

* COUPLING RESISTORS
* 2.71 kOhm sets k2 = 0.347/Ts with C2 = 16.6 pF. At the loop delay of the sense-amplifier
* retiming (1.24, 1.88 and 0.91 ns at tt, slow and fast) the coefficient tool gives 2.54, 2.86 and
* 2.75 kOhm with Rdac2 4.37, 4.15 and 4.87 kOhm. With 2.71 and 4.76 kOhm the ideal loop keeps 56.0 dB
* SQNR or more at all three, 1.5 dB under the best pair tried (2.63 and 4.5 kOhm), and both stay as
* built (design notes, retiming at the comparator's threshold).
xrcip oip vg2ip VSS rppd w=2u l=20.7u b=0 m=1
xrcin oin vg2in VSS rppd w=2u l=20.7u b=0 m=1
xrcqp oqp vg2qp VSS rppd w=2u l=20.7u b=0 m=1
xrcqn oqn vg2qn VSS rppd w=2u l=20.7u b=0 m=1

* QUANTISERS
* Each comparator's SR latch is sampled on the delayed clock edge, so that the DAC switches at a
* fixed time however long the decision takes. DOUTI and DOUTQ are the retimed bits, which the DACs
* feed back. The first integrator inverts, so DAC1 feeds the opposite virtual grounds to subtract.
* The DACs take d and db from the flip-flops, and the pins are driven by each flip-flop's own buffer.
xclk CLK clki clkq clkdi clkdq VDD VSS clkbuf
xcmpi o2ip o2in clki cmpi cmpbi VDD VSS comparator
xcmpq o2qp o2qn clkq cmpq cmpbq VDD VSS comparator
xrti cmpi cmpbi clkdi di doutbi DOUTI VDD VSS retime
xrtq cmpq cmpbq clkdq dq doutbq DOUTQ VDD VSS retime
xdaci di doutbi vg1in vg1ip vg2ip vg2in VREFP VREFN VDD VSS dac
xdacq dq doutbq vg1qn vg1qp vg2qp vg2qn VREFP VREFN VDD VSS dac

* BIAS AND COMMON MODE
xbias nbias VDD VSS bias
xrvcmt VDD vcm VSS rppd w=0.5u l=77.6u b=0 m=1
xrvcmb vcm VSS VSS rppd w=0.5u l=77.6u b=0 m=1
xcvcm vcm VSS cap_cmim w=36.5u l=36.5u

* REFERENCE DECOUPLING
xcrefp VREFP VSS cap_cmim w=81.6u l=81.6u
xcrefn VREFN VSS cap_cmim w=81.6u l=81.6u

* WIRE LOADS
* estimates, schematic only
cwvg2ip vg2ip VSS 25f
cwvg2in vg2in VSS 25f
cwvg2qp vg2qp VSS 25f
cwvg2qn vg2qn VSS 25f
cwclki clki VSS 10f
cwclkq clkq VSS 10f
cwclkdi clkdi VSS 10f
cwclkdq clkdq VSS 10f
cwcmpi cmpi VSS 5f
cwcmpbi cmpbi VSS 5f
cwcmpq cmpq VSS 5f
cwcmpbq cmpbq VSS 5f
cwdi di VSS 5f
cwdbi doutbi VSS 5f
cwdq dq VSS 5f
cwdbq doutbq VSS 5f
.ends qdsm_core

* TOP
.subckt qdsm VDD VSS VREFP VREFN CLK INIP ININ INQP INQN DOUTI DOUTQ
+ c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
xcore VDD VSS VREFP VREFN CLK INIP ININ INQP INQN DOUTI DOUTQ
+ c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0
+ oip oin oqp oqn oip oin oqp oqn cmfbi cmfbq cmfbi cmfbq
+ o2ip o2in o2qp o2qn o2ip o2in o2qp o2qn cmfb2i cmfb2q cmfb2i cmfb2q qdsm_core
.ends qdsm
