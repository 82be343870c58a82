* replica: op-amp 3 as the differential integrator of the replica resistors and capacitors

.subckt replica vdd vss v3p v3n d3p d3n y3p y3n vcm ib pd
xop3 vdd vss v3p v3n d3p d3n y3p y3n vcm ib pd opamp
.ends replica
