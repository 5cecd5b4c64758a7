* sadtrim bench codes: the d_source model codesource of the deck, edges of 1 ns, onto s7 to s0
adata [a7 a6 a5 a4 a3 a2 a1 a0] codesource
abridge [a7 a6 a5 a4 a3 a2 a1 a0] [s7 s6 s5 s4 s3 s2 s1 s0] tobench
.model tobench dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n)
