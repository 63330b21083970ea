* Reference current mirrors
.subckt bias iref vbp vbn vdd vss

* Take the reference in a PMOS diode
Npdiode iref iref vdd vdd pmos_lvt nfin=16 l=21n asej={junction_area(16)} adej={junction_area(16)} psej={junction_perimeter(16)} pdej={junction_perimeter(16)} ; 100 uA at 6 uA a fin, 0.4 V of Vsg at ss_hot leaves the source headroom
Rvbp iref vbp {10*rscale}

* Copy it into the NMOS diode
* Give the copy extra fins, because it runs with only 0.15 V across it and a
* matched device would deliver about 65 uA.
Npcopy vbn vbp vdd vdd pmos_lvt nfin=22 l=21n asej={junction_area(22)} adej={junction_area(22)} psej={junction_perimeter(22)} pdej={junction_perimeter(22)} ; triode copy, about 100 uA at tt, 80 to 120 uA over corners
Nndiode vbn vbn vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 100 uA diode
.ends bias
