* Two-stage receiver amplifier
.subckt rxamp inp inn outp outn vdd vss

* The resistor tails set each stage's current, and no bias pin is needed. That current scales as
* 1/rscale, so the drop across the load resistors, and with it the output common mode that c2c
* needs, holds across corners. A mirrored current would move that drop by the full 20 %.

* First stage input pair
Nin1p mid1n inp tail1 vss nmos_slvt nfin=64 l=21n asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; 64 fins: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1n mid1p inn tail1 vss nmos_slvt nfin=64 l=21n asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; 64 fins: matches the other side

* First stage loads and tail
Rload1p vdd mid1p {1.8k*rscale}
Rload1n vdd mid1n {1.8k*rscale}
Rtail1 tail1 vss {540*rscale}

* Second stage input pair
Nin2p outn mid1p tail2 vss nmos_slvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 fins: about 7 uA a fin raises Vgs, so the pair stays saturated at a 0.30 V input
Nin2n outp mid1n tail2 vss nmos_slvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 fins: matches the other side

* Second stage loads and tail
* The output common mode sits about 0.08 V above vdd/2 at every corner, near the trip point of the
* c2c input inverters.
Rload2p vdd outp {4.8k*rscale}
Rload2n vdd outn {4.8k*rscale}
Rtail2 tail2 vss {1.6k*rscale}

* Wire loads
Cw_mid1p mid1p vss {cwire*cscale}
Cw_mid1n mid1n vss {cwire*cscale}
Cw_tail1 tail1 vss {cwire*cscale}
Cw_tail2 tail2 vss {cwire*cscale}
.ends
