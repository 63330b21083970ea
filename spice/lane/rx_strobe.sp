* Receiver strobe slice
.subckt rx_strobe padp padn gate s0 s1 s2 s3 s4 s5 t0 t1 t2 t3 t4 t5 rst
+ clk clkb c2 c2b c4 c4b c8 alive vdd vss
Xamp padp padn ap an vdd vss rxamp
Xc2c ap an cp cn vdd vss c2c
Xgate cp cn gate gp gn alive vdd vss stbgate
Xdly gp gn s0 s1 s2 s3 s4 s5 sp sn vdd vss sdly
Xbuf sp sn t0 t1 t2 t3 t4 t5 clk clkb vdd vss clkbuf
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
