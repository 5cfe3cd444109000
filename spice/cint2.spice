* second complex integrator

.subckt cint2 vgip vgin vgqp vgqn oip oin oqp oqn c6 c5 c4 c3 c2 c1 c0 nbias vcm VDD VSS

* OTAS
xotai vgin vgip oip oin cmci nbias VDD VSS ota
xotaq vgqn vgqp oqp oqn cmcq nbias VDD VSS ota

* COMMON-MODE FEEDBACK
xcmfbi oip oin vcm cmci nbias VDD VSS cmfb
xcmfbq oqp oqn vcm cmcq nbias VDD VSS cmfb

* CROSS-COUPLING BANK
* the same bank cell as the first integrator, so C2 equals C1 and a code means the same pole
xbank oip oin oqp oqn vgip vgin vgqp vgqn c6 c5 c4 c3 c2 c1 c0 VDD VSS xbank

* INTEGRATING CAPACITORS
xcip vgip oip cap_cmim w=105.15u l=105.15u
xcin vgin oin cap_cmim w=105.15u l=105.15u
xcqp vgqp oqp cap_cmim w=105.15u l=105.15u
xcqn vgqn oqn cap_cmim w=105.15u l=105.15u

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
.ends cint2
