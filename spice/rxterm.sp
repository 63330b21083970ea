* Split receiver termination
.subckt rxterm padp padn ct en vdd vss

* Buffer the enable
Nen_inv_p enb en vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives the PMOS switch gates, static
Nen_inv_n enb en vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: small load on en
Nen_buf_p enbuf enb vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: drives 14000 NMOS switch fins, static
Nen_buf_n enbuf enb vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: drives 14000 NMOS switch fins, static

* Legs
Rlegp padp legp {50*rscale}
Rlegn padn legn {50*rscale}

* Switches at the centre tap
* The switches sit between the legs and ct, where a differential signal is close to zero, so their
* large junction and gate capacitance hangs behind 50 ohm and barely loads the pads.
Nswp_n legp enbuf ct vss nmos_slvt nfin=7000 l=21n asej={junction_area(7000)} adej={junction_area(7000)} psej={junction_perimeter(7000)} pdej={junction_perimeter(7000)} ; 7000 fins: about 16 kohm a fin at ss over 0.30-0.40 V
Nswp_p legp enb ct vdd pmos_slvt nfin=7000 l=21n asej={junction_area(7000)} adej={junction_area(7000)} psej={junction_perimeter(7000)} pdej={junction_perimeter(7000)} ; 7000 fins: with the NMOS, under 1.3 ohm at ss, 1.5 ohm allowed
Nswn_n legn enbuf ct vss nmos_slvt nfin=7000 l=21n asej={junction_area(7000)} adej={junction_area(7000)} psej={junction_perimeter(7000)} pdej={junction_perimeter(7000)} ; 7000 fins: as the positive leg
Nswn_p legn enb ct vdd pmos_slvt nfin=7000 l=21n asej={junction_area(7000)} adej={junction_area(7000)} psej={junction_perimeter(7000)} pdej={junction_perimeter(7000)} ; 7000 fins: as the positive leg

* Decouple the centre tap
Cct ct vss {1p*cscale}

* Wire loads
Cw_enb enb vss {cwire*cscale}
Cw_enbuf enbuf vss {cwire*cscale}
Cw_legp legp vss {cwire*cscale}
Cw_legn legn vss {cwire*cscale}
.ends
