* Strobe clock divider
.subckt clkdiv_flop d clk clkb rst rstb q qb vdd vss

* Master, open while clk is low
Nmtn d clkb master vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: writes the master within a quarter period
Nmtp d clk master vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: writes the master within a quarter period
Nmnandp1 masterb master vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives the slave pass gate
Nmnandp2 masterb rstb vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: reset path, never timed
Nmnandn1 masterb master mnand vss nmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: two-high stack
Nmnandn2 mnand rstb vss vss nmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: two-high stack
Nmfbp masterfb masterb vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper
Nmfbn masterfb masterb vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper
Nmkn masterfb clk master vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate
Nmkp masterfb clkb master vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate

* Slave, open while clk is high
Nstn masterb clk slave vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: matches the master pass gate
Nstp masterb clkb slave vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: matches the master pass gate
Nsnorp1 snor slave vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: two-high stack drives q and the toggle logic
Nsnorp2 q rst snor vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: two-high stack
Nsnorn1 q slave vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives q and the toggle logic
Nsnorn2 q rst vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: reset path, never timed
Nqbp qb q vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: qb feeds back to the slave and out
Nqbn qb q vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: qb feeds back to the slave and out
Nskn qb clkb slave vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate
Nskp qb clk slave vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate

* Wire load on local nets
Cmaster master vss {cwire*cscale}
Cmasterb masterb vss {cwire*cscale}
Cmnand mnand vss {cwire*cscale}
Cmasterfb masterfb vss {cwire*cscale}
Cslave slave vss {cwire*cscale}
Csnor snor vss {cwire*cscale}
.ends

.subckt clkdiv_inv a y vdd vss nfin=2 pfin=2
Np y a vdd vdd pmos_lvt nfin={pfin} l=21n asej={junction_area(pfin)} adej={junction_area(pfin)} psej={junction_perimeter(pfin)} pdej={junction_perimeter(pfin)} ; size set per instance
Nn y a vss vss nmos_lvt nfin={nfin} l=21n asej={junction_area(nfin)} adej={junction_area(nfin)} psej={junction_perimeter(nfin)} pdej={junction_perimeter(nfin)} ; size set per instance
.ends

.subckt clkdiv_mux select selectb one zero y vdd vss
Nonen one select y vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: drives one flop input
Nonep one selectb y vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: drives one flop input
Nzeron zero selectb y vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: drives one flop input
Nzerop zero select y vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: drives one flop input
.ends

.subckt clkdiv_driver a ab y yb vdd vss
Xat a at vdd vss clkdiv_inv nfin=3 pfin=4 ; 3 and 4 fins: light load on the flop output
Xab ab abt vdd vss clkdiv_inv nfin=3 pfin=4 ; matches Xat
Xholdt at abt vdd vss clkdiv_inv nfin=2 pfin=2 ; 2 fins: pulls the two phases together
Xholdb abt at vdd vss clkdiv_inv nfin=2 pfin=2 ; matches Xholdt

* Delay the divided clocks by two light stages
* At the sign-off wire loads the samplers decide up to 15 ps later, and the deser's even-bit flops
* lost setup time against c2. These stages move c2 and c4 about 15 ps later at ss_hot.
Xdelay1t at delay1t vdd vss clkdiv_inv nfin=3 pfin=4 ; 3 and 4 fins: delay stage
Xdelay1b abt delay1b vdd vss clkdiv_inv nfin=3 pfin=4 ; matches Xdelay1t
Xdelay2t delay1t delay2t vdd vss clkdiv_inv nfin=3 pfin=4 ; as Xdelay1t
Xdelay2b delay1b delay2b vdd vss clkdiv_inv nfin=3 pfin=4 ; matches Xdelay2t

* Taper up to the line
Xtaper1t delay2t taper1t vdd vss clkdiv_inv nfin=6 pfin=8 ; 6 and 8 fins: a fanout of 2.3
Xtaper1b delay2b taper1b vdd vss clkdiv_inv nfin=6 pfin=8 ; matches Xtaper1t
Xtaper2t taper1t taper2t vdd vss clkdiv_inv nfin=14 pfin=18 ; 14 and 18 fins: a fanout of 2.3
Xtaper2b taper1b taper2b vdd vss clkdiv_inv nfin=14 pfin=18 ; matches Xtaper2t
Xyt taper2t y vdd vss clkdiv_inv nfin=32 pfin=40 ; 32 and 40 fins: 90 fF of line and eight deser blocks
Xyb taper2b yb vdd vss clkdiv_inv nfin=32 pfin=40 ; matches Xyt

* Wire load on local nets
Cat at vss {cwire*cscale}
Cabt abt vss {cwire*cscale}
Cdelay1t delay1t vss {cwire*cscale}
Cdelay1b delay1b vss {cwire*cscale}
Cdelay2t delay2t vss {cwire*cscale}
Cdelay2b delay2b vss {cwire*cscale}
Ctaper1t taper1t vss {cwire*cscale}
Ctaper1b taper1b vss {cwire*cscale}
Ctaper2t taper2t vss {cwire*cscale}
Ctaper2b taper2b vss {cwire*cscale}
.ends

.subckt clkdiv clk clkb rst c2 c2b c4 c4b c8 vdd vss

* Release reset on falling strobe edges
* Reset is asserted at once and released two clk falling edges later, so the first divider edge is
* always a whole low phase after release, even when rst falls during a high phase.
Xrstinv rst rstb vdd vss clkdiv_inv nfin=1 pfin=1 ; 1 fin: reset path, never timed
Xsync1 vdd clkb clk rst rstb sync1 sync1b vdd vss clkdiv_flop
Xsync2 sync1 clkb clk rst rstb run runb vdd vss clkdiv_flop

* Divide by 2, 4 and 8 on rising clk edges
Xdiv2 state2b clk clkb runb run state2 state2b vdd vss clkdiv_flop
Xmux4 state2 state2b state4b state4 next4 vdd vss clkdiv_mux
Xdiv4 next4 clk clkb runb run state4 state4b vdd vss clkdiv_flop
Xcarryn state2 state4 carryb vdd vss clkdiv_nand
Xcarry carryb carry vdd vss clkdiv_inv nfin=1 pfin=1 ; 1 fin: one mux select
Xmux8 carry carryb state8b state8 next8 vdd vss clkdiv_mux
Xdiv8 next8 clk clkb runb run state8 state8b vdd vss clkdiv_flop

* Drive the deser lines and rdclk
Xdrive2 state2 state2b c2 c2b vdd vss clkdiv_driver
Xdrive4 state4 state4b c4 c4b vdd vss clkdiv_driver
Xrd1 state8 rd vdd vss clkdiv_inv nfin=2 pfin=2 ; 2 fins: light load on the flop output
Xrd2 rd c8 vdd vss clkdiv_inv nfin=6 pfin=6 ; 6 fins: rdclk into the logic clock tree input

* Wire load on local nets
Crstb rstb vss {cwire*cscale}
Csync1 sync1 vss {cwire*cscale}
Csync1b sync1b vss {cwire*cscale}
Crun run vss {cwire*cscale}
Crunb runb vss {cwire*cscale}
Cstate2 state2 vss {cwire*cscale}
Cstate2b state2b vss {cwire*cscale}
Cnext4 next4 vss {cwire*cscale}
Cstate4 state4 vss {cwire*cscale}
Cstate4b state4b vss {cwire*cscale}
Ccarryb carryb vss {cwire*cscale}
Ccarry carry vss {cwire*cscale}
Cnext8 next8 vss {cwire*cscale}
Cstate8 state8 vss {cwire*cscale}
Cstate8b state8b vss {cwire*cscale}
Crd rd vss {cwire*cscale}
.ends

.subckt clkdiv_nand a b y vdd vss
Npa y a vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: one mux select
Npb y b vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: one mux select
Nna y a mid vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: two-high stack
Nnb mid b vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: two-high stack
Cmid mid vss {cwire*cscale}
.ends
