.subckt resonator vdd vss ap an bp bn vcm q0 q1 q2 f0 f1 f2 f3 f4 f5 nbias

* integrators, inputs of xa crossed for da/dt = -w0 b
xa vdd vss bn bp ap an vcm nbias ota
xb vdd vss ap an bp bn vcm nbias ota

* q and f trim
xq vdd vss ap an q0 q1 q2 nbias qneg
xca ap an f0 f1 f2 f3 f4 f5 vss cap_array
xcb bp bn f0 f1 f2 f3 f4 f5 vss cap_array

* wire estimates
cwap ap vss 30f
cwan an vss 30f
cwbp bp vss 30f
cwbn bn vss 30f

.ends resonator
