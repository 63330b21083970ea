* Current-mode line driver
.subckt drv gp gn vbp en padp padn vdd vss

* Invert the enable
Nenablep enb en vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; static control
Nenablen enb en vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; static control

* Rebias at low current density
* Mirror the tail from a local diode at 5 uA a fin. A copy of the 25 uA-a-fin
* reference diode needs about 0.55 V across it, which the tail never gets.
Nbiasswitch bs enb vdd vdd pmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 10 mV drop at 25 uA
Nbiasref bd vbp bs vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; a quarter of the reference diode, 20 uA at 0.39 V
Nbiasdiode bd bd vss vss nmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 3 uA a fin keeps 0.35 V across the copy above
Nbiasoff bd enb vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; parks the mirrors when disabled
Nbiasmirror tg bd vss vss nmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; matches Nbiasdiode
Ntaildiode tr tg vdd vdd pmos_lvt nfin=5 l=21n asej={junction_area(5)} adej={junction_area(5)} psej={junction_perimeter(5)} pdej={junction_perimeter(5)} ; 5 uA a fin, so the tail saturates near 0.15 V
Ntailreplica tg vss tr vdd pmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; copies the on switch, so the diode sees about the tail Vsd
Ntailoff tg en vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; tail off when disabled

* Hold the tail gate
* Keep this capacitor small, so the tail reaches its current within about 2 ns
* of a supply ramp. With 200 fF the swing took 4 ns to build up.
Ctailgate tg vdd {50f*cscale}

* Steer the tail current
Ntail tail tg vdd vdd pmos_lvt nfin=620 l=21n asej={junction_area(620)} adej={junction_area(620)} psej={junction_perimeter(620)} pdej={junction_perimeter(620)} ; 2.6 mA at tt, centred in the swing limits over corners
Nswitchp padp gp tail vdd pmos_slvt nfin=400 l=21n asej={junction_area(400)} adej={junction_area(400)} psej={junction_perimeter(400)} pdej={junction_perimeter(400)} ; 70 mV drop at 2.3 mA, ss_cold
Nswitchn padn gn tail vdd pmos_slvt nfin=400 l=21n asej={junction_area(400)} adej={junction_area(400)} psej={junction_perimeter(400)} pdej={junction_perimeter(400)} ; matches Nswitchp

* Sense the common mode
Rsensep padp cm {4k*rscale}
Rsensen padn cm {4k*rscale}
Rrefhigh vdd ref {40k*rscale}
Rreflow ref vss {40k*rscale}

* Amplify the common-mode error
Notatail ot bd vss vss nmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 20 uA from the local diode
Notasense od cm ot vss nmos_slvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; input near 0.35 V, 3 uA a fin
Notaref sg ref ot vss nmos_slvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; matches Notasense
Notaload od od vdd vdd pmos_lvt nfin=16 l=21n asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; under 1 uA a fin, so od sits near sg at every corner
Notamirror sg od vdd vdd pmos_lvt nfin=16 l=21n asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; matches Notaload
Nsinkoff sg enb vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; sinks off when disabled

* Compensate the loop
* The Miller capacitor from the sensed common mode splits the loop poles. A
* plain capacitor at sg left 23 degrees of margin with a 10 cm line on the pads,
* whose 25 pF moves the pad pole down to about 15 MHz.
Ccomp sg vss {100f*cscale}
Cmiller cm sg {500f*cscale}

* Sink the common-mode current
Nsinkp padp sg vss vss nmos_slvt nfin=64 l=21n asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; 1.25 mA at 0.27 V Vds, ss
Nsinkn padn sg vss vss nmos_slvt nfin=64 l=21n asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; matches Nsinkp

* Load the local nets
Cwenb enb vss {cwire*cscale}
Cwbs bs vss {cwire*cscale}
Cwbd bd vss {cwire*cscale}
Cwtg tg vss {cwire*cscale}
Cwtr tr vss {cwire*cscale}
Cwtail tail vss {cwire*cscale}
Cwcm cm vss {cwire*cscale}
Cwref ref vss {cwire*cscale}
Cwot ot vss {cwire*cscale}
Cwod od vss {cwire*cscale}
Cwsg sg vss {cwire*cscale}
.ends drv
