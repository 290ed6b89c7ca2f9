nodeset on a net that the circuit lacks
v1 a 0 3
r1 a d 1k
d1 d 0 dmod
.model dmod d is=1e-14
.nodeset v(d)=0.6 v(tail)=1.2
.control
echo "pm step: operating point"
op
.endc
.end
