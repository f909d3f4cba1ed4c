* ronzgf AGC law, Ipd to the damping current IQ
.param vdd=1.8

* supply and PTAT bias, as in the harness
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 10
Bbias 0 nbias I=1.5n*(temper+273.15)/300.15
Vbias nbias ibias 0
Rbias ibias 0 10g
Cbias ibias 0 0.5p

Xbias vdd 0 ibias pio nio ibsig ibdet vcc vpc casb ronzgf_bias

* Ipd forced into the E-cell
* A DC sweep needs gmin stepping at every point here (about 0.5 s each), so Ipd
* climbs a staircase in a transient instead: 100 pA to 1 uA, 10 steps a decade,
* one step a millisecond, each reached within 0.1 ms and read at 0.95 ms.
Bdecade decade 0 V=min(40, floor(time/1m) - 1 + min(1, 10*(time/1m - floor(time/1m))))
Bipd ipd 0 I=1e-10*pow(10, max(v(decade), 0)/10)
Xecell vdd 0 ipd vcomp_p vcomp_n pio nio ronzgf_ecell
Xota vdd 0 vcomp_p vcomp_n iota pio nio ronzgf_ota
Xqctl vdd 0 iota test qmax iq_u iq_l pio nio ronzgf_qcontrol

* logic pins through 1k
* TEST=0 for the law, then TEST=1 with QMAX=0 from 42 ms and QMAX=1 from 45 ms
Vtest ntest 0 PWL(0 0 42m 0 42.001m {vdd})
Rtest ntest test 1k
Vqmax nqmax 0 PWL(0 0 45m 0 45.001m {vdd})
Rqmax nqmax qmax 1k

* damping sink replicas, as in ronzgf_biquad_lp
* Their drains sit at 0.27 V, the quiescent capacitor node of a biquad at tt.
* The ratio to IQ at Q=1 moves by 0.02% between 0.2 and 0.35 V.
Xsink_u drain_u iq_u 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
Xsink_l drain_l iq_l 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=4.29 ps=2.58 pd=6.58
Vdrain_u drain_u 0 0.27
Vdrain_l drain_l 0 0.27

.option abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(decade) v(test) v(qmax) i(vdrain_u) i(vdrain_l)
tran 10u 48m 0 20u
let iq_a = -(i(vdrain_u) + i(vdrain_l))/2
wrdata agc_law.txt v(decade) v(test) v(qmax) iq_a
.endc
.end
