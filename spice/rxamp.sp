* Two-stage receiver amplifier
.subckt rxamp inp inn outp outn vbn vdd vss

* vbn is left unconnected because the resistor tails set each stage's current. That current
* scales as 1/rscale, so the drop across the load resistors, and with it the output common mode
* that c2c needs, holds across corners. A mirrored current would move that drop by the full 20 %.

* First stage input pair
Nin1p1 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 1 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p2 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 2 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p3 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 3 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p4 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 4 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p5 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 5 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p6 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 6 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p7 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 7 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p8 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 8 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p9 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 9 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p10 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 10 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p11 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 11 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p12 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 12 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p13 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 13 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p14 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 14 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p15 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 15 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p16 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 16 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p17 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 17 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p18 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 18 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p19 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 19 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p20 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 20 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p21 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 21 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p22 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 22 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p23 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 23 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p24 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 24 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p25 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 25 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p26 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 26 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p27 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 27 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p28 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 28 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p29 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 29 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p30 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 30 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p31 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 31 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1p32 mid1n inp tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 32 of 32: 2 uA a fin keeps Vgs low for the 0.30 V input
Nin1n1 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 1 of 32: matches the other side
Nin1n2 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 2 of 32: matches the other side
Nin1n3 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 3 of 32: matches the other side
Nin1n4 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 4 of 32: matches the other side
Nin1n5 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 5 of 32: matches the other side
Nin1n6 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 6 of 32: matches the other side
Nin1n7 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 7 of 32: matches the other side
Nin1n8 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 8 of 32: matches the other side
Nin1n9 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 9 of 32: matches the other side
Nin1n10 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 10 of 32: matches the other side
Nin1n11 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 11 of 32: matches the other side
Nin1n12 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 12 of 32: matches the other side
Nin1n13 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 13 of 32: matches the other side
Nin1n14 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 14 of 32: matches the other side
Nin1n15 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 15 of 32: matches the other side
Nin1n16 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 16 of 32: matches the other side
Nin1n17 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 17 of 32: matches the other side
Nin1n18 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 18 of 32: matches the other side
Nin1n19 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 19 of 32: matches the other side
Nin1n20 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 20 of 32: matches the other side
Nin1n21 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 21 of 32: matches the other side
Nin1n22 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 22 of 32: matches the other side
Nin1n23 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 23 of 32: matches the other side
Nin1n24 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 24 of 32: matches the other side
Nin1n25 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 25 of 32: matches the other side
Nin1n26 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 26 of 32: matches the other side
Nin1n27 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 27 of 32: matches the other side
Nin1n28 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 28 of 32: matches the other side
Nin1n29 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 29 of 32: matches the other side
Nin1n30 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 30 of 32: matches the other side
Nin1n31 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 31 of 32: matches the other side
Nin1n32 mid1p inn tail1 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; unit 32 of 32: matches the other side

* First stage loads and tail
Rload1p vdd mid1p {1.8k*rscale}
Rload1n vdd mid1n {1.8k*rscale}
Rtail1 tail1 vss {540*rscale}

* Second stage input pair
Nin2p1 outn mid1p tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 1 of 8: about 7 uA a fin raises Vgs, so the pair stays saturated at a 0.30 V input
Nin2p2 outn mid1p tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 2 of 8: about 7 uA a fin raises Vgs, so the pair stays saturated at a 0.30 V input
Nin2p3 outn mid1p tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 3 of 8: about 7 uA a fin raises Vgs, so the pair stays saturated at a 0.30 V input
Nin2p4 outn mid1p tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 4 of 8: about 7 uA a fin raises Vgs, so the pair stays saturated at a 0.30 V input
Nin2p5 outn mid1p tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 5 of 8: about 7 uA a fin raises Vgs, so the pair stays saturated at a 0.30 V input
Nin2p6 outn mid1p tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 6 of 8: about 7 uA a fin raises Vgs, so the pair stays saturated at a 0.30 V input
Nin2p7 outn mid1p tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 7 of 8: about 7 uA a fin raises Vgs, so the pair stays saturated at a 0.30 V input
Nin2p8 outn mid1p tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 8 of 8: about 7 uA a fin raises Vgs, so the pair stays saturated at a 0.30 V input
Nin2n1 outp mid1n tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 1 of 8: matches the other side
Nin2n2 outp mid1n tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 2 of 8: matches the other side
Nin2n3 outp mid1n tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 3 of 8: matches the other side
Nin2n4 outp mid1n tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 4 of 8: matches the other side
Nin2n5 outp mid1n tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 5 of 8: matches the other side
Nin2n6 outp mid1n tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 6 of 8: matches the other side
Nin2n7 outp mid1n tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 7 of 8: matches the other side
Nin2n8 outp mid1n tail2 vss nmos_slvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; unit 8 of 8: matches the other side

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
