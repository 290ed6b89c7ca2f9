diode from a stated state
v1 a 0 3
r1 a d 1k
d1 d 0 dmod
.model dmod d is=1e-14
.nodeset v(d)=0.6
.control
echo "pm step: operating point"
op
echo "result = $&v(d)"
.endc
.end
