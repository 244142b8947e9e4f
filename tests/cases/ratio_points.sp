* Ratio error arithmetic on given ratios
r1 a 0 1
v1 a 0 1
.control
op
.endc
.end
