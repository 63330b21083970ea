* Transmitter for one pair
.subckt tx_lane d en s0 s1 s2 vbp reduced padp padn vdd vss
Xpredrv d en s0 s1 s2 gp gn vdd vss predrv
Xdrv gp gn vbp en reduced padp padn vdd vss drv
Cwgp gp vss {cwire*cscale}
Cwgn gn vss {cwire*cscale}
.ends tx_lane
