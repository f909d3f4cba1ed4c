* ronzgf quiescent current of each block, closed loop, no signal

.param vdd=1.8

* supply and PTAT bias
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 10
Bbias 0 nbias I=1.5n*(temper+273.15)/300.15
Vbias nbias ibias 0
Rbias ibias 0 10g
Cbias ibias 0 0.5p

* Norton input with no tone
Rin iin 0 1g
Cin iin 0 0.2p

* output and test pin holds
Vout vout 0 0.6
Rout iout vout 10k
Vtp vtp 0 0.6
Rtp tp vtp 10k

* logic inputs low
Vlogic nlogic 0 0
Rtest nlogic test 1k
Rqmax nlogic qmax 1k
Rtpsel1 nlogic tpsel1 1k
Rtpsel0 nlogic tpsel0 1k

* the top cell's wiring, with one supply ammeter a block
Vbias_vdd vdd vbias 0
Xbias vbias 0 ibias pio nio ibsig ibdet vcc vpc casb ronzgf_bias
Vsplit_vdd vdd vsplit 0
Xsplit vsplit 0 iin ibsig in_u in_l 0 pio nio ronzgf_splitter
Vlp_vdd vdd vlp 0
Xlp1 vlp 0 in_u in_l s1_u s1_l iq_u iq_l pio nio vcc vpc ronzgf_biquad_lp
Xlp2 vlp 0 s1_u s1_l s2_u s2_l iq_u iq_l pio nio vcc vpc ronzgf_biquad_lp
Xlp3 vlp 0 s2_u s2_l s3_u s3_l iq_u iq_l pio nio vcc vpc ronzgf_biquad_lp
Vbp_vdd vdd vbp 0
Xbp vbp 0 s3_u s3_l bp_u bp_l iq_u iq_l pio nio vcc vpc ronzgf_biquad_2p1z
Vout_vdd vdd vout_stage 0
Xout vout_stage 0 bp_u bp_l chan det pio nio vcc ronzgf_output
Vagc_vdd vdd vagc 0
Xdet vagc 0 det ibdet det_u det_l sum pio nio ronzgf_splitter
Xlpf vagc 0 sum tp_ipd tp_en pio nio ipd casb ronzgf_agc_lpf
Xecell vagc 0 ipd vcomp_p vcomp_n pio nio ronzgf_ecell
Xota vagc 0 vcomp_p vcomp_n iota pio nio ronzgf_ota
Vqctl_vdd vdd vqctl 0
Xqctl vqctl 0 iota test qmax iq_u iq_l pio nio ronzgf_qcontrol
Vmux_vdd vdd vmux 0
Xmux vmux 0 tpsel1 tpsel0 chan tp_ipd tp_en iout tp nio ronzgf_testmux

.control
set num_threads=1
save i(vbias_vdd) i(vsplit_vdd) i(vlp_vdd) i(vbp_vdd) i(vout_vdd) i(vagc_vdd) i(vqctl_vdd) i(vmux_vdd) i(vsupply) i(vbias)
* the detector settles in a few time constants of its 5 ms pole
tran 20u 40m
meas tran bias_a avg i(vbias_vdd) from=30m to=40m
meas tran split_a avg i(vsplit_vdd) from=30m to=40m
meas tran lp_a avg i(vlp_vdd) from=30m to=40m
meas tran bp_a avg i(vbp_vdd) from=30m to=40m
meas tran out_a avg i(vout_vdd) from=30m to=40m
meas tran agc_a avg i(vagc_vdd) from=30m to=40m
meas tran qctl_a avg i(vqctl_vdd) from=30m to=40m
meas tran mux_a avg i(vmux_vdd) from=30m to=40m
meas tran supply_a avg i(vsupply) from=30m to=40m
let bias_na = bias_a*1e9
let splitter_na = split_a*1e9
let three_lp_na = lp_a*1e9
let biquad_2p1z_na = bp_a*1e9
let output_na = out_a*1e9
let agc_chain_na = agc_a*1e9
let qcontrol_na = qctl_a*1e9
let testmux_na = mux_a*1e9
let total_na = -supply_a*1e9
print bias_na splitter_na three_lp_na biquad_2p1z_na output_na agc_chain_na qcontrol_na testmux_na total_na
.endc
.end
