toy latch whose operating point needs gmin stepping
* Three Newton iterations from the zero start are too few for the steep cross-coupled loads.
v1 vdd 0 3
r1 vdd a 10k
r2 vdd b 10k
b1 a 0 i='1m*(1+tanh((v(b)-1.5)*50))'
b2 b 0 i='1m*(1+tanh((v(a)-1.5)*50))'
.option itl1=3
.control
echo "pm step: first operating point"
op
echo "pm step: second operating point"
op
.endc
.end
