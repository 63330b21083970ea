* Strobe delay cell

.subckt sdly_inv a y vdd vss nf=2
Np y a vdd vdd pmos_slvt nfin={nf} l=21n asej={junction_area(nf)} adej={junction_area(nf)} psej={junction_perimeter(nf)} pdej={junction_perimeter(nf)} ; size set per instance
Nn y a vss vss nmos_slvt nfin={nf} l=21n asej={junction_area(nf)} adej={junction_area(nf)} psej={junction_perimeter(nf)} pdej={junction_perimeter(nf)} ; size set per instance
.ends

* Tie the plate to the node while the element is off, so that the plate holds no
* charge from its last on state and the delay does not depend on the code history.
.subckt sdly_load node en vdd vss c=15.9f sw=48
Nsw bottom en vss vss nmos_slvt nfin={sw} l=21n asej={junction_area(sw)} adej={junction_area(sw)} psej={junction_perimeter(sw)} pdej={junction_perimeter(sw)} ; 3 fins a fF: the plate settles in a few ps, so an edge barely moves the next one
Nkeep bottom en node vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: only sets the plate's level
Cload node bottom {c*cscale}
Cbottom bottom vss {cwire*cscale}
.ends

* One loaded stage on each side
.subckt sdly_stage inp inn outp outn en vdd vss c=15.9f sw=48
Xp inp outp vdd vss sdly_inv nf=32 ; 32 fins: mismatch duty-cycle error inside its budget
Xn inn outn vdd vss sdly_inv nf=32 ; as Xp
Xloadp outp en vdd vss sdly_load c={c} sw={sw}
Xloadn outn en vdd vss sdly_load c={c} sw={sw}
.ends

* One unloaded stage on each side, with the two phases pulled together
* It keeps the loads of one bit from changing the weight of the next bit's, so a bit
* weighs the same whatever the code.
.subckt sdly_isolate inp inn outp outn vdd vss
Xp inp outp vdd vss sdly_inv nf=32 ; as the loaded stages
Xn inn outn vdd vss sdly_inv nf=32 ; as Xp
Xholdp outp outn vdd vss sdly_inv nf=8 ; 8 fins: a quarter of the stage
Xholdn outn outp vdd vss sdly_inv nf=8 ; matches Xholdp
.ends

.subckt sdly_bit c en vdd vss first=2 second=4
Xfirst c cb vdd vss sdly_inv nf={first} ; size set per instance
Xsecond cb en vdd vss sdly_inv nf={second} ; size set per instance
Ccb cb vss {cwire*cscale}
.ends

.subckt sdly inp inn c0 c1 c2 c3 c4 c5 outp outn vdd vss

* Code buffers
* The code steps only while the gate is closed, so the buffers are static. Each is sized to
* its switch and keeper fins, so every bit settles in about the same time.
Xbit0 c0 e0 vdd vss sdly_bit first=1 second=1 ; 66 switch and keeper fins
Xbit1 c1 e1 vdd vss sdly_bit first=1 second=2 ; 110 switch and keeper fins
Xbit2 c2 e2 vdd vss sdly_bit first=1 second=4 ; 208 switch and keeper fins
Xbit3 c3 e3 vdd vss sdly_bit first=2 second=8 ; 404 switch and keeper fins
Xbit4 c4 e4 vdd vss sdly_bit first=4 second=16 ; 796 switch and keeper fins
Xbit5 c5 e5 vdd vss sdly_bit first=8 second=32 ; 1580 switch and keeper fins

* Input stage
Xinp inp a0 vdd vss sdly_inv nf=16 ; 16 fins: fan-out of two from the gate's buffer
Xinn inn b0 vdd vss sdly_inv nf=16 ; as Xinp
Xholdp a0 b0 vdd vss sdly_inv nf=4 ; 4 fins: a quarter of the stage
Xholdn b0 a0 vdd vss sdly_inv nf=4 ; matches Xholdp

* Loaded stages, one run for each bit, most significant first
* A stage weighs 2 units and the bit 0 stage 1. The chain has an odd number of stages, so
* the outputs cross over.
Xs1 a0 b0 s1p s1n e5 vdd vss sdly_stage c=18.1f sw=54 ; first of its run: an unloaded stage ahead, so it takes more
Xs2 s1p s1n s2p s2n e5 vdd vss sdly_stage c=16.1f sw=48 ; 2 units, 1 % more for the run's one first stage in sixteen
Xs3 s2p s2n s3p s3n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xs4 s3p s3n s4p s4n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xs5 s4p s4n s5p s5n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xs6 s5p s5n s6p s6n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xs7 s6p s6n s7p s7n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xs8 s7p s7n s8p s8n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xs9 s8p s8n s9p s9n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xs10 s9p s9n s10p s10n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xs11 s10p s10n s11p s11n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xs12 s11p s11n s12p s12n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xs13 s12p s12n s13p s13n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xs14 s13p s13n s14p s14n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xs15 s14p s14n s15p s15n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xs16 s15p s15n s16p s16n e5 vdd vss sdly_stage c=16.1f sw=48 ; as Xs2
Xf1 s16p s16n f1p f1n vdd vss sdly_isolate
Xs17 f1p f1n s17p s17n e4 vdd vss sdly_stage c=17.9f sw=54 ; first of its run: an unloaded stage ahead, so it takes more
Xs18 s17p s17n s18p s18n e4 vdd vss sdly_stage c=15.9f sw=48 ; 2 units
Xs19 s18p s18n s19p s19n e4 vdd vss sdly_stage c=15.9f sw=48 ; 2 units
Xs20 s19p s19n s20p s20n e4 vdd vss sdly_stage c=15.9f sw=48 ; 2 units
Xs21 s20p s20n s21p s21n e4 vdd vss sdly_stage c=15.9f sw=48 ; 2 units
Xs22 s21p s21n s22p s22n e4 vdd vss sdly_stage c=15.9f sw=48 ; 2 units
Xs23 s22p s22n s23p s23n e4 vdd vss sdly_stage c=15.9f sw=48 ; 2 units
Xs24 s23p s23n s24p s24n e4 vdd vss sdly_stage c=15.9f sw=48 ; 2 units
Xf2 s24p s24n f2p f2n vdd vss sdly_isolate
Xs25 f2p f2n s25p s25n e3 vdd vss sdly_stage c=17.9f sw=54 ; first of its run: an unloaded stage ahead, so it takes more
Xs26 s25p s25n s26p s26n e3 vdd vss sdly_stage c=15.9f sw=48 ; 2 units
Xs27 s26p s26n s27p s27n e3 vdd vss sdly_stage c=15.9f sw=48 ; 2 units
Xs28 s27p s27n s28p s28n e3 vdd vss sdly_stage c=15.9f sw=48 ; 2 units
Xf3 s28p s28n f3p f3n vdd vss sdly_isolate
Xs29 f3p f3n s29p s29n e2 vdd vss sdly_stage c=17.9f sw=54 ; first of its run: an unloaded stage ahead, so it takes more
Xs30 s29p s29n s30p s30n e2 vdd vss sdly_stage c=15.9f sw=48 ; 2 units
Xf4 s30p s30n f4p f4n vdd vss sdly_isolate
Xs31 f4p f4n s31p s31n e1 vdd vss sdly_stage c=17.9f sw=54 ; first of its run: an unloaded stage ahead, so it takes more
Xf5 s31p s31n f5p f5n vdd vss sdly_isolate
Xs32 f5p f5n s32p s32n e0 vdd vss sdly_stage c=10.6f sw=32 ; 1 unit
Xf6 s32p s32n outn outp vdd vss sdly_isolate

* Wire loads
Ce0 e0 vss {cwire*cscale}
Ce1 e1 vss {cwire*cscale}
Ce2 e2 vss {cwire*cscale}
Ce3 e3 vss {cwire*cscale}
Ce4 e4 vss {cwire*cscale}
Ce5 e5 vss {cwire*cscale}
Ca0 a0 vss {cwire*cscale}
Cb0 b0 vss {cwire*cscale}
Cs1p s1p vss {cwire*cscale}
Cs1n s1n vss {cwire*cscale}
Cs2p s2p vss {cwire*cscale}
Cs2n s2n vss {cwire*cscale}
Cs3p s3p vss {cwire*cscale}
Cs3n s3n vss {cwire*cscale}
Cs4p s4p vss {cwire*cscale}
Cs4n s4n vss {cwire*cscale}
Cs5p s5p vss {cwire*cscale}
Cs5n s5n vss {cwire*cscale}
Cs6p s6p vss {cwire*cscale}
Cs6n s6n vss {cwire*cscale}
Cs7p s7p vss {cwire*cscale}
Cs7n s7n vss {cwire*cscale}
Cs8p s8p vss {cwire*cscale}
Cs8n s8n vss {cwire*cscale}
Cs9p s9p vss {cwire*cscale}
Cs9n s9n vss {cwire*cscale}
Cs10p s10p vss {cwire*cscale}
Cs10n s10n vss {cwire*cscale}
Cs11p s11p vss {cwire*cscale}
Cs11n s11n vss {cwire*cscale}
Cs12p s12p vss {cwire*cscale}
Cs12n s12n vss {cwire*cscale}
Cs13p s13p vss {cwire*cscale}
Cs13n s13n vss {cwire*cscale}
Cs14p s14p vss {cwire*cscale}
Cs14n s14n vss {cwire*cscale}
Cs15p s15p vss {cwire*cscale}
Cs15n s15n vss {cwire*cscale}
Cs16p s16p vss {cwire*cscale}
Cs16n s16n vss {cwire*cscale}
Cf1p f1p vss {cwire*cscale}
Cf1n f1n vss {cwire*cscale}
Cs17p s17p vss {cwire*cscale}
Cs17n s17n vss {cwire*cscale}
Cs18p s18p vss {cwire*cscale}
Cs18n s18n vss {cwire*cscale}
Cs19p s19p vss {cwire*cscale}
Cs19n s19n vss {cwire*cscale}
Cs20p s20p vss {cwire*cscale}
Cs20n s20n vss {cwire*cscale}
Cs21p s21p vss {cwire*cscale}
Cs21n s21n vss {cwire*cscale}
Cs22p s22p vss {cwire*cscale}
Cs22n s22n vss {cwire*cscale}
Cs23p s23p vss {cwire*cscale}
Cs23n s23n vss {cwire*cscale}
Cs24p s24p vss {cwire*cscale}
Cs24n s24n vss {cwire*cscale}
Cf2p f2p vss {cwire*cscale}
Cf2n f2n vss {cwire*cscale}
Cs25p s25p vss {cwire*cscale}
Cs25n s25n vss {cwire*cscale}
Cs26p s26p vss {cwire*cscale}
Cs26n s26n vss {cwire*cscale}
Cs27p s27p vss {cwire*cscale}
Cs27n s27n vss {cwire*cscale}
Cs28p s28p vss {cwire*cscale}
Cs28n s28n vss {cwire*cscale}
Cf3p f3p vss {cwire*cscale}
Cf3n f3n vss {cwire*cscale}
Cs29p s29p vss {cwire*cscale}
Cs29n s29n vss {cwire*cscale}
Cs30p s30p vss {cwire*cscale}
Cs30n s30n vss {cwire*cscale}
Cf4p f4p vss {cwire*cscale}
Cf4n f4n vss {cwire*cscale}
Cs31p s31p vss {cwire*cscale}
Cs31n s31n vss {cwire*cscale}
Cf5p f5p vss {cwire*cscale}
Cf5n f5n vss {cwire*cscale}
Cs32p s32p vss {cwire*cscale}
Cs32n s32n vss {cwire*cscale}
.ends
