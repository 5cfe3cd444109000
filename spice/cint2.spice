* second complex integrator

.subckt cint2 vgip vgin vgqp vgqn oip oin oqp oqn pip pin pqp pqn cmfbi cmfbq cmci cmcq
+ c6 c5 c4 c3 c2 c1 c0 nbias vcm VDD VSS

* OTAS
* The loop-break pairs (output and plate, cmfb and cmc) are joined one level up, as in cint1.
xotai vgin vgip oip oin cmci nbias VDD VSS ota
xotaq vgqn vgqp oqp oqn cmcq nbias VDD VSS ota

* COMMON-MODE FEEDBACK
xcmfbi oip oin vcm cmfbi nbias VDD VSS cmfb
xcmfbq oqp oqn vcm cmfbq nbias VDD VSS cmfb

* CROSS-COUPLING BANK
* the same bank cell as the first integrator, so C2 equals C1 and a code means the same pole
xbank oip oin oqp oqn vgip vgin vgqp vgqn c6 c5 c4 c3 c2 c1 c0 VDD VSS xbank

* INTEGRATING CAPACITORS
xcip vgip pip cap_cmim w=105.15u l=105.15u
xcin vgin pin cap_cmim w=105.15u l=105.15u
xcqp vgqp pqp cap_cmim w=105.15u l=105.15u
xcqn vgqn pqn cap_cmim w=105.15u l=105.15u

* WIRE LOADS
* estimates, schematic only
cwvgip vgip VSS 25f
cwvgin vgin VSS 25f
cwvgqp vgqp VSS 25f
cwvgqn vgqn VSS 25f
cwoip oip VSS 40f
cwoin oin VSS 40f
cwoqp oqp VSS 40f
cwoqn oqn VSS 40f
cwcmci cmci VSS 40f
cwcmcq cmcq VSS 40f
.ends cint2
