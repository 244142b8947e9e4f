* F2 window measure on a signal with no edges
vf2 f2 0 0.2
rf2 f2 0 1meg
.control
set num_threads=1
tran 2n 41u 0 20n
.endc
.end
