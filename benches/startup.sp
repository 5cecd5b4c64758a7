sadtrim startup: both supplies ramped from 0 V in 10 us, code 255, clock at 1 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 vref=0.5 trim=16 period=1u
.include ../spice/sadtrim.spice

* supplies and the chip's clock and logic levels ramp together; vref is already up
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
vbuffer bufvdd 0 pwl(0 0 10u {dvdd})
vref vrefsrc 0 {vref}
rref vrefsrc vref 10k

* static trim pins, following avdd
.param trim0={trim-2*floor(trim/2)} trim1={floor(trim/2)-2*floor(trim/4)} trim2={floor(trim/4)-2*floor(trim/8)}
.param trim3={floor(trim/8)-2*floor(trim/16)} trim4={floor(trim/16)}
etrim0 tsrc0 0 avdd 0 {trim0}
etrim1 tsrc1 0 avdd 0 {trim1}
etrim2 tsrc2 0 avdd 0 {trim2}
etrim3 tsrc3 0 avdd 0 {trim3}
etrim4 tsrc4 0 avdd 0 {trim4}
rtrim0 tsrc0 trim0 10k
rtrim1 tsrc1 trim1 10k
rtrim2 tsrc2 trim2 10k
rtrim3 tsrc3 trim3 10k
rtrim4 tsrc4 trim4 10k

* clock gated by the ramping buffer supply, rst_n and code 255 from kit buffers
vclk clksrc 0 pulse(0 {dvdd} {period/2} 1n 1n {period/2-1n} {period})
xclkbuf clksrc 0 0 bufvdd bufvdd clk sky130_fd_sc_hd__buf_2
xrstbuf bufvdd 0 0 bufvdd bufvdd rst_n sky130_fd_sc_hd__buf_2
xdbuf7 bufvdd 0 0 bufvdd bufvdd d7 sky130_fd_sc_hd__buf_2
xdbuf6 bufvdd 0 0 bufvdd bufvdd d6 sky130_fd_sc_hd__buf_2
xdbuf5 bufvdd 0 0 bufvdd bufvdd d5 sky130_fd_sc_hd__buf_2
xdbuf4 bufvdd 0 0 bufvdd bufvdd d4 sky130_fd_sc_hd__buf_2
xdbuf3 bufvdd 0 0 bufvdd bufvdd d3 sky130_fd_sc_hd__buf_2
xdbuf2 bufvdd 0 0 bufvdd bufvdd d2 sky130_fd_sc_hd__buf_2
xdbuf1 bufvdd 0 0 bufvdd bufvdd d1 sky130_fd_sc_hd__buf_2
xdbuf0 bufvdd 0 0 bufvdd bufvdd d0 sky130_fd_sc_hd__buf_2

xdut avdd dvdd 0 vref clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 outp outn sadtrim
cloadp outp 0 1p
cloadn outn 0 1p

.control
set num_threads=1
save v(outp) v(outn) v(avdd) v(rst_n) v(xdut.vbn) v(xdut.vbc)
op
tran 10n 32u 0 100n
let vdiff = v(outp) - v(outn)
let avdd = v(avdd)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
let outn = v(outn)
let rst_n = v(rst_n)
set wr_singlescale
set wr_vecnames
wrdata startup.txt vdiff avdd vbn vbc outn rst_n
.endc
.end
