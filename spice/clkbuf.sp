* Sampler clock buffer
.subckt clkbuf_inv a y vdd vss nfin=2 pfin=2
Np y a vdd vdd pmos_lvt nfin={pfin} l=21n asej={junction_area(pfin)} adej={junction_area(pfin)} psej={junction_perimeter(pfin)} pdej={junction_perimeter(pfin)} ; size set per instance
Nn y a vss vss nmos_lvt nfin={nfin} l=21n asej={junction_area(nfin)} adej={junction_area(nfin)} psej={junction_perimeter(nfin)} pdej={junction_perimeter(nfin)} ; size set per instance
.ends

* Tie the plate to the node while the element is off, as in the strobe delay cell
.subckt clkbuf_load node en vdd vss c=1f sw=2
Nsw bottom en vss vss nmos_slvt nfin={sw} l=21n asej={junction_area(sw)} adej={junction_area(sw)} psej={junction_perimeter(sw)} pdej={junction_perimeter(sw)} ; about 4 fins a fF: the plate settles well inside the fastest edge, so each load weighs the same at every corner
Nkeep bottom en node vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: only sets the plate's level
Cload node bottom {c*cscale}
Cbottom bottom vss {cwire*cscale}
.ends

.subckt clkbuf inp inn t0 t1 t2 t3 clk clkb vdd vss

* Trim code buffers
* The clk side takes the code's loads and the clkb side the complement's, plus a small
* load that is always on, so that code 8 loads both sides alike and is the nominal zero.
* Each code step moves clk's rising edge about 1.0 ps later against clkb's at the slow
* corners: code 0 puts it about 8 ps ahead and code 15 about 7 ps behind.
Xt0a t0 t0b vdd vss clkbuf_inv nfin=1 pfin=1 ; 1 fin: one logic input
Xt1a t1 t1b vdd vss clkbuf_inv nfin=1 pfin=1 ; as Xt0a
Xt2a t2 t2b vdd vss clkbuf_inv nfin=1 pfin=1 ; as Xt0a
Xt3a t3 t3b vdd vss clkbuf_inv nfin=1 pfin=1 ; as Xt0a
Xt0b t0b t0c vdd vss clkbuf_inv nfin=2 pfin=2 ; 2 fins: static, settles before the gate reopens
Xt1b t1b t1c vdd vss clkbuf_inv nfin=2 pfin=2 ; as Xt0b
Xt2b t2b t2c vdd vss clkbuf_inv nfin=2 pfin=2 ; as Xt0b
Xt3b t3b t3c vdd vss clkbuf_inv nfin=2 pfin=2 ; as Xt0b

* Taper up in four stages
* The last stage has 94 p-fins against 80 n-fins. With equal fins the falling edge at the sampler
* pins led the rising one by 4.5 ps at ss_hot, which shows up as clk against clkb skew.
Xp1 inp p1 vdd vss clkbuf_inv nfin=12 pfin=12 ; 12 fins: mismatch duty-cycle error, light load on the delay cell
Xp2 p1 p2 vdd vss clkbuf_inv nfin=20 pfin=20 ; 20 fins: drives Xp3 and the hold
Xp3 p2 p3 vdd vss clkbuf_inv nfin=32 pfin=40 ; 32 and 40 fins: a fanout of 2.4 into Xp4; with the loads on p3, sets the trim step; 40 p-fins move both edges of clk alike
Xp4 p3 clk vdd vss clkbuf_inv nfin=80 pfin=94 ; 80 and 94 fins: 90 fF of line and 16 clock pins
Xn1 inn n1 vdd vss clkbuf_inv nfin=12 pfin=12 ; matches Xp1
Xn2 n1 n2 vdd vss clkbuf_inv nfin=20 pfin=20 ; matches Xp2
Xn3 n2 n3 vdd vss clkbuf_inv nfin=32 pfin=40 ; matches Xp3
Xn4 n3 clkb vdd vss clkbuf_inv nfin=80 pfin=94 ; matches Xp4

* Pull the two phases together ahead of the trim
Xhold1p p1 n1 vdd vss clkbuf_inv nfin=3 pfin=3 ; 3 fins: a quarter of Xp1
Xhold1n n1 p1 vdd vss clkbuf_inv nfin=3 pfin=3 ; matches Xhold1p
Xhold2p p2 n2 vdd vss clkbuf_inv nfin=5 pfin=5 ; 5 fins: a quarter of Xp2
Xhold2n n2 p2 vdd vss clkbuf_inv nfin=5 pfin=5 ; matches Xhold2p

* Trim loads on the last stage's input
* An element that is off still leaves the wire on its plate on the node, so each capacitor carries
* that wire on top of its binary weight, set at the sign-off wire loads.
Xclk0 p3 t0c vdd vss clkbuf_load c={1.063f+cwire} sw=8 ; one unit
Xclk1 p3 t1c vdd vss clkbuf_load c={2.100f+cwire} sw=12 ; two units
Xclk2 p3 t2c vdd vss clkbuf_load c={4.147f+cwire} sw=20 ; four units
Xclk3 p3 t3c vdd vss clkbuf_load c={8.277f+cwire} sw=40 ; eight units
Xclkb0 n3 t0b vdd vss clkbuf_load c={1.063f+cwire} sw=8 ; one unit
Xclkb1 n3 t1b vdd vss clkbuf_load c={2.100f+cwire} sw=12 ; two units
Xclkb2 n3 t2b vdd vss clkbuf_load c={4.147f+cwire} sw=20 ; four units
Xclkb3 n3 t3b vdd vss clkbuf_load c={8.277f+cwire} sw=40 ; eight units
Xclkboffset n3 vdd vdd vss clkbuf_load c=0.76f sw=2 ; always on: makes code 8 the point where both sides load alike

* Wire load on local nets
Cp1 p1 vss {cwire*cscale}
Cp2 p2 vss {cwire*cscale}
Cp3 p3 vss {cwire*cscale}
Cn1 n1 vss {cwire*cscale}
Cn2 n2 vss {cwire*cscale}
Cn3 n3 vss {cwire*cscale}
Ct0b t0b vss {cwire*cscale}
Ct1b t1b vss {cwire*cscale}
Ct2b t2b vss {cwire*cscale}
Ct3b t3b vss {cwire*cscale}
Ct0c t0c vss {cwire*cscale}
Ct1c t1c vss {cwire*cscale}
Ct2c t2c vss {cwire*cscale}
Ct3c t3c vss {cwire*cscale}
.ends
