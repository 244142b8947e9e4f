* F2 window measure on a known edge train
* Rising edges sit where the phase passes n + 1/12. The frequency steps from
* fa to fb at t1.
.param fa=1.7e6 fb=1.7e6 t1=30u
bf2 f2 0 v = 0.9 + 0.9*tanh(20*(sin(2*pi*(time < t1 ? fa*time : fa*t1 + fb*(time - t1))) - 0.5))
rf2 f2 0 1meg
.control
set num_threads=1
tran 2n 41u 0 2n
.endc
.end
