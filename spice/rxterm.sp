* Split receiver termination with weak legs
.subckt rxterm padp padn ct en weak vdd vss

* Buffer the enable
Nen_inv_p enb en vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: drives the PMOS switch gates, static
Nen_inv_n enb en vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: small load on en
Nen_buf_p enbuf enb vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: drives 8800 NMOS switch fins, static
Nen_buf_n enbuf enb vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: drives 8800 NMOS switch fins, static

* Gate weak with en
* The weak switches turn on only while en is low, so the weak legs never sit beside the on legs.
Nweak_inv_p weakb weak vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: static
Nweak_inv_n weakb weak vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: small load on weak
Nweak_nor_p1 weakor weakb vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: two-high stack, static
Nweak_nor_p2 weakon en weakor vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: drives 3400 NMOS switch fins, static
Nweak_nor_n1 weakon weakb vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: static
Nweak_nor_n2 weakon en vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: static
Nweak_off_p weakoff weakon vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: drives 6200 PMOS switch fins, static
Nweak_off_n weakoff weakon vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: static

* Legs
Rlegp padp legp {50*rscale}
Rlegn padn legn {50*rscale}

* Switches at the centre tap
* The switches sit between the legs and ct, where a differential signal is close to zero. Their
* drain junctions, 54 aF a fin, hang behind 50 ohm on legp and legn and load the pads when en is low,
* so the switches are sized to 1.40 ohm at ss, near the 1.5 ohm limit. PMOS fins conduct better than
* NMOS fins at the high end of 0.30-0.40 V, where the NMOS is weakest, so the mix of 4400 and 8100 fins
* needs 400 fewer than equal halves.
Nswp_n legp enbuf ct vss nmos_slvt nfin=4400 l=21n asej={junction_area(4400)} adej={junction_area(4400)} psej={junction_perimeter(4400)} pdej={junction_perimeter(4400)} ; 4400 fins: 11-20 kohm a fin at ss over 0.30-0.40 V
Nswp_p legp enb ct vdd pmos_slvt nfin=8100 l=21n asej={junction_area(8100)} adej={junction_area(8100)} psej={junction_perimeter(8100)} pdej={junction_perimeter(8100)} ; 8100 fins: with the NMOS, 1.40 ohm at ss, 1.5 ohm allowed
Nswn_n legn enbuf ct vss nmos_slvt nfin=4400 l=21n asej={junction_area(4400)} adej={junction_area(4400)} psej={junction_perimeter(4400)} pdej={junction_perimeter(4400)} ; 4400 fins: as the positive leg
Nswn_p legn enb ct vdd pmos_slvt nfin=8100 l=21n asej={junction_area(8100)} adej={junction_area(8100)} psej={junction_perimeter(8100)} pdej={junction_perimeter(8100)} ; 8100 fins: as the positive leg

* Weak legs
* Each weak leg continues its 50 ohm leg from legp or legn, so about 100 ohm reaches ct. Weak legs
* from the pads would put the weak switches' junctions on the pads with en high. Here, with weak high,
* the weak path holds legp within 50 ohm of ct, and the on switches' junctions show at the pad as about
* a quarter of their capacitance behind 100 ohm.
Rweakp legp weakp {48*rscale} ; 48 ohm: with its switch the leg is about 100 ohm at tt
Rweakn legn weakn {48*rscale}
Nwkp_n weakp weakon ct vss nmos_slvt nfin=1700 l=21n asej={junction_area(1700)} adej={junction_area(1700)} psej={junction_perimeter(1700)} pdej={junction_perimeter(1700)} ; 1700 fins: as the on switch, scaled to 3.7 ohm
Nwkp_p weakp weakoff ct vdd pmos_slvt nfin=3100 l=21n asej={junction_area(3100)} adej={junction_area(3100)} psej={junction_perimeter(3100)} pdej={junction_perimeter(3100)} ; 3100 fins: with the NMOS, 3.7 ohm at ss, under 4 % of its leg
Nwkn_n weakn weakon ct vss nmos_slvt nfin=1700 l=21n asej={junction_area(1700)} adej={junction_area(1700)} psej={junction_perimeter(1700)} pdej={junction_perimeter(1700)} ; 1700 fins: as the positive leg
Nwkn_p weakn weakoff ct vdd pmos_slvt nfin=3100 l=21n asej={junction_area(3100)} adej={junction_area(3100)} psej={junction_perimeter(3100)} pdej={junction_perimeter(3100)} ; 3100 fins: as the positive leg

* Decouple the centre tap
Cct ct vss {1p*cscale}

* Wire loads
Cw_enb enb vss {cwire*cscale}
Cw_enbuf enbuf vss {cwire*cscale}
Cw_weakb weakb vss {cwire*cscale}
Cw_weakor weakor vss {cwire*cscale}
Cw_weakon weakon vss {cwire*cscale}
Cw_weakoff weakoff vss {cwire*cscale}
Cw_legp legp vss {cwire*cscale}
Cw_legn legn vss {cwire*cscale}
Cw_weakp weakp vss {cwire*cscale}
Cw_weakn weakn vss {cwire*cscale}
.ends
