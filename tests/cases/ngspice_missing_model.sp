* diode whose model is not defined
V1 in 0 dc 0.7
D1 in 0 nokit_diode
.control
op
print v(in)
.endc
.end
