* Strobe gate
.subckt stbgate_flop d clk clkb q qb vdd vss

* Master, open while clk is low
Nmtn d clkb master vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: master node is light
Nmtp d clk master vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: master node is light
Nmip masterb master vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives the slave pass gate
Nmin masterb master vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives the slave pass gate
Nmfbp masterfb masterb vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper
Nmfbn masterfb masterb vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper
Nmkn masterfb clk master vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate
Nmkp masterfb clkb master vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate

* Slave, open while clk is high
Nstn masterb clk slave vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: the toggle loop closes within one strobe period
Nstp masterb clkb slave vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: the toggle loop closes within one strobe period
Nsip q slave vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives the next stage clock or the gate
Nsin q slave vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives the next stage clock or the gate
Nqbp qb q vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: qb feeds back and drives out
Nqbn qb q vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: qb feeds back and drives out
Nskn qb clkb slave vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate
Nskp qb clk slave vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate

* Wire load on local nets
Cmaster master vss {cwire*cscale}
Cmasterb masterb vss {cwire*cscale}
Cmasterfb masterfb vss {cwire*cscale}
Cslave slave vss {cwire*cscale}
.ends

.subckt stbgate_inv a y vdd vss nfin=2
Np y a vdd vdd pmos_lvt nfin={nfin} l=21n asej={junction_area(nfin)} adej={junction_area(nfin)} psej={junction_perimeter(nfin)} pdej={junction_perimeter(nfin)} ; size set per instance
Nn y a vss vss nmos_lvt nfin={nfin} l=21n asej={junction_area(nfin)} adej={junction_area(nfin)} psej={junction_perimeter(nfin)} pdej={junction_perimeter(nfin)} ; size set per instance
.ends

.subckt stbgate_toggle clk clkb q qb vdd vss
Xflop qb clk clkb q qb vdd vss stbgate_flop
.ends

.subckt stbgate inp inn en outp outn alive vdd vss

* Synchronise en on falling strobe edges
* Both flops are clocked by inn, so the enable changes only just after the strobe falls and a whole
* low phase passes before the gate can pass the next rising edge.
Xsync1 en inn inp sync1 sync1b vdd vss stbgate_flop
Xsync2 sync1 inn inp open openb vdd vss stbgate_flop

* Gate the strobe
* Each phase passes a clocked inverter, and the two share their enable devices at the rails.
* Either differential edge then takes one PMOS stack and one NMOS stack, so the phases stay equal
* at every corner whatever the ratio of the stacks, and mismatch in an enable device moves both
* phases alike.
Nenableup gateup openb vdd vdd pmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 fins: carries either phase's pull-up, so the stack costs little
Ngpup gatep inn gateup vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: two-high stack into the buffer, hold and closing device
Ngnup gaten inp gateup vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; matches Ngpup
Ngpdown gatep inn gatedown vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: as the pull-up, so the outputs rise and fall alike
Ngndown gaten inp gatedown vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; matches Ngpdown
Nenabledown gatedown open vss vss nmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 fins: as Nenableup

* Hold the closed state
* The clocked inverters float while the gate is closed, so these set the level of the strobe's
* low phase, gatep low and gaten high.
Nclosep gatep openb vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: overrides the 1-fin hold at start-up
Nclosen gaten open vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: as Nclosep

* Pull the two phases together
Xholdp gatep gaten vdd vss stbgate_inv nfin=1 ; 1 fin: pulls the two phases together
Xholdn gaten gatep vdd vss stbgate_inv nfin=1 ; matches Xholdp

* Buffer the outputs
Xbufp1 gatep bufp vdd vss stbgate_inv nfin=3 ; 3 fins: fan-out of three from the gate
Xbufp2 bufp outp vdd vss stbgate_inv nfin=8 ; 8 fins: drives the strobe delay line input
Xbufn1 gaten bufn vdd vss stbgate_inv nfin=3 ; matches Xbufp1
Xbufn2 bufn outn vdd vss stbgate_inv nfin=8 ; matches Xbufp2

* Count the ungated strobe down by 64
Xcount1 inp inn count1 count1b vdd vss stbgate_toggle
Xcount2 count1b count1 count2 count2b vdd vss stbgate_toggle
Xcount3 count2b count2 count3 count3b vdd vss stbgate_toggle
Xcount4 count3b count3 count4 count4b vdd vss stbgate_toggle
Xcount5 count4b count4 count5 count5b vdd vss stbgate_toggle
Xcount6 count5b count5 count6 count6b vdd vss stbgate_toggle
Xalive count6b alive vdd vss stbgate_inv nfin=2 ; 2 fins: one logic input

* Wire load on local nets
Csync1 sync1 vss {cwire*cscale}
Csync1b sync1b vss {cwire*cscale}
Copen open vss {cwire*cscale}
Copenb openb vss {cwire*cscale}
Cgateup gateup vss {cwire*cscale}
Cgatedown gatedown vss {cwire*cscale}
Cgatep gatep vss {cwire*cscale}
Cgaten gaten vss {cwire*cscale}
Cbufp bufp vss {cwire*cscale}
Cbufn bufn vss {cwire*cscale}
Ccount1 count1 vss {cwire*cscale}
Ccount1b count1b vss {cwire*cscale}
Ccount2 count2 vss {cwire*cscale}
Ccount2b count2b vss {cwire*cscale}
Ccount3 count3 vss {cwire*cscale}
Ccount3b count3b vss {cwire*cscale}
Ccount4 count4 vss {cwire*cscale}
Ccount4b count4b vss {cwire*cscale}
Ccount5 count5 vss {cwire*cscale}
Ccount5b count5b vss {cwire*cscale}
Ccount6 count6 vss {cwire*cscale}
Ccount6b count6b vss {cwire*cscale}
.ends
