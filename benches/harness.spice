.subckt vc_harness VSUP VDDX ENS MODES CLK READY

* SUPPLY FEED
Rfeed VSUP VDD 10
Cdecap VDD 0 100p

* INPUTS AND CLK LOAD
* These run from VDDX, so the current drawn from VSUP is the IP's alone.
XbufEN EN ENS VDDX 0 sg13g2_buf_1
XbufMODE MODE MODES VDDX 0 sg13g2_buf_1
XclkLoad CLKL CLK VDDX 0 sg13g2_buf_2
Cclkl CLKL 0 20f  ; the clock tree behind the buffer
Cclk CLK 0 50f
XreadyLoad READYL READY VDDX 0 sg13g2_buf_1
Cready READY 0 20f

Xdut VDD 0 EN MODE CLK READY vc_top
.ends vc_harness
