* clock-to-q of osh_qlat from a clock train, measured by ngspice, the second bench of the sizing study
.include netlist.sp
VDD VDD 0 {vdd}
VSS VSS 0 0
XDUT D CLK VDD Q VDD VSS osh_qlat
CQ Q VSS 5f

* the latch starts transparent with D = 0, and D changes only while it is closed, so Q follows
* the next opening edge of CLK at 1.5 ns and 3.5 ns
VCLK CLK VSS PULSE({vdd} 0 0.5n 50p 50p 950p 2n)
VD D VSS PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)

.option method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17
.tran 2p 4.5n 0 2p
.meas tran clock_to_q_rise trig v(CLK) val={vdd/2} rise=1 targ v(Q) val={vdd/2} rise=1
.meas tran clock_to_q_fall trig v(CLK) val={vdd/2} rise=2 targ v(Q) val={vdd/2} fall=1
