* Deskew delay cell

.subckt dly_inv in out vdd vss
Np out in vdd vdd pmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: 1.3 ps a code step at ff_cold with 1.7 fF elements
Nn out in vss vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; same as the PMOS, rise and fall within 10 %
.ends

* Tie the plate to the node while the element is off. A floating plate keeps the
* charge of its last on state and loads the next falling edge through the switch,
* so the delay would depend on the code history.
.subckt dly_load node en vdd vss
Nsw bottom en vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: switch RC about 3 ps, short against the edge
Nkeep bottom en node vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: only sets the plate's level, adds little load
Cload node bottom {1.7f*cscale}
Cbottom bottom vss {cwire*cscale}
.ends

* Trim the first and last lines' elements. Line 1 switches on beside unloaded
* stages and weighs 10 % less than the others, line 7 beside loaded ones and
* weighs 10 % more, at ss_hot and at ff_cold alike.
.subckt dly_load_first node en vdd vss
Nsw bottom en vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: as the element
Nkeep bottom en node vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: as the element
Cload node bottom {1.89f*cscale}
Cbottom bottom vss {cwire*cscale}
.ends

.subckt dly_load_last node en vdd vss
Nsw bottom en vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: as the element
Nkeep bottom en node vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: as the element
Cload node bottom {1.53f*cscale}
Cbottom bottom vss {cwire*cscale}
.ends

* Trim the b2 element, because it sits between the b3 pair and the half and quarter
* elements and switches on beside them.
.subckt dly_load_bit2 node en vdd vss
Nsw bottom en vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: as the element
Nkeep bottom en node vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: as the element
Cload node bottom {1.55f*cscale}
Cbottom bottom vss {cwire*cscale}
.ends

* Size the half and quarter loads above their ratio, because the fixed bottom-plate
* load takes a larger share of a small capacitor.
.subckt dly_load_half node en vdd vss
Nsw bottom en vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: half the element
Nkeep bottom en node vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: as the element
Cload node bottom {0.87f*cscale}
Cbottom bottom vss {cwire*cscale}
.ends

.subckt dly_load_quarter node en vdd vss
Nsw bottom en vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: a quarter of the element
Nkeep bottom en node vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: as the element
Cload node bottom {0.62f*cscale}
Cbottom bottom vss {cwire*cscale}
.ends

.subckt dly_stage in out en vdd vss
Xinv in out vdd vss dly_inv
Xload out en vdd vss dly_load
.ends

.subckt dly_stage_first in out en vdd vss
Xinv in out vdd vss dly_inv
Xload out en vdd vss dly_load_first
.ends

.subckt dly_stage_last in out en vdd vss
Xinv in out vdd vss dly_inv
Xload out en vdd vss dly_load_last
.ends

.subckt dly_stage_bit2 in out en vdd vss
Xinv in out vdd vss dly_inv
Xload out en vdd vss dly_load_bit2
.ends

.subckt dly_stage_fine in out b1 b0 vdd vss
Xinv in out vdd vss dly_inv
Xhalf out b1 vdd vss dly_load_half
Xquarter out b0 vdd vss dly_load_quarter
.ends

.subckt dly_chain in out b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 vdd vss

* Loaded stages
* Each line has two elements on odd and two on even stages, so rising and falling
* edges see the same loads. The binary elements sit together in stages 15 to 18.
X1 in n1 t1 vdd vss dly_stage_first
X2 n1 n2 t2 vdd vss dly_stage
X3 n2 n3 t3 vdd vss dly_stage
X4 n3 n4 t4 vdd vss dly_stage
X5 n4 n5 t5 vdd vss dly_stage
X6 n5 n6 t6 vdd vss dly_stage
X7 n6 n7 t7 vdd vss dly_stage_last
X8 n7 n8 t7 vdd vss dly_stage_last
X9 n8 n9 t6 vdd vss dly_stage
X10 n9 n10 t5 vdd vss dly_stage
X11 n10 n11 t4 vdd vss dly_stage
X12 n11 n12 t3 vdd vss dly_stage
X13 n12 n13 t2 vdd vss dly_stage
X14 n13 n14 t1 vdd vss dly_stage_first
X15 n14 n15 b3 vdd vss dly_stage
X16 n15 n16 b3 vdd vss dly_stage
X17 n16 n17 b2 vdd vss dly_stage_bit2
X18 n17 n18 b1 b0 vdd vss dly_stage_fine
X19 n18 n19 t1 vdd vss dly_stage_first
X20 n19 n20 t2 vdd vss dly_stage
X21 n20 n21 t3 vdd vss dly_stage
X22 n21 n22 t4 vdd vss dly_stage
X23 n22 n23 t5 vdd vss dly_stage
X24 n23 n24 t6 vdd vss dly_stage
X25 n24 n25 t7 vdd vss dly_stage_last
X26 n25 n26 t7 vdd vss dly_stage_last
X27 n26 n27 t6 vdd vss dly_stage
X28 n27 n28 t5 vdd vss dly_stage
X29 n28 n29 t4 vdd vss dly_stage
X30 n29 n30 t3 vdd vss dly_stage
X31 n30 n31 t2 vdd vss dly_stage
X32 n31 n32 t1 vdd vss dly_stage_first

* Output buffer
Xpre n32 n33 vdd vss dly_inv
Npout out n33 vdd vdd pmos_slvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: drives the sampler input pairs
Nnout out n33 vss vss nmos_slvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: as the PMOS

* Wire loads
Cn1 n1 vss {cwire*cscale}
Cn2 n2 vss {cwire*cscale}
Cn3 n3 vss {cwire*cscale}
Cn4 n4 vss {cwire*cscale}
Cn5 n5 vss {cwire*cscale}
Cn6 n6 vss {cwire*cscale}
Cn7 n7 vss {cwire*cscale}
Cn8 n8 vss {cwire*cscale}
Cn9 n9 vss {cwire*cscale}
Cn10 n10 vss {cwire*cscale}
Cn11 n11 vss {cwire*cscale}
Cn12 n12 vss {cwire*cscale}
Cn13 n13 vss {cwire*cscale}
Cn14 n14 vss {cwire*cscale}
Cn15 n15 vss {cwire*cscale}
Cn16 n16 vss {cwire*cscale}
Cn17 n17 vss {cwire*cscale}
Cn18 n18 vss {cwire*cscale}
Cn19 n19 vss {cwire*cscale}
Cn20 n20 vss {cwire*cscale}
Cn21 n21 vss {cwire*cscale}
Cn22 n22 vss {cwire*cscale}
Cn23 n23 vss {cwire*cscale}
Cn24 n24 vss {cwire*cscale}
Cn25 n25 vss {cwire*cscale}
Cn26 n26 vss {cwire*cscale}
Cn27 n27 vss {cwire*cscale}
Cn28 n28 vss {cwire*cscale}
Cn29 n29 vss {cwire*cscale}
Cn30 n30 vss {cwire*cscale}
Cn31 n31 vss {cwire*cscale}
Cn32 n32 vss {cwire*cscale}
Cn33 n33 vss {cwire*cscale}
.ends

.subckt dly_decode c0 c1 c2 c3 c4 c5 c6 b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 vdd vss

* Binary bits
* Build each first stage as a three-high stack, so that the binary lines switch
* as late and as slowly as the decoded lines. A code step then turns the elements
* of a boundary on and off together, and an edge in flight sees little excursion.
Npb0x b0p1 c0 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NOR3 pull-up
Npb0y b0p2 c0 b0p1 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NOR3 pull-up
Npb0z b0b c0 b0p2 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NOR3 pull-up
Nnb0x b0n1 c0 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NAND3 pull-down
Nnb0y b0n2 c0 b0n1 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NAND3 pull-down
Nnb0z b0b c0 b0n2 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NAND3 pull-down
Npb0d b0 b0b vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: 4 switch and keeper fins
Nnb0d b0 b0b vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: 4 switch and keeper fins
Npb1x b1p1 c1 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NOR3 pull-up
Npb1y b1p2 c1 b1p1 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NOR3 pull-up
Npb1z b1b c1 b1p2 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NOR3 pull-up
Nnb1x b1n1 c1 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NAND3 pull-down
Nnb1y b1n2 c1 b1n1 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NAND3 pull-down
Nnb1z b1b c1 b1n2 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NAND3 pull-down
Npb1d b1 b1b vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: 6 switch and keeper fins
Nnb1d b1 b1b vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: 6 switch and keeper fins
Npb2x b2p1 c2 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NOR3 pull-up
Npb2y b2p2 c2 b2p1 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NOR3 pull-up
Npb2z b2b c2 b2p2 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NOR3 pull-up
Nnb2x b2n1 c2 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NAND3 pull-down
Nnb2y b2n2 c2 b2n1 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NAND3 pull-down
Nnb2z b2b c2 b2n2 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NAND3 pull-down
Npb2d b2 b2b vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: 10 switch and keeper fins
Nnb2d b2 b2b vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: 10 switch and keeper fins
Npb3x b3p1 c3 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NOR3 pull-up
Npb3y b3p2 c3 b3p1 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NOR3 pull-up
Npb3z b3b c3 b3p2 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NOR3 pull-up
Nnb3x b3n1 c3 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NAND3 pull-down
Nnb3y b3n2 c3 b3n1 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NAND3 pull-down
Nnb3z b3b c3 b3n2 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: matches the NAND3 pull-down
Npb3d b3 b3b vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: 18 switch and keeper fins
Nnb3d b3 b3b vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: 18 switch and keeper fins

* Line 1 is c6 | c5 | c4
Np1x t1m1 c6 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Np1y t1m2 c5 t1m1 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Np1z t1b c4 t1m2 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn1x t1b c6 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn1y t1b c5 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn1z t1b c4 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control

* Line 2 is c6 | c5
Np2x t2m1 c6 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Np2y t2b c5 t2m1 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn2x t2b c6 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn2y t2b c5 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control

* Line 3 is c6 | c5 & c4
Np3x t3m1 c6 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Np3y t3b c5 t3m1 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Np3z t3b c4 t3m1 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn3x t3b c6 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn3y t3b c5 t3m2 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn3z t3m2 c4 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control

* Line 4 is c6
Np4x t4b c6 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn4x t4b c6 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control

* Line 5 is c6 & (c5 | c4)
Np5x t5b c6 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Np5y t5m1 c5 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Np5z t5b c4 t5m1 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn5x t5m2 c6 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn5y t5b c5 t5m2 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn5z t5b c4 t5m2 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control

* Line 6 is c6 & c5
Np6x t6b c6 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Np6y t6b c5 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn6x t6m1 c6 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn6y t6b c5 t6m1 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control

* Line 7 is c6 & c5 & c4
Np7x t7b c6 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Np7y t7b c5 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Np7z t7b c4 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn7x t7m1 c6 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn7y t7m2 c5 t7m1 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn7z t7b c4 t7m2 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control

* Line drivers
* Size every line driver at about ten switch and keeper fins a fin, as the binary ones.
Npt1 t1 t1b vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins
Nnt1 t1 t1b vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins
Npt2 t2 t2b vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins
Nnt2 t2 t2b vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins
Npt3 t3 t3b vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins
Nnt3 t3 t3b vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins
Npt4 t4 t4b vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins
Nnt4 t4 t4b vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins
Npt5 t5 t5b vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins
Nnt5 t5 t5b vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins
Npt6 t6 t6b vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins
Nnt6 t6 t6b vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins
Npt7 t7 t7b vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins
Nnt7 t7 t7b vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: 40 switch and keeper fins

* Wire loads
Cb0p1 b0p1 vss {cwire*cscale}
Cb0p2 b0p2 vss {cwire*cscale}
Cb0n1 b0n1 vss {cwire*cscale}
Cb0n2 b0n2 vss {cwire*cscale}
Cb1p1 b1p1 vss {cwire*cscale}
Cb1p2 b1p2 vss {cwire*cscale}
Cb1n1 b1n1 vss {cwire*cscale}
Cb1n2 b1n2 vss {cwire*cscale}
Cb2p1 b2p1 vss {cwire*cscale}
Cb2p2 b2p2 vss {cwire*cscale}
Cb2n1 b2n1 vss {cwire*cscale}
Cb2n2 b2n2 vss {cwire*cscale}
Cb3p1 b3p1 vss {cwire*cscale}
Cb3p2 b3p2 vss {cwire*cscale}
Cb3n1 b3n1 vss {cwire*cscale}
Cb3n2 b3n2 vss {cwire*cscale}
Cb0b b0b vss {cwire*cscale}
Cb1b b1b vss {cwire*cscale}
Cb2b b2b vss {cwire*cscale}
Cb3b b3b vss {cwire*cscale}
Ct1b t1b vss {cwire*cscale}
Ct2b t2b vss {cwire*cscale}
Ct3b t3b vss {cwire*cscale}
Ct4b t4b vss {cwire*cscale}
Ct5b t5b vss {cwire*cscale}
Ct6b t6b vss {cwire*cscale}
Ct7b t7b vss {cwire*cscale}
Ct1m1 t1m1 vss {cwire*cscale}
Ct1m2 t1m2 vss {cwire*cscale}
Ct2m1 t2m1 vss {cwire*cscale}
Ct3m1 t3m1 vss {cwire*cscale}
Ct3m2 t3m2 vss {cwire*cscale}
Ct5m1 t5m1 vss {cwire*cscale}
Ct5m2 t5m2 vss {cwire*cscale}
Ct6m1 t6m1 vss {cwire*cscale}
Ct7m1 t7m1 vss {cwire*cscale}
Ct7m2 t7m2 vss {cwire*cscale}
.ends

.subckt dly inp inn c0 c1 c2 c3 c4 c5 c6 outp outn vdd vss

* Code decoder
Xdecode c0 c1 c2 c3 c4 c5 c6 b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 vdd vss dly_decode

* Matched chains
Xpos inp outp b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 vdd vss dly_chain
Xneg inn outn b0 b1 b2 b3 t1 t2 t3 t4 t5 t6 t7 vdd vss dly_chain

* Wire loads
Cb0 b0 vss {cwire*cscale}
Cb1 b1 vss {cwire*cscale}
Cb2 b2 vss {cwire*cscale}
Cb3 b3 vss {cwire*cscale}
Ct1 t1 vss {cwire*cscale}
Ct2 t2 vss {cwire*cscale}
Ct3 t3 vss {cwire*cscale}
Ct4 t4 vss {cwire*cscale}
Ct5 t5 vss {cwire*cscale}
Ct6 t6 vss {cwire*cscale}
Ct7 t7 vss {cwire*cscale}
.ends
