* Current-mode line driver
.subckt drv gp gn vbp en reduced padp padn vdd vss

* Invert the enable and the mode
Nenablep enb en vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; static control
Nenablen enb en vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; static control
Nmodep full reduced vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; static control
Nmoden full reduced vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; static control

* Bias the amplifier
Nbiasswitch bs enb vdd vdd pmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 10 mV drop at 20 uA
Nbiasref bd vbp bs vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; a quarter of the reference diode, 20 uA
Nbiasdiode bd bd vss vss nmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)}
Nbiasoff bd enb vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; parks the amplifier when disabled

* Take the tail gate from the reference diode
* The tail mirrors the 16-fin reference diode directly at its current density. A
* local mirror chain added 20 to 30 mVppd of swing sigma per hop under mismatch.
Ntailpassn tg en vbp vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; carries no DC
Ntailpassp tg enb vbp vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; carries no DC
Ntailoff tg en vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; tail off when disabled
Ctailgate tg vdd {50f*cscale}

* Switch the second tail segment
Nsegpassn tgb full tg vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nsegpassp tgb reduced tg vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nsegoff tgb full vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; second segment off in the reduced mode

* Steer the tail current
Ntaila tail tg vdd vdd pmos_lvt nfin=240 l=21n asej={junction_area(240)} adej={junction_area(240)} psej={junction_perimeter(240)} pdej={junction_perimeter(240)} ; half the tail, 480 fins give 2.5 mA at 0.2 V Vsd, centred over corners
Ntailb tail tgb vdd vdd pmos_lvt nfin=240 l=21n asej={junction_area(240)} adej={junction_area(240)} psej={junction_perimeter(240)} pdej={junction_perimeter(240)} ; matches Ntaila
Nswitchp padp gp tail vdd pmos_slvt nfin=400 l=21n asej={junction_area(400)} adej={junction_area(400)} psej={junction_perimeter(400)} pdej={junction_perimeter(400)} ; 70 mV drop at 2.3 mA, ss_cold
Nswitchn padn gn tail vdd pmos_slvt nfin=400 l=21n asej={junction_area(400)} adej={junction_area(400)} psej={junction_perimeter(400)} pdej={junction_perimeter(400)} ; matches Nswitchp

* Sense the common mode
Rsensep padp cm {4k*rscale}
Rsensen padn cm {4k*rscale}
Rrefhigh vdd ref {40k*rscale}
Rreflow ref vss {40k*rscale}

* Amplify the common-mode error
Notatail ot bd vss vss nmos_lvt nfin=5 l=21n asej={junction_area(5)} adej={junction_area(5)} psej={junction_perimeter(5)} pdej={junction_perimeter(5)} ; 12 uA, so the 16-fin input pair keeps the loop's crossing frequency
Notasense od cm ot vss nmos_slvt nfin=16 l=21n asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; 5 mV of offset sigma, input near 0.35 V
Notaref sg ref ot vss nmos_slvt nfin=16 l=21n asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; matches Notasense
Notaload od od vdd vdd pmos_lvt nfin=64 l=21n asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; under 1 uA a fin, so od sits near sg at every corner
Notamirror sg od vdd vdd pmos_lvt nfin=64 l=21n asej={junction_area(64)} adej={junction_area(64)} psej={junction_perimeter(64)} pdej={junction_perimeter(64)} ; matches Notaload
Nsinkoff sg enb vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; sinks off when disabled

* Compensate the loop
* The Miller capacitor from the sensed common mode splits the loop poles. A
* plain capacitor at sg left 23 degrees of margin with a 10 cm line on the pads,
* whose 25 pF moves the pad pole down to about 15 MHz. Do not raise it to hold
* margin: 700 fF left the long line still settling at 30 ns at ss_hot.
Ccomp sg vss {100f*cscale}
Cmiller cm sg {500f*cscale}

* Switch the second sink segments
Nsinksegn sgb full sg vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nsinksegp sgb reduced sg vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)}
Nsinksegoff sgb reduced vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; second segments off in the reduced mode

* Sink the common-mode current
Nsinkpa padp sg vss vss nmos_slvt nfin=32 l=21n asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; half of 1.25 mA at 0.27 V Vds, ss
Nsinkpb padp sgb vss vss nmos_slvt nfin=32 l=21n asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; matches Nsinkpa
Nsinkna padn sg vss vss nmos_slvt nfin=32 l=21n asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; matches Nsinkpa
Nsinknb padn sgb vss vss nmos_slvt nfin=32 l=21n asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} ; matches Nsinkpa

* Load the local nets
Cwenb enb vss {cwire*cscale}
Cwfull full vss {cwire*cscale}
Cwbs bs vss {cwire*cscale}
Cwbd bd vss {cwire*cscale}
Cwtg tg vss {cwire*cscale}
Cwtgb tgb vss {cwire*cscale}
Cwtail tail vss {cwire*cscale}
Cwcm cm vss {cwire*cscale}
Cwref ref vss {cwire*cscale}
Cwot ot vss {cwire*cscale}
Cwod od vss {cwire*cscale}
Cwsg sg vss {cwire*cscale}
Cwsgb sgb vss {cwire*cscale}
.ends drv
