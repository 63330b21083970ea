* Receiver data slice
.subckt rx_bit padp padn code0 code1 code2 code3 code4 code5 code6 clk clkb c2 c2b c4 c4b
+ d0 d1 d2 d3 d4 d5 d6 d7 vdd vss
Xamp padp padn ap an vdd vss rxamp
Xc2c ap an cp cn vdd vss c2c
Xdly cp cn code0 code1 code2 code3 code4 code5 code6 dp dn vdd vss dly
Xrise dp dn clk qe qeb vdd vss sampler
Xfall dp dn clkb qo qob vdd vss sampler
Xdes qe qo clk clkb c2 c2b c4 c4b d0 d1 d2 d3 d4 d5 d6 d7 vdd vss deser

* local wiring
Cap ap vss {cwire*cscale}
Can an vss {cwire*cscale}
Ccp cp vss {cwire*cscale}
Ccn cn vss {cwire*cscale}
Cdp dp vss {cwire*cscale}
Cdn dn vss {cwire*cscale}
Cqe qe vss {cwire*cscale}
Cqeb qeb vss {cwire*cscale}
Cqo qo vss {cwire*cscale}
Cqob qob vss {cwire*cscale}
.ends
