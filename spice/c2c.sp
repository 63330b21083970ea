* Differential to CMOS converter
.subckt c2c inp inn outp outn vdd vss

* Input inverters
* The PMOS is SLVT and the NMOS RVT, which lifts the trip point to about vdd/2 + 0.07 V, where the
* amplifier output common mode sits.
Nina_p xn inp vdd vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: trip point at the amplifier common mode
Nina_n xn inp vss vss nmos_rvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: gain near the trip point, small load on the amplifier
Ninb_p xp inn vdd vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: as the other side
Ninb_n xp inn vss vss nmos_rvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: as the other side

* Output inverters
Nouta_p outp xn vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives one delay-line input inverter
Nouta_n outp xn vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: equal to the PMOS for equal edges
Noutb_p outn xp vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: as the other side
Noutb_n outn xp vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: as the other side

* Cross-couple the outputs
* Only the outputs are coupled, because coupling xn and xp as well gives about 20 mV of
* input-referred hysteresis.
Nya_p outn outp vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: pulls the output crossings together
Nya_n outn outp vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: pulls the output crossings together
Nyb_p outp outn vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: as the other side
Nyb_n outp outn vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: as the other side

* Wire loads
Cw_xn xn vss {cwire*cscale}
Cw_xp xp vss {cwire*cscale}
.ends
