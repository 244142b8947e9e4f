* Known steps on an integrator output for the charge-step measure
.param s1=-2m s2=0.5m s3=1.25m
vv3 v3 0 pwl(0 0.9 1u 0.9 1.01u {0.9 + s1} 3u {0.9 + s1} 3.01u {0.9 + s1 + s2}
+ 5u {0.9 + s1 + s2} 5.01u {0.9 + s1 + s2 + s3})
r1 v3 0 1k
.control
tran 10n 7u
.endc
.end
