* ronzgf: one OZGF cochlear channel with closed-loop AGC
.subckt ronzgf VDD VSS IBIAS IIN IOUT TP TEST QMAX TPSEL1 TPSEL0

Xbias VDD VSS IBIAS pio nio ibsig ibdet vcc vpc casb ronzgf_bias

* signal path
Xsplit VDD VSS IIN ibsig in_u in_l VSS pio nio ronzgf_splitter
Xlp1 VDD VSS in_u in_l s1_u s1_l iq_u iq_l pio nio vcc vpc ronzgf_biquad_lp
Xlp2 VDD VSS s1_u s1_l s2_u s2_l iq_u iq_l pio nio vcc vpc ronzgf_biquad_lp
Xlp3 VDD VSS s2_u s2_l s3_u s3_l iq_u iq_l pio nio vcc vpc ronzgf_biquad_lp
Xbp VDD VSS s3_u s3_l bp_u bp_l iq_u iq_l pio nio vcc vpc ronzgf_biquad_2p1z
Xout VDD VSS bp_u bp_l chan det pio nio vcc ronzgf_output

* AGC loop
Xdet VDD VSS det ibdet det_u det_l sum pio nio ronzgf_splitter
Xlpf VDD VSS sum tp_ipd tp_en pio nio ipd casb ronzgf_agc_lpf
Xecell VDD VSS ipd vcomp_p vcomp_n pio nio ronzgf_ecell
Xota VDD VSS vcomp_p vcomp_n iota pio nio ronzgf_ota
Xqctl VDD VSS iota TEST QMAX iq_u iq_l pio nio ronzgf_qcontrol

Xmux VDD VSS TPSEL1 TPSEL0 chan tp_ipd tp_en IOUT TP nio ronzgf_testmux
.ends
