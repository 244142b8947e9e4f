* VFC curve measure on three known edge trains
.param fa=0.5e6 fb=1.2e6 fc=2.1e6
.csparam cdv1=-0.07 cdv2=-0.02 cdv3=0.06
bc1 f2c1 0 v = 0.9 + 0.9*tanh(20*(sin(2*pi*fa*time) - 0.5))
bc2 f2c2 0 v = 0.9 + 0.9*tanh(20*(sin(2*pi*fb*time) - 0.5))
bc3 f2c3 0 v = 0.9 + 0.9*tanh(20*(sin(2*pi*fc*time) - 0.5))
rc1 f2c1 0 1meg
rc2 f2c2 0 1meg
rc3 f2c3 0 1meg
.control
set num_threads=1
tran 2n 12u 0 2n
.endc
.end
