* Receiver strobe slice
.subckt rx_strobe padp padn vbn gate code0 code1 code2 code3 code4 code5 code6 rst
+ clk clkb c2 c2b c4 c4b c8 alive vdd vss
Xamp padp padn ap an vbn vdd vss rxamp
Xc2c ap an cp cn vdd vss c2c
Xgate cp cn gate gp gn alive vdd vss stbgate
Xdly gp gn code0 code1 code2 code3 code4 code5 code6 sp sn vdd vss dly
Xbuf sp sn clk clkb vdd vss clkbuf
Xdiv clk clkb rst c2 c2b c4 c4b c8 vdd vss clkdiv

* local wiring
Cap ap vss {cwire*cscale}
Can an vss {cwire*cscale}
Ccp cp vss {cwire*cscale}
Ccn cn vss {cwire*cscale}
Cgp gp vss {cwire*cscale}
Cgn gn vss {cwire*cscale}
Csp sp vss {cwire*cscale}
Csn sn vss {cwire*cscale}
.ends
