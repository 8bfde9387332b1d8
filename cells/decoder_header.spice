* decoder supply header
.subckt decoder_header sleep vdd vdd_dec

* Carries the switching current of both predecoders and one row gate at a time. It is high-Vt
* and 12 um, which matches the drive of the 8 um standard device at ss. The standard header let
* vdd_dec sit near 0.7 V in power-down at ff and 125 C and passed about 0.34 uA to the decoder.
xheader vdd_dec sleep vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends decoder_header
