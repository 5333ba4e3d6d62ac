* RC step for session tests
* ----------------------------------------------------------------------------
* rc_step.spice  Resistor with a temperature coefficient driving a capacitor
* ----------------------------------------------------------------------------
vdd   in   0  dc 0 pulse(0 1 10p 1p 1p 1 2)
r1    in   out 1k tc1=0.01
c1    out  0   1p
.end
