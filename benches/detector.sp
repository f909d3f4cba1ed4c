* ronzgf detector gain, floor, attack and release
.param vdd=1.8

* supply and PTAT bias, as in the harness
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 10
Bbias 0 nbias I=1.5n*(temper+273.15)/300.15
Vbias nbias ibias 0
Rbias ibias 0 10g
Cbias ibias 0 0.5p

Xbias vdd 0 ibias pio nio ibsig ibdet vcc vpc casb ronzgf_bias

* Norton input, as in the harness
* The source is 0 at vlevel=0, else 1 nA*10^((vlevel-5)/5), times vscale, which
* steps from 1 to 10 over 1 to 50 ms of the transient. Ioffset cancels what the
* 1 GOhm draws at the pin, for the reading with no input.
Vlevel level 0 0
Vscale scale 0 PWL(0 1 1m 1 1.01m 10 50m 10 50.01m 1)
Bdet 0 innorton I=(v(level) > 0.25 ? 1e-9*pow(10, (v(level) - 5)/5) : 0)*v(scale)
Ioffset 0 innorton dc 0
Rin innorton 0 1g
Cin innorton 0 0.2p
Vin innorton det 0

* detector splitter, integrator and E-cell as in the top
* Ammeters read the rectified sum and Ipd between the cells.
Xdet vdd 0 det ibdet det_u det_l sum pio nio ronzgf_splitter
Vsum sumlpf sum 0
Xlpf vdd 0 sumlpf tp tp_en pio nio ipdlpf casb ronzgf_agc_lpf
Vipd ipd ipdlpf 0
Xecell vdd 0 ipd vcomp_p vcomp_n pio nio ronzgf_ecell

* test copy off
Vtpen tp_en 0 0
Vtp tp 0 0.6

.option abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(level) i(vin) i(vsum) i(vipd) v(xlpf.cap)

* DC levels, 5 a decade from 0.16 nA to 100 nA
dc vlevel 0 15 0.5
let isum_a = i(vsum)
let ipd_a = i(vipd)
let cap_v = v(xlpf.cap)
let pin_a = i(vin)
wrdata detector_dc.txt pin_a isum_a ipd_a cap_v
let low = ipd_a[10]
let high = ipd_a[20]
set low = "$&low"
set high = "$&high"

* gain at 5 nA, over the sum that the splitter law gives for the pin current
let pin = pin_a[17]
let ipd = ipd_a[17]
set pin = "$&pin"
set ipd = "$&ipd"

* floor with no current at the pin, after two corrections of the leak
let leak = -i(vin)[0]
set leak = "$&leak"
alter vlevel dc = 0
alter ioffset dc = $leak
op
let leak = $leak - i(vin)
set leak = "$&leak"
alter ioffset dc = $leak
op
let floor = i(vsum)
let gain = $ipd/sqrt(($pin)^2 + floor^2)
let residual = i(vin)
set floor = "$&floor"
set gain = "$&gain"
set residual = "$&residual"

* steps of 10x up at 1 ms and down at 50 ms, from 1 nA, to 63% of the DC change
alter ioffset dc = 0
alter vlevel dc = 5
tran 20u 80m
let ipd_a = i(vipd)
let rise = $low + 0.632*($high - $low)
let fall = $high - 0.632*($high - $low)
meas tran attack_at when ipd_a=$&rise rise=1 td=1m
meas tran release_at when ipd_a=$&fall fall=1 td=50m
let attack_ms = (attack_at - 1.01m)*1e3
let release_ms = (release_at - 50.01m)*1e3
let det_gain = $gain
let det_floor_na = $floor*1e9
let residual_pa = $residual*1e12
print det_gain det_floor_na attack_ms release_ms residual_pa
echo "det_gain = $&det_gain" > detector.txt
echo "det_floor_na = $&det_floor_na" >> detector.txt
echo "attack_ms = $&attack_ms" >> detector.txt
echo "release_ms = $&release_ms" >> detector.txt
.endc
.end
