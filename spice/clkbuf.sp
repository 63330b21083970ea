* Sampler clock buffer
.subckt clkbuf_inv a y vdd vss nfin=2 pfin=2
Np y a vdd vdd pmos_lvt nfin={pfin} l=21n asej={junction_area(pfin)} adej={junction_area(pfin)} psej={junction_perimeter(pfin)} pdej={junction_perimeter(pfin)} ; size set per instance
Nn y a vss vss nmos_lvt nfin={nfin} l=21n asej={junction_area(nfin)} adej={junction_area(nfin)} psej={junction_perimeter(nfin)} pdej={junction_perimeter(nfin)} ; size set per instance
.ends

* Switched load with a floating plate
* The plate floats while the element is off, and the switch's junction and reverse conduction hold it
* between the rails. A keeper that tied the plate to the node made each load's charge depend on how long
* the node stayed high, and raised the strobe's duty-cycle error with mismatch.
.subckt clkbuf_load node en vdd vss c=1f sw=4
Nsw bottom en vss vss nmos_slvt nfin={sw} l=21n asej={junction_area(sw)} adej={junction_area(sw)} psej={junction_perimeter(sw)} pdej={junction_perimeter(sw)} ; about 5 fins a fF in every element, so each settles alike and the weights stay binary at every corner
Cload node bottom {c*cscale}
Cbottom bottom vss {cwire*cscale}
.ends

.subckt clkbuf inp inn t0 t1 t2 t3 t4 t5 clk clkb vdd vss

* Trim code buffers
* The clk side takes the code's loads and the clkb side the complement's, plus a small load that
* is always on, so that code 32 loads both sides alike and is the nominal zero. Each code step
* moves clk's rising edge about 0.89 ps later against clkb's at ss_hot and 0.36 ps at ff_cold,
* so the 64 codes reach over 11 ps each way at ff_cold with steps near 0.9 ps at the slow
* corners. Four bits cannot do both, because a step grows 2.5 times from ff_cold to ss_hot.
Xt0a t0 t0b vdd vss clkbuf_inv nfin=1 pfin=1 ; 1 fin: one logic input
Xt1a t1 t1b vdd vss clkbuf_inv nfin=1 pfin=1 ; as Xt0a
Xt2a t2 t2b vdd vss clkbuf_inv nfin=1 pfin=1 ; as Xt0a
Xt3a t3 t3b vdd vss clkbuf_inv nfin=1 pfin=1 ; as Xt0a
Xt4a t4 t4b vdd vss clkbuf_inv nfin=2 pfin=2 ; 2 fins: 65 switch fins on the clkb side
Xt5a t5 t5b vdd vss clkbuf_inv nfin=4 pfin=4 ; 4 fins: 132 switch fins on the clkb side
Xt0b t0b t0c vdd vss clkbuf_inv nfin=2 pfin=2 ; 2 fins: static, settles before the gate reopens
Xt1b t1b t1c vdd vss clkbuf_inv nfin=2 pfin=2 ; as Xt0b
Xt2b t2b t2c vdd vss clkbuf_inv nfin=2 pfin=2 ; as Xt0b
Xt3b t3b t3c vdd vss clkbuf_inv nfin=2 pfin=2 ; as Xt0b
Xt4b t4b t4c vdd vss clkbuf_inv nfin=4 pfin=4 ; 4 fins: twice the switch fins of bit 3
Xt5b t5b t5c vdd vss clkbuf_inv nfin=8 pfin=8 ; 8 fins: four times the switch fins of bit 3

* Taper up in four stages
* The last stage has more p-fins than n-fins. With equal fins the falling edge at the sampler pins
* led the rising one by 4.5 ps at ss_hot, which shows up as clk against clkb skew.
Xp1 inp p1 vdd vss clkbuf_inv nfin=16 pfin=16 ; 16 fins: a fifth of the trim loads, still a light load on the delay cell
Xp2 p1 p2 vdd vss clkbuf_inv nfin=20 pfin=26 ; 20 and 26 fins: Xp3, the hold and a third of the trim loads; 26 p-fins keep the high phase within 1.3 ps
Xp3 p2 p3 vdd vss clkbuf_inv nfin=32 pfin=40 ; 32 and 40 fins: Xp4 and half the trim loads; 40 p-fins move both edges of clk alike
Xp4 p3 clk vdd vss clkbuf_inv nfin=120 pfin=134 ; 120 and 134 fins: 90 fF of line and 16 clock pins; at 80 fins its mismatch alone moved the strobe's duty cycle by up to 1 ps
Xn1 inn n1 vdd vss clkbuf_inv nfin=16 pfin=16 ; matches Xp1
Xn2 n1 n2 vdd vss clkbuf_inv nfin=20 pfin=26 ; matches Xp2
Xn3 n2 n3 vdd vss clkbuf_inv nfin=32 pfin=40 ; matches Xp3
Xn4 n3 clkb vdd vss clkbuf_inv nfin=120 pfin=134 ; matches Xp4

* Pull the two phases together ahead of the trim
Xhold1p p1 n1 vdd vss clkbuf_inv nfin=4 pfin=4 ; 4 fins: a quarter of Xp1
Xhold1n n1 p1 vdd vss clkbuf_inv nfin=4 pfin=4 ; matches Xhold1p
Xhold2p p2 n2 vdd vss clkbuf_inv nfin=5 pfin=5 ; 5 fins: a quarter of Xp2
Xhold2n n2 p2 vdd vss clkbuf_inv nfin=5 pfin=5 ; matches Xhold2p

* Trim loads, spread over the outputs of the first three stages
* Every bit puts half its capacitance on p3, 0.31 on p2 and 0.19 on p1, so that each node slows by
* about the same and the bits stay binary whatever the nodes weigh at a corner. With all the loads on
* p3, that node's edge reached 49 ps at ss_hot at the end codes. The capacitors were set from the
* weights that trim runs measured at ss_hot, ss_cold and ff_cold at the sign-off wire loads, and each
* carries the wire of its plate on top.
Xclk0_3 p3 t0c vdd vss clkbuf_load c={0.2425f+cwire} sw=4 ; one unit, half
Xclk0_2 p2 t0c vdd vss clkbuf_load c={0.1504f+cwire} sw=4 ; one unit, a third
Xclk0_1 p1 t0c vdd vss clkbuf_load c={0.0922f+cwire} sw=4 ; one unit, a fifth
Xclk1_3 p3 t1c vdd vss clkbuf_load c={0.6724f+cwire} sw=4 ; two units, half
Xclk1_2 p2 t1c vdd vss clkbuf_load c={0.4169f+cwire} sw=4 ; two units, a third
Xclk1_1 p1 t1c vdd vss clkbuf_load c={0.2555f+cwire} sw=4 ; two units, a fifth
Xclk2_3 p3 t2c vdd vss clkbuf_load c={1.4967f+cwire} sw=7 ; four units, half
Xclk2_2 p2 t2c vdd vss clkbuf_load c={0.9280f+cwire} sw=5 ; four units, a third
Xclk2_1 p1 t2c vdd vss clkbuf_load c={0.5687f+cwire} sw=4 ; four units, a fifth
Xclk3_3 p3 t3c vdd vss clkbuf_load c={3.1792f+cwire} sw=16 ; eight units, half
Xclk3_2 p2 t3c vdd vss clkbuf_load c={1.9711f+cwire} sw=10 ; eight units, a third
Xclk3_1 p1 t3c vdd vss clkbuf_load c={1.2081f+cwire} sw=6 ; eight units, a fifth
Xclk4_3 p3 t4c vdd vss clkbuf_load c={6.5392f+cwire} sw=33 ; sixteen units, half
Xclk4_2 p2 t4c vdd vss clkbuf_load c={4.0543f+cwire} sw=20 ; sixteen units, a third
Xclk4_1 p1 t4c vdd vss clkbuf_load c={2.4849f+cwire} sw=12 ; sixteen units, a fifth
Xclk5_3 p3 t5c vdd vss clkbuf_load c={13.2662f+cwire} sw=66 ; thirty-two units, half
Xclk5_2 p2 t5c vdd vss clkbuf_load c={8.2251f+cwire} sw=41 ; thirty-two units, a third
Xclk5_1 p1 t5c vdd vss clkbuf_load c={5.0412f+cwire} sw=25 ; thirty-two units, a fifth
Xclkb0_3 n3 t0b vdd vss clkbuf_load c={0.2425f+cwire} sw=4 ; matches Xclk0_3
Xclkb0_2 n2 t0b vdd vss clkbuf_load c={0.1504f+cwire} sw=4 ; matches Xclk0_2
Xclkb0_1 n1 t0b vdd vss clkbuf_load c={0.0922f+cwire} sw=4 ; matches Xclk0_1
Xclkb1_3 n3 t1b vdd vss clkbuf_load c={0.6724f+cwire} sw=4 ; matches Xclk1_3
Xclkb1_2 n2 t1b vdd vss clkbuf_load c={0.4169f+cwire} sw=4 ; matches Xclk1_2
Xclkb1_1 n1 t1b vdd vss clkbuf_load c={0.2555f+cwire} sw=4 ; matches Xclk1_1
Xclkb2_3 n3 t2b vdd vss clkbuf_load c={1.4967f+cwire} sw=7 ; matches Xclk2_3
Xclkb2_2 n2 t2b vdd vss clkbuf_load c={0.9280f+cwire} sw=5 ; matches Xclk2_2
Xclkb2_1 n1 t2b vdd vss clkbuf_load c={0.5687f+cwire} sw=4 ; matches Xclk2_1
Xclkb3_3 n3 t3b vdd vss clkbuf_load c={3.1792f+cwire} sw=16 ; matches Xclk3_3
Xclkb3_2 n2 t3b vdd vss clkbuf_load c={1.9711f+cwire} sw=10 ; matches Xclk3_2
Xclkb3_1 n1 t3b vdd vss clkbuf_load c={1.2081f+cwire} sw=6 ; matches Xclk3_1
Xclkb4_3 n3 t4b vdd vss clkbuf_load c={6.5392f+cwire} sw=33 ; matches Xclk4_3
Xclkb4_2 n2 t4b vdd vss clkbuf_load c={4.0543f+cwire} sw=20 ; matches Xclk4_2
Xclkb4_1 n1 t4b vdd vss clkbuf_load c={2.4849f+cwire} sw=12 ; matches Xclk4_1
Xclkb5_3 n3 t5b vdd vss clkbuf_load c={13.2662f+cwire} sw=66 ; matches Xclk5_3
Xclkb5_2 n2 t5b vdd vss clkbuf_load c={8.2251f+cwire} sw=41 ; matches Xclk5_2
Xclkb5_1 n1 t5b vdd vss clkbuf_load c={5.0412f+cwire} sw=25 ; matches Xclk5_1
Xclkboffset n3 vdd vdd vss clkbuf_load c=0.85f sw=2 ; always on: makes code 32 the point where both sides load alike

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
Ct4b t4b vss {cwire*cscale}
Ct5b t5b vss {cwire*cscale}
Ct0c t0c vss {cwire*cscale}
Ct1c t1c vss {cwire*cscale}
Ct2c t2c vss {cwire*cscale}
Ct3c t3c vss {cwire*cscale}
Ct4c t4c vss {cwire*cscale}
Ct5c t5c vss {cwire*cscale}
.ends
