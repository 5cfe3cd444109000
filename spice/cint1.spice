* first complex integrator

.subckt cint1 vgip vgin vgqp vgqn oip oin oqp oqn pip pin pqp pqn cmfbi cmfbq cmci cmcq
+ c6 c5 c4 c3 c2 c1 c0 nbias vcm VDD VSS

* OTAS
* inp takes the negative-side virtual ground so that C1 from outp closes negative feedback
xotai vgin vgip oip oin cmci nbias VDD VSS ota
xotaq vgqn vgqp oqp oqn cmcq nbias VDD VSS ota

* COMMON-MODE FEEDBACK
xcmfbi oip oin vcm cmfbi nbias VDD VSS cmfb
xcmfbq oqp oqn vcm cmfbq nbias VDD VSS cmfb

* CROSS-COUPLING BANK
xbank oip oin oqp oqn vgip vgin vgqp vgqn c6 c5 c4 c3 c2 c1 c0 VDD VSS xbank

* INTEGRATING CAPACITORS
* 16.6 pF each, so that the outputs stay within 0.6 +/- 0.3 V at the fast corner
* The bottom plate (MINUS) is driven by the output plate, the top plate sits at the virtual ground
xcip vgip pip cap_cmim w=105.15u l=105.15u
xcin vgin pin cap_cmim w=105.15u l=105.15u
xcqp vgqp pqp cap_cmim w=105.15u l=105.15u
xcqn vgqn pqn cap_cmim w=105.15u l=105.15u

.ends cint1
