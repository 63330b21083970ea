* Two-stage deserialiser
.subckt deser_flop d clk clkb q vdd vss

* Master, open while clk is low
Nmtn d clkb master vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: master node is light
Nmtp d clk master vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: master node is light
Nmip masterb master vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: drives the slave pass gate
Nmin masterb master vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: drives the slave pass gate
Nmfbp masterfb masterb vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper
Nmfbn masterfb masterb vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper
Nmkn masterfb clk master vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate
Nmkp masterfb clkb master vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate

* Slave, open while clk is high
Nstn masterb clk slave vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: slave node is light
Nstp masterb clkb slave vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: slave node is light
Nsip q slave vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives the next stage and a wire
Nsin q slave vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives the next stage and a wire
Nsfbp slavefb q vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper
Nsfbn slavefb q vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper
Nskn slavefb clkb slave vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate
Nskp slavefb clk slave vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate

* Wire load on local nets
Cmaster master vss {cwire*cscale}
Cmasterb masterb vss {cwire*cscale}
Cmasterfb masterfb vss {cwire*cscale}
Cslave slave vss {cwire*cscale}
Cslavefb slavefb vss {cwire*cscale}
.ends

.subckt deser_latch d clk clkb q vdd vss

* Pass d while clk is high
Nltn d clk latch vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: half a period to follow d
Nltp d clkb latch vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: half a period to follow d
Nlip latchb latch vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: drives the output stage and keeper
Nlin latchb latch vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: drives the output stage and keeper
Nlfbp latchfb latchb vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper
Nlfbn latchfb latchb vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper
Nlkn latchfb clkb latch vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate
Nlkp latchfb clk latch vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: keeper pass gate
Nlqp q latchb vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives two flop inputs and a wire
Nlqn q latchb vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives two flop inputs and a wire

* Wire load on local nets
Clatch latch vss {cwire*cscale}
Clatchb latchb vss {cwire*cscale}
Clatchfb latchfb vss {cwire*cscale}
.ends

.subckt deser_buffer a y vdd vss
Npa ab a vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: light load on the sampler output
Nna ab a vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: light load on the sampler output
Npy y ab vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives three flop inputs
Nny y ab vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives three flop inputs
Cab ab vss {cwire*cscale}
.ends

.subckt deser qe qo clk clkb c2 c2b c4 c4b d0 d1 d2 d3 d4 d5 d6 d7 vdd vss

* Buffer the sampler outputs
* Gate inputs keep the flops' pass gates from sharing charge with the sampler's weak output keeper.
Xbuffere qe even vdd vss deser_buffer
Xbuffero qo oddin vdd vss deser_buffer

* Align the odd bit to rising clk edges
* qo passes a latch that is open while clk is high, so the pair changes just after clk rises and the
* divided clocks, which leave the divider a large fraction of a clk period later, sample it near its
* middle. A flop that took qo on rising clk had no setup margin at ss_hot, least of all at the low
* trim codes, while the latch lets a late qo through and closes well before qo changes again.
Xodd oddin clk clkb odd vdd vss deser_latch

* Split pairs on both c2 edges
Xfirst0 odd c2b c2 first0 vdd vss deser_flop
Xfirst1 even c2b c2 first1 vdd vss deser_flop
Xsecond0 odd c2 c2b second0 vdd vss deser_flop
Xsecond1 even c2 c2b second1 vdd vss deser_flop
Xretime0 first0 c2 c2b word0 vdd vss deser_flop
Xretime1 first1 c2 c2b word1 vdd vss deser_flop

* Split nibbles on both c4 edges
* The last stage updates on rising c4 edges, while rdclk toggles on falling ones, so the logic
* samples d0 to d7 half a c4 period after they change.
Xearly0 word0 c4b c4 early0 vdd vss deser_flop
Xearly1 word1 c4b c4 early1 vdd vss deser_flop
Xearly2 second0 c4b c4 early2 vdd vss deser_flop
Xearly3 second1 c4b c4 early3 vdd vss deser_flop
Xout0 early0 c4 c4b d0 vdd vss deser_flop
Xout1 early1 c4 c4b d1 vdd vss deser_flop
Xout2 early2 c4 c4b d2 vdd vss deser_flop
Xout3 early3 c4 c4b d3 vdd vss deser_flop
Xout4 word0 c4 c4b d4 vdd vss deser_flop
Xout5 word1 c4 c4b d5 vdd vss deser_flop
Xout6 second0 c4 c4b d6 vdd vss deser_flop
Xout7 second1 c4 c4b d7 vdd vss deser_flop

* Wire load on local nets
Ceven even vss {cwire*cscale}
Coddin oddin vss {cwire*cscale}
Codd odd vss {cwire*cscale}
Cfirst0 first0 vss {cwire*cscale}
Cfirst1 first1 vss {cwire*cscale}
Csecond0 second0 vss {cwire*cscale}
Csecond1 second1 vss {cwire*cscale}
Cword0 word0 vss {cwire*cscale}
Cword1 word1 vss {cwire*cscale}
Cearly0 early0 vss {cwire*cscale}
Cearly1 early1 vss {cwire*cscale}
Cearly2 early2 vss {cwire*cscale}
Cearly3 early3 vss {cwire*cscale}
.ends
