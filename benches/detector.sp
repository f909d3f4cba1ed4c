* ronzgf detector filter attack and release, read at the test copy

.param vdd=1.8

Vsupply vdd 0 {vdd}
Bbias 0 nbias I=1.5n*(temper+273.15)/300.15
Vbias nbias ibias 0
Rbias ibias 0 10g
Cbias ibias 0 0.5p
Xbias vdd 0 ibias pio nio ibsig ibdet vcc vpc casb ronzgf_bias

* rectified sum stepped 1 nA to 10 nA and back
Isum sum 0 PWL(0 1n 20m 1n 20.01m 10n 60m 10n 60.01m 1n)
Ven en 0 {vdd}
Vtp tp 0 0.6
Xlpf vdd 0 sum tp en pio nio ipd casb ronzgf_agc_lpf
Xecell vdd 0 ipd vcomp_p vcomp_n pio nio ronzgf_ecell

.control
set num_threads=1
save i(vtp)
tran 20u 100m
let itp = abs(i(vtp))
meas tran low avg itp from=15m to=20m
meas tran high avg itp from=55m to=60m
meas tran back avg itp from=95m to=100m
let rise = low + 0.632*(high - low)
let fall = high - 0.632*(high - back)
meas tran attack_at when itp=$&rise rise=1 td=20m
meas tran release_at when itp=$&fall fall=1 td=60m
let attack_ms = (attack_at - 20m)*1e3
let release_ms = (release_at - 60m)*1e3
let attack_hz = 1/(2*pi*attack_ms*1e-3)
let release_hz = 1/(2*pi*release_ms*1e-3)
print attack_ms release_ms attack_hz release_hz
.endc
.end
