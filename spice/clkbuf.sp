* Sampler clock buffer
.subckt clkbuf_inv a y vdd vss nfin=2 pfin=2
Np y a vdd vdd pmos_lvt nfin={pfin} l=21n asej={junction_area(pfin)} adej={junction_area(pfin)} psej={junction_perimeter(pfin)} pdej={junction_perimeter(pfin)} ; size set per instance
Nn y a vss vss nmos_lvt nfin={nfin} l=21n asej={junction_area(nfin)} adej={junction_area(nfin)} psej={junction_perimeter(nfin)} pdej={junction_perimeter(nfin)} ; size set per instance
.ends

.subckt clkbuf inp inn clk clkb vdd vss

* Taper up in four stages
* The last stage has 47 p-fins against 40 n-fins. With equal fins the falling edge at the sampler
* pins led the rising one by 4.5 ps at ss_hot, which shows up as clk against clkb skew.
Xp1 inp p1 vdd vss clkbuf_inv nfin=2 pfin=2 ; 2 fins: light load on the strobe delay line
Xp2 p1 p2 vdd vss clkbuf_inv nfin=6 pfin=6 ; 6 fins: fan-out of three
Xp3 p2 p3 vdd vss clkbuf_inv nfin=16 pfin=16 ; 16 fins: fan-out of three
Xp4 p3 clk vdd vss clkbuf_inv nfin=40 pfin=47 ; 40 and 47 fins: 45 fF of line and 16 clock pins
Xn1 inn n1 vdd vss clkbuf_inv nfin=2 pfin=2 ; matches Xp1
Xn2 n1 n2 vdd vss clkbuf_inv nfin=6 pfin=6 ; matches Xp2
Xn3 n2 n3 vdd vss clkbuf_inv nfin=16 pfin=16 ; matches Xp3
Xn4 n3 clkb vdd vss clkbuf_inv nfin=40 pfin=47 ; matches Xp4

* Pull the two phases together
* Each cross-coupled pair is a quarter of the stage it sits on, enough to take out the skew
* between inp and inn without slowing the edges much.
Xhold1p p1 n1 vdd vss clkbuf_inv nfin=1 pfin=1 ; 1 fin: half of Xp1
Xhold1n n1 p1 vdd vss clkbuf_inv nfin=1 pfin=1 ; matches Xhold1p
Xhold2p p2 n2 vdd vss clkbuf_inv nfin=2 pfin=2 ; 2 fins: a third of Xp2
Xhold2n n2 p2 vdd vss clkbuf_inv nfin=2 pfin=2 ; matches Xhold2p
Xhold3p p3 n3 vdd vss clkbuf_inv nfin=4 pfin=4 ; 4 fins: a quarter of Xp3
Xhold3n n3 p3 vdd vss clkbuf_inv nfin=4 pfin=4 ; matches Xhold3p

* Wire load on local nets
Cp1 p1 vss {cwire*cscale}
Cp2 p2 vss {cwire*cscale}
Cp3 p3 vss {cwire*cscale}
Cn1 n1 vss {cwire*cscale}
Cn2 n2 vss {cwire*cscale}
Cn3 n3 vss {cwire*cscale}
.ends
