* Slew-controlled predriver
.subckt predrv d en s0 s1 s2 gp gn vdd vss

* Split data into true and complement
Ninvp db d vdd vdd pmos_lvt nfin=14 l=21n asej={junction_area(14)} adej={junction_area(14)} psej={junction_perimeter(14)} pdej={junction_perimeter(14)} ; fan-out of six into the gn drivers, so db keeps pace with dt and the fast edge stays under 22 ps at ss_hot
Ninvn db d vss vss nmos_lvt nfin=14 l=21n asej={junction_area(14)} adej={junction_area(14)} psej={junction_perimeter(14)} pdej={junction_perimeter(14)} ; matches Ninvp
Npassn d vdd dt vss nmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; pass gate matches the inverter delay
Npassp d vss dt vdd pmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; matches Npassn

* Drive the positive switch gate
Ngpupd gp dt vdd vdd pmos_lvt nfin=24 l=21n asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; rise set weaker than fall for make-before-break
Ngpupen gp en vdd vdd pmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; hold high when disabled
Ngpdownd gp dt gpstack vss nmos_slvt nfin=64 l=21n asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; fast fall turns the switch on first
Ngpdownen gpstack en vss vss nmos_slvt nfin=64 l=21n asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; matches Ngpdownd

* Drive the negative switch gate
Ngnupd gn db vdd vdd pmos_lvt nfin=24 l=21n asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; as Ngpupd
Ngnupen gn en vdd vdd pmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; as Ngpupen
Ngndownd gn db gnstack vss nmos_slvt nfin=64 l=21n asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; as Ngpdownd
Ngndownen gnstack en vss vss nmos_slvt nfin=64 l=21n asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; as Ngpdownen

* Invert the slew code
Ncode0p s0b s0 vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; static control
Ncode0n s0b s0 vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; static control
Ncode1p s1b s1 vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; static control
Ncode1n s1b s1 vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; static control
Ncode2p s2b s2 vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; static control
Ncode2n s2b s2 vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; static control

* Switch slew capacitors on gp
* Use transmission gates, so each capacitor stays on the gate over the whole
* swing. An NMOS switch alone lets go near vdd - Vt, inside the steering range.
Ngpslew0n gp s0 gpc0 vss nmos_slvt nfin=24 l=21n asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; 1C
Ngpslew0p gp s0b gpc0 vdd pmos_slvt nfin=24 l=21n asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; 1C
Ngpslew1n gp s1 gpc1 vss nmos_slvt nfin=48 l=21n asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} ; 2C
Ngpslew1p gp s1b gpc1 vdd pmos_slvt nfin=48 l=21n asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} ; 2C
Ngpslew2n gp s2 gpc2 vss nmos_slvt nfin=96 l=21n asej={junction_area(96)} adej={junction_area(96)} psej={junction_perimeter(96)} pdej={junction_perimeter(96)} ; 4C
Ngpslew2p gp s2b gpc2 vdd pmos_slvt nfin=96 l=21n asej={junction_area(96)} adej={junction_area(96)} psej={junction_perimeter(96)} pdej={junction_perimeter(96)} ; 4C
Cgpslew0 gpc0 vss {90f*cscale}
Cgpslew1 gpc1 vss {180f*cscale}
Cgpslew2 gpc2 vss {360f*cscale}

* Switch slew capacitors on gn
Ngnslew0n gn s0 gnc0 vss nmos_slvt nfin=24 l=21n asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; 1C
Ngnslew0p gn s0b gnc0 vdd pmos_slvt nfin=24 l=21n asej={junction_area(24)} adej={junction_area(24)} psej={junction_perimeter(24)} pdej={junction_perimeter(24)} ; 1C
Ngnslew1n gn s1 gnc1 vss nmos_slvt nfin=48 l=21n asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} ; 2C
Ngnslew1p gn s1b gnc1 vdd pmos_slvt nfin=48 l=21n asej={junction_area(48)} adej={junction_area(48)} psej={junction_perimeter(48)} pdej={junction_perimeter(48)} ; 2C
Ngnslew2n gn s2 gnc2 vss nmos_slvt nfin=96 l=21n asej={junction_area(96)} adej={junction_area(96)} psej={junction_perimeter(96)} pdej={junction_perimeter(96)} ; 4C
Ngnslew2p gn s2b gnc2 vdd pmos_slvt nfin=96 l=21n asej={junction_area(96)} adej={junction_area(96)} psej={junction_perimeter(96)} pdej={junction_perimeter(96)} ; 4C
Cgnslew0 gnc0 vss {90f*cscale}
Cgnslew1 gnc1 vss {180f*cscale}
Cgnslew2 gnc2 vss {360f*cscale}

* Load the local nets
Cwdb db vss {cwire*cscale}
Cwdt dt vss {cwire*cscale}
Cwgpstack gpstack vss {cwire*cscale}
Cwgnstack gnstack vss {cwire*cscale}
Cws0b s0b vss {cwire*cscale}
Cws1b s1b vss {cwire*cscale}
Cws2b s2b vss {cwire*cscale}
Cwgpc0 gpc0 vss {cwire*cscale}
Cwgpc1 gpc1 vss {cwire*cscale}
Cwgpc2 gpc2 vss {cwire*cscale}
Cwgnc0 gnc0 vss {cwire*cscale}
Cwgnc1 gnc1 vss {cwire*cscale}
Cwgnc2 gnc2 vss {cwire*cscale}
.ends predrv
