* sadtrim bench fixture: the macro with its supplies, reference, trim pins, clock and code inputs
* The deck that includes this drives the code nodes s7 to s0.
.include ../spice/sadtrim.spice

* supplies, reference through the chip's source impedance
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbuffer bufvdd 0 {dvdd}
vref vrefsrc 0 {vref}
rref vrefsrc vref 10k

* static trim pins at avdd levels through 10 kOhm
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

* clock: 10 MS/s, rising at 50 ns, through a kit buffer
vclk clksrc 0 pulse(0 {dvdd} {period/2} 1n 1n {period/2-1n} {period})
xclkbuf clksrc 0 0 bufvdd bufvdd clk sky130_fd_sc_hd__buf_2

* reset released before the first rising edge
vrst rstsrc 0 pwl(0 0 {period/4} 0 {period/4+1n} {dvdd})
xrstbuf rstsrc 0 0 bufvdd bufvdd rst_n sky130_fd_sc_hd__buf_2

* codes s7 to s0 from the deck, through kit buffers
xdbuf7 s7 0 0 bufvdd bufvdd d7 sky130_fd_sc_hd__buf_2
xdbuf6 s6 0 0 bufvdd bufvdd d6 sky130_fd_sc_hd__buf_2
xdbuf5 s5 0 0 bufvdd bufvdd d5 sky130_fd_sc_hd__buf_2
xdbuf4 s4 0 0 bufvdd bufvdd d4 sky130_fd_sc_hd__buf_2
xdbuf3 s3 0 0 bufvdd bufvdd d3 sky130_fd_sc_hd__buf_2
xdbuf2 s2 0 0 bufvdd bufvdd d2 sky130_fd_sc_hd__buf_2
xdbuf1 s1 0 0 bufvdd bufvdd d1 sky130_fd_sc_hd__buf_2
xdbuf0 s0 0 0 bufvdd bufvdd d0 sky130_fd_sc_hd__buf_2

* the macro into its 1 pF bench loads
xdut avdd dvdd 0 vref clk rst_n d7 d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0 outp outn sadtrim
cloadp outp 0 1p
cloadn outn 0 1p
