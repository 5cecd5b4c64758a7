sadtrim reset: latches at full scale, rst_n pulsed low with the clock stopped, no clock edge in the run
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 dvdd=1.8 vref=0.5 trim=16 period=100n
* level of the stopped clock, as a share of dvdd
.param clock=0
.include ../spice/sadtrim.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbuffer bufvdd 0 {dvdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 10k

* static trim pins
.param trim0={trim-2*floor(trim/2)} trim1={floor(trim/2)-2*floor(trim/4)} trim2={floor(trim/4)-2*floor(trim/8)}
.param trim3={floor(trim/8)-2*floor(trim/16)} trim4={floor(trim/16)}
vtrim0 tsrc0 0 {trim0*vdd}
vtrim1 tsrc1 0 {trim1*vdd}
vtrim2 tsrc2 0 {trim2*vdd}
vtrim3 tsrc3 0 {trim3*vdd}
vtrim4 tsrc4 0 {trim4*vdd}
rtrim0 tsrc0 trim0 10k
rtrim1 tsrc1 trim1 10k
rtrim2 tsrc2 trim2 10k
rtrim3 tsrc3 trim3 10k
rtrim4 tsrc4 trim4 10k

* clock stopped, rst_n low from 0.2 to 1.5 us, code 255 on the pins, all through kit buffers
vclk clksrc 0 {clock*dvdd}
xclkbuf clksrc 0 0 bufvdd bufvdd clk sky130_fd_sc_hd__buf_2
vrst rstsrc 0 pwl(0 {dvdd} 0.2u {dvdd} 0.201u 0 1.5u 0 1.501u {dvdd})
xrstbuf rstsrc 0 0 bufvdd bufvdd rst_n sky130_fd_sc_hd__buf_2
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

* Every latch starts at full scale, master and slave alike, as it may power up. With the clock stopped at
* either level one stage of each latch holds that state until the clear acts. A .nodeset in place of
* these let the operating point move some masters at clk high.
.ic v(xdut.xlatches.xl0.m)=0 v(xdut.xlatches.xl0.mb)={vdd} v(xdut.xlatches.xl0.s)=0 v(xdut.xlatches.xl0.sb)={vdd}
.ic v(xdut.xlatches.xl1.m)=0 v(xdut.xlatches.xl1.mb)={vdd} v(xdut.xlatches.xl1.s)=0 v(xdut.xlatches.xl1.sb)={vdd}
.ic v(xdut.xlatches.xl2.m)=0 v(xdut.xlatches.xl2.mb)={vdd} v(xdut.xlatches.xl2.s)=0 v(xdut.xlatches.xl2.sb)={vdd}
.ic v(xdut.xlatches.xl3.m)=0 v(xdut.xlatches.xl3.mb)={vdd} v(xdut.xlatches.xl3.s)=0 v(xdut.xlatches.xl3.sb)={vdd}
.ic v(xdut.xlatches.xl4.m)=0 v(xdut.xlatches.xl4.mb)={vdd} v(xdut.xlatches.xl4.s)=0 v(xdut.xlatches.xl4.sb)={vdd}
.ic v(xdut.xlatches.xl5.m)=0 v(xdut.xlatches.xl5.mb)={vdd} v(xdut.xlatches.xl5.s)=0 v(xdut.xlatches.xl5.sb)={vdd}
.ic v(xdut.xlatches.xl6.m)=0 v(xdut.xlatches.xl6.mb)={vdd} v(xdut.xlatches.xl6.s)=0 v(xdut.xlatches.xl6.sb)={vdd}
.ic v(xdut.xlatches.xl7.m)=0 v(xdut.xlatches.xl7.mb)={vdd} v(xdut.xlatches.xl7.s)=0 v(xdut.xlatches.xl7.sb)={vdd}
.ic v(xdut.xlatches.xl8.m)=0 v(xdut.xlatches.xl8.mb)={vdd} v(xdut.xlatches.xl8.s)=0 v(xdut.xlatches.xl8.sb)={vdd}
.ic v(xdut.xlatches.xl9.m)=0 v(xdut.xlatches.xl9.mb)={vdd} v(xdut.xlatches.xl9.s)=0 v(xdut.xlatches.xl9.sb)={vdd}
.ic v(xdut.xlatches.xl10.m)=0 v(xdut.xlatches.xl10.mb)={vdd} v(xdut.xlatches.xl10.s)=0 v(xdut.xlatches.xl10.sb)={vdd}
.ic v(xdut.xlatches.xl11.m)=0 v(xdut.xlatches.xl11.mb)={vdd} v(xdut.xlatches.xl11.s)=0 v(xdut.xlatches.xl11.sb)={vdd}
.ic v(xdut.xlatches.xl12.m)=0 v(xdut.xlatches.xl12.mb)={vdd} v(xdut.xlatches.xl12.s)=0 v(xdut.xlatches.xl12.sb)={vdd}
.ic v(xdut.xlatches.xl13.m)=0 v(xdut.xlatches.xl13.mb)={vdd} v(xdut.xlatches.xl13.s)=0 v(xdut.xlatches.xl13.sb)={vdd}
.ic v(xdut.xlatches.xl14.m)=0 v(xdut.xlatches.xl14.mb)={vdd} v(xdut.xlatches.xl14.s)=0 v(xdut.xlatches.xl14.sb)={vdd}
.ic v(xdut.xlatches.xl15.m)=0 v(xdut.xlatches.xl15.mb)={vdd} v(xdut.xlatches.xl15.s)=0 v(xdut.xlatches.xl15.sb)={vdd}
.ic v(xdut.xlatches.xl16.m)=0 v(xdut.xlatches.xl16.mb)={vdd} v(xdut.xlatches.xl16.s)=0 v(xdut.xlatches.xl16.sb)={vdd}
.ic v(xdut.xlatches.xl17.m)=0 v(xdut.xlatches.xl17.mb)={vdd} v(xdut.xlatches.xl17.s)=0 v(xdut.xlatches.xl17.sb)={vdd}
.ic v(xdut.xlatches.xl18.m)=0 v(xdut.xlatches.xl18.mb)={vdd} v(xdut.xlatches.xl18.s)=0 v(xdut.xlatches.xl18.sb)={vdd}

* The initial conditions cost the operating point a minute of gmin stepping by the default factor of 10.
* The unit deck's steps by a factor of 3, with no direct Newton attempt, take about half that.
.option noopiter itl2=10 gminfactor=3

.control
set num_threads=1
save v(outp) v(outn) v(avdd) v(clk) v(rst_n) v(xdut.vbn) v(xdut.vbc)
tran 10n 3u 0 100n
let vdiff = v(outp) - v(outn)
let avdd = v(avdd)
let vbn = v(xdut.vbn)
let vbc = v(xdut.vbc)
let outn = v(outn)
let clk = v(clk)
let rst_n = v(rst_n)
set wr_singlescale
set wr_vecnames
wrdata reset.txt vdiff avdd vbn vbc outn clk rst_n
.endc
.end
