* pins of the timed write, clock 55% high at 200 MHz, 0.1 ns edges through 200 ohm

.param stop_time=40n

* clock from 10 ns, high for 2.75 ns of each 5 ns
vclk clk_src 0 pwl(
+ 0n 0 10n 0 10.1n {vdd} 12.75n {vdd} 12.85n 0 15n 0 15.1n {vdd} 17.75n {vdd} 17.85n 0
+ 20n 0 20.1n {vdd} 22.75n {vdd} 22.85n 0 25n 0 25.1n {vdd} 27.75n {vdd} 27.85n 0
+ 30n 0 30.1n {vdd} 32.75n {vdd} 32.85n 0 35n 0 35.1n {vdd} 37.75n {vdd} 37.85n 0
+ )
rclk clk_src clk 200

vrst_n rst_n_src 0 pwl(0n 0 3n 0 3.1n {vdd})
rrst_n rst_n_src rst_n 200

* Writes sampled at 10 and 30 ns, 1 into bit 0 of word 0 and 0 into bit 0 of
* word 1. Every pin changes at the falling edge before the sampling edge,
* like the other macro benches.
vcs cs_src 0 pwl(
+ 0n 0 7.75n 0 7.85n {vdd} 12.75n {vdd} 12.85n 0
+ 27.75n 0 27.85n {vdd} 32.75n {vdd} 32.85n 0
+ )
rcs cs_src cs 200
vwe we_src 0 pwl(0n 0 7.75n 0 7.85n {vdd})
rwe we_src we 200
vaddr0 addr0_src 0 pwl(0n 0 27.75n 0 27.85n {vdd})
raddr0 addr0_src addr0 200
vdin0 din0_src 0 pwl(0n 0 7.75n 0 7.85n {vdd} 27.75n {vdd} 27.85n 0)
rdin0 din0_src din0 200

* static pins
vlow low 0 0
raddr1 low addr1 200
raddr2 low addr2 200
raddr3 low addr3 200
raddr4 low addr4 200
rdin1 low din1 200
rdin2 low din2 200
rdin3 low din3 200
rdin4 low din4 200
rdin5 low din5 200
rdin6 low din6 200
rdin7 low din7 200
rpd low pd 200

* code pins
vrcode0 rcode0_src 0 {vdd*rcode0}
rrcode0 rcode0_src rcode0 200
vrcode1 rcode1_src 0 {vdd*rcode1}
rrcode1 rcode1_src rcode1 200
vrcode2 rcode2_src 0 {vdd*rcode2}
rrcode2 rcode2_src rcode2 200
vwcode0 wcode0_src 0 {vdd*wcode0}
rwcode0 wcode0_src wcode0 200
vwcode1 wcode1_src 0 {vdd*wcode1}
rwcode1 wcode1_src wcode1 200
vwcode2 wcode2_src 0 {vdd*wcode2}
rwcode2 wcode2_src wcode2 200
