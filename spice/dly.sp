* Deskew delay cell

.subckt dly_inv in out vdd vss
Np out in vdd vdd pmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: the only load on c2c's output
Nn out in vss vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; as the PMOS
.ends

.subckt dly_fine in out vdd vss
Np out in vdd vdd pmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 fins: edge under 20 ps at ss_hot with three units on
Nn out in vss vss nmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; as the PMOS
.ends

* Tie the plate to the node while the element is off, so that it holds no charge from
* its last on state and the delay does not depend on the code history.
.subckt dly_load node en vdd vss c=1f sw=4
Nsw bottom en vss vss nmos_lvt nfin={sw} l=21n asej={junction_area(sw)} adej={junction_area(sw)} psej={junction_perimeter(sw)} pdej={junction_perimeter(sw)} ; 2.5 to 3 fins a fF: the plate follows the edge
Nkeep bottom en node vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: only sets the plate's level
Cload node bottom {c*cscale}
Cbottom bottom vss {cwire*cscale}
.ends

* Coarse stage with its fixed wire load
.subckt dly_stage in out vdd vss
Np out in vdd vdd pmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; 8 fins: mismatch pulse-width distortion inside 6 ps over the chain
Nn out in vss vss nmos_lvt nfin=8 l=21n asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} ; as the PMOS
Cload out vss {1.8f*cscale} ; 1.8 fF: two stages span the fine section at every corner
.ends

* Two stages from one tap to the next
.subckt dly_segment in out vdd vss
X1 in m vdd vss dly_stage
X2 m out vdd vss dly_stage
.ends

* One tap, passed inverted while its enable is high
* The enable's NMOS is strong and its PMOS weak, so the gate passes the tap from about 0.3 V
* on the filtered enable and ignores a blink below that.
.subckt dly_leg tap en out vdd vss
Nnt out tap x vss nmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: every node under 20 ps at ss_hot
Nne x en vss vss nmos_slvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: on well before the enable settles
Npt out tap vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: rising edge as fast as the falling one
Npe out en vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: holds the output high while off
.ends

* Three-input gates built as three stacks with the inputs rotated, so that each input takes every
* place in a stack and every tap reaches the output through the same load
.subckt dly_nand3 a b c out vdd vss
Nn0a out a x01 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins in each of three stacks: under 20 ps into the wider NOR
Nn0b x01 b x02 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; as Nn0a
Nn0c x02 c vss vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; as Nn0a
Nn1a out b x11 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins in each of three stacks: under 20 ps into the wider NOR
Nn1b x11 c x12 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; as Nn1a
Nn1c x12 a vss vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; as Nn1a
Nn2a out c x21 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins in each of three stacks: under 20 ps into the wider NOR
Nn2b x21 a x22 vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; as Nn2a
Nn2c x22 b vss vss nmos_slvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; as Nn2a
Npa out a vdd vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: one pulls up alone
Npb out b vdd vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: one pulls up alone
Npc out c vdd vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: one pulls up alone
.ends

.subckt dly_nor3 a b c out vdd vss
Np0a out a x01 vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins in each of three stacks: drives the latches' gates
Np0b x01 b x02 vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; as Np0a
Np0c x02 c vdd vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; as Np0a
Np1a out b x11 vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins in each of three stacks: drives the latches' gates
Np1b x11 c x12 vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; as Np1a
Np1c x12 a vdd vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; as Np1a
Np2a out c x21 vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins in each of three stacks: drives the latches' gates
Np2b x21 a x22 vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; as Np2a
Np2c x22 b vdd vdd pmos_slvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; as Np2a
Nna out a vss vss nmos_slvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: one pulls down alone
Nnb out b vss vss nmos_slvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: one pulls down alone
Nnc out c vss vss nmos_slvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: one pulls down alone
.ends

* Nine gated taps; the output is low while the enabled tap is high
.subckt dly_select t0 e0 t1 e1 t2 e2 t3 e3 t4 e4 t5 e5 t6 e6 t7 e7 t8 e8 outb vdd vss
X0 t0 e0 g0 vdd vss dly_leg
X1 t1 e1 g1 vdd vss dly_leg
X2 t2 e2 g2 vdd vss dly_leg
X3 t3 e3 g3 vdd vss dly_leg
X4 t4 e4 g4 vdd vss dly_leg
X5 t5 e5 g5 vdd vss dly_leg
X6 t6 e6 g6 vdd vss dly_leg
X7 t7 e7 g7 vdd vss dly_leg
X8 t8 e8 g8 vdd vss dly_leg
Xh0 g0 g1 g2 h0 vdd vss dly_nand3
Xh1 g3 g4 g5 h1 vdd vss dly_nand3
Xh2 g6 g7 g8 h2 vdd vss dly_nand3
Xo h0 h1 h2 outb vdd vss dly_nor3
Cg0 g0 vss {cwire*cscale}
Cg1 g1 vss {cwire*cscale}
Cg2 g2 vss {cwire*cscale}
Cg3 g3 vss {cwire*cscale}
Cg4 g4 vss {cwire*cscale}
Cg5 g5 vss {cwire*cscale}
Cg6 g6 vss {cwire*cscale}
Cg7 g7 vss {cwire*cscale}
Cg8 g8 vss {cwire*cscale}
Ch0 h0 vss {cwire*cscale}
Ch1 h1 vss {cwire*cscale}
Ch2 h2 vss {cwire*cscale}
.ends

* Output of one polarity: set while a selection of its own taps passes a high tap, reset while
* the same selection of the other polarity's taps does, and held in between
* In steady state the selection that holds the later tap moves the latch alone (the even one at
* even coarse codes, the odd one at odd codes), because a hold line stands in for the other
* selection in one set stack and one reset stack. A lone pulse then keeps its whole width instead
* of the overlap of two taps. For a while after a step of c3 both hold lines are off, and both
* selections must agree, as the leapfrog needs. Only rising taps move the latch, through parallel
* devices only, so a code step that moves one selection while an edge runs between taps can delay
* or hasten that edge but never reverse the output.
.subckt dly_latch setae setbe resa resb holde holdeb holdo holdob out vdd vss
Npa1 u1 setae vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; 4 fins: both stacks split so that either selection may come last
Nph1 u1 holdob vdd vdd pmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: stands in for the even selection while the odd one holds
Npb1 x setbe u1 vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; as Npa1
Npb2 u2 setbe vdd vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; as Npa1
Nph2 u2 holdeb vdd vdd pmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: stands in for the odd selection while the even one holds
Npa2 x setae u2 vdd pmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; as Npa1
Nna1 d1 resa vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; as Npa1
Nnh1 d1 holdo vss vss nmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; as Nph1
Nnb1 x resb d1 vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; as Npa1
Nnb2 d2 resb vss vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; as Npa1
Nnh2 d2 holde vss vss nmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; as Nph2
Nna2 x resa d2 vss nmos_lvt nfin=4 l=21n asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} ; as Npa1
Nyp y x vdd vdd pmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: a narrow pulse at the latch still drives the output stage fully
Nyn y x vss vss nmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; as Nyp
Nkp1 x y k1 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin, stacked: holds the level between set and reset
Nkp2 k1 y vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; as Nkp1
Nkn1 x y k2 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; as Nkp1
Nkn2 k2 y vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; as Nkp1
Nop out y vdd vdd pmos_lvt nfin=6 l=21n asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; 6 fins: drives both samplers' input pairs
Non out y vss vss nmos_lvt nfin=6 l=21n asej={junction_area(6)} adej={junction_area(6)} psej={junction_perimeter(6)} pdej={junction_perimeter(6)} ; as Nop
Cx x vss {cwire*cscale}
Cy y vss {cwire*cscale}
.ends

.subckt dly_turn in out vdd vss
Np out in vdd vdd pmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: a reset follows a set of the other latch within a gate delay
Nn out in vss vss nmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; as the PMOS
.ends

.subckt dly_inv1 in out vdd vss
Np out in vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nn out in vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
.ends

* Enables of an even tap from the three literals of its code pair
* The tap's own enable rises fast and falls slowly, so that a selection that moves holds its
* old tap until the new one is on. The copy for the odd enables falls fast and rises slowly, so
* that an odd enable that must stay off never sees both inputs of one of its terms high at once.
.subckt dly_evenline a b c out slow vdd vss
Nna m a x1 vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: the new enable comes on within 15 ps
Nnb x1 b x2 vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; as Nna
Nnc x2 c vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; as Nna
Npa m a vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Npb m b vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Npc m c vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nop out m vdd vdd pmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: rises in about 10 ps
Non1 out m x3 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin, stacked: falls in about 100 ps
Non2 x3 m vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; as Non1
Nsp1 slow m x4 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin, stacked: rises late
Nsp2 x4 m vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; as Nsp1
Nsn slow m vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: falls early
Chold out vss {2f*cscale} ; 2 fF: sets the slow fall
Cslow slow vss {0.5f*cscale} ; 0.5 fF: sets the late rise
Cx1 x1 vss {cwire*cscale}
Cx2 x2 vss {cwire*cscale}
Cx3 x3 vss {cwire*cscale}
Cx4 x4 vss {cwire*cscale}
Cm m vss {cwire*cscale}
.ends

* Late-rising copies of c3 and its complement for the odd enables
.subckt dly_bitline in out outb vdd vss
Nip m in vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nin m in vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nop1 out m x1 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin, stacked: rises late
Nop2 x1 m vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; as Nop1
Non out m vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: falls early
Nbp1 outb in x2 vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin, stacked: rises late
Nbp2 x2 in vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; as Nbp1
Nbn outb in vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: falls early
Cout out vss {0.5f*cscale} ; 0.5 fF: sets the late rise
Coutb outb vss {0.5f*cscale} ; as Cout
Cx1 x1 vss {cwire*cscale}
Cx2 x2 vss {cwire*cscale}
Cm m vss {cwire*cscale}
.ends

* Enable of an odd tap: a and not c, or b and c
* When the even enables move, this enable loses one term before the other arrives; it falls
* slowly enough to ride that gap out with its tap still passed.
.subckt dly_oddline a b c cb out vdd vss
Nna m a x1 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nncb x1 cb vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nnb m b x2 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nnc x2 c vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Npa y a vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Npcb y cb vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Npb m b y vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Npc m c y vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nop out m vdd vdd pmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: rises in about 15 ps
Non1 out m x3 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin, stacked: falls in about 100 ps
Non2 x3 m vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; as Non1
Chold out vss {2f*cscale} ; 2 fF: sets the slow fall
Cx1 x1 vss {cwire*cscale}
Cx2 x2 vss {cwire*cscale}
Cx3 x3 vss {cwire*cscale}
Cy y vss {cwire*cscale}
Cm m vss {cwire*cscale}
.ends

* Tap enables and the latches' hold lines from the upper four code bits
* e<m> enables even tap 2m, used at codes 2m and 2m+1; o<m> enables odd tap 2m-1, used at codes
* 2m-1 and 2m. A code step moves one selection by two taps, and the other must hold still;
* the filters keep what the other bits do in the few ps of a step from reaching the taps.
.subckt dly_decode c3 c4 c5 c6 e0 e1 e2 e3 e4 e5 e6 e7 o0 o1 o2 o3 o4 o5 o6 o7 o8 he heb ho hob vdd vss
Xc4 c4 c4b vdd vss dly_inv1
Xc5 c5 c5b vdd vss dly_inv1
Xc6 c6 c6b vdd vss dly_inv1
Xc3 c3 c3s c3bs vdd vss dly_bitline
Xe0 c4b c5b c6b e0 s0 vdd vss dly_evenline
Xe1 c4 c5b c6b e1 s1 vdd vss dly_evenline
Xe2 c4b c5 c6b e2 s2 vdd vss dly_evenline
Xe3 c4 c5 c6b e3 s3 vdd vss dly_evenline
Xe4 c4b c5b c6 e4 s4 vdd vss dly_evenline
Xe5 c4 c5b c6 e5 s5 vdd vss dly_evenline
Xe6 c4b c5 c6 e6 s6 vdd vss dly_evenline
Xe7 c4 c5 c6 e7 s7 vdd vss dly_evenline
Xo0 s0 vss c3s c3bs o0 vdd vss dly_oddline
Xo1 s1 s0 c3s c3bs o1 vdd vss dly_oddline
Xo2 s2 s1 c3s c3bs o2 vdd vss dly_oddline
Xo3 s3 s2 c3s c3bs o3 vdd vss dly_oddline
Xo4 s4 s3 c3s c3bs o4 vdd vss dly_oddline
Xo5 s5 s4 c3s c3bs o5 vdd vss dly_oddline
Xo6 s6 s5 c3s c3bs o6 vdd vss dly_oddline
Xo7 s7 s6 c3s c3bs o7 vdd vss dly_oddline
Xo8 vss s7 c3s c3bs o8 vdd vss dly_oddline
Xhold c3 he heb ho hob vdd vss dly_hold
Cc4b c4b vss {cwire*cscale}
Cc5b c5b vss {cwire*cscale}
Cc6b c6b vss {cwire*cscale}
.ends

* Hold lines of the latches from c3
* The even pair (he, heb) is on at even coarse codes and the odd pair (ho, hob) at odd ones. A
* pair goes off within three gate delays of a c3 edge, before a new enable can pass its tap, and
* comes on only once the moving selection has let go of its old tap, because a selection that
* passes two taps alone could set and reset a latch at once. The slow edge is a stacked NMOS
* discharging a plate, as in the enable lines, so that it follows their fall over the corners.
.subckt dly_hold c3 he heb ho hob vdd vss
Nbp c3b c3 vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nbn c3b c3 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nep re c3b vdd vdd pmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; 3 fins: rises early
Nen1 re c3b x1 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin, stacked: falls late
Nen2 x1 c3b vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; as Nen1
Nop ro c3 vdd vdd pmos_lvt nfin=3 l=21n asej={junction_area(3)} adej={junction_area(3)} psej={junction_perimeter(3)} pdej={junction_perimeter(3)} ; as Nep
Non1 ro c3 x2 vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; as Nen1
Non2 x2 c3 vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; as Nen1
Nhep he re vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: switches late on the slow edge
Nhen he re vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: falls early
Nhec he c3 vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: takes he down on the c3 edge itself, ahead of the new even enable
Nbep heb he vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; 2 fins: rises early
Nben heb he vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; 1 fin: static control
Nhop ho ro vdd vdd pmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; as Nhep
Nhon ho ro vss vss nmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; as Nhen
Nbop hob ho vdd vdd pmos_lvt nfin=2 l=21n asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} ; as Nbep
Nbon hob ho vss vss nmos_lvt nfin=1 l=21n asej={junction_area(1)} adej={junction_area(1)} psej={junction_perimeter(1)} pdej={junction_perimeter(1)} ; as Nben
Cre re vss {6f*cscale} ; 6 fF: holds the pair off until the old enable is below 0.2 V
Cro ro vss {7f*cscale} ; 7 fF: the odd enables fall later than the even ones
Cc3b c3b vss {cwire*cscale}
Cx1 x1 vss {cwire*cscale}
Cx2 x2 vss {cwire*cscale}
Che he vss {cwire*cscale}
Cheb heb vss {cwire*cscale}
Cho ho vss {cwire*cscale}
Chob hob vss {cwire*cscale}
.ends

.subckt dly inp inn c0 c1 c2 c3 c4 c5 c6 outp outn vdd vss

* Tap enables and hold lines
Xdecode c3 c4 c5 c6 e0 e1 e2 e3 e4 e5 e6 e7 o0 o1 o2 o3 o4 o5 o6 o7 o8 he heb ho hob vdd vss dly_decode

* Chain from inp: fine stages, then a tap every two stages
Xinp inp ap vdd vss dly_inv
Xf1p ap f1p vdd vss dly_fine
Xf2p f1p f2p vdd vss dly_fine
Xf3p f2p f3p vdd vss dly_fine
Xf4p f3p k0p vdd vss dly_fine
Xu2ap f1p c2 vdd vss dly_load c=2.75f sw=7 ; 2.75 fF on each of two stages: four fine steps
Xu2bp f2p c2 vdd vss dly_load c=2.75f sw=7 ; as Xu2ap
Xu1p f3p c1 vdd vss dly_load c=2.75f sw=7 ; two fine steps
Xu0p k0p c0 vdd vss dly_load c=1.38f sw=4 ; one fine step
Xs0p k0p k2p vdd vss dly_segment
Xs1p k2p k4p vdd vss dly_segment
Xs2p k4p k6p vdd vss dly_segment
Xs3p k6p k8p vdd vss dly_segment
Xs4p k8p k10p vdd vss dly_segment
Xs5p k10p k12p vdd vss dly_segment
Xs6p k12p k14p vdd vss dly_segment
Xs7p k14p k16p vdd vss dly_segment
Xs8p k16p k18p vdd vss dly_segment
Xs9p k18p k20p vdd vss dly_segment
Xs10p k20p k22p vdd vss dly_segment
Xs11p k22p k24p vdd vss dly_segment
Xs12p k24p k26p vdd vss dly_segment
Xs13p k26p k28p vdd vss dly_segment
Xs14p k28p k30p vdd vss dly_segment
Xs15p k30p k32p vdd vss dly_segment
Xendp k32p kendp vdd vss dly_stage

* Chain from inn: fine stages, then a tap every two stages
Xinn inn an vdd vss dly_inv
Xf1n an f1n vdd vss dly_fine
Xf2n f1n f2n vdd vss dly_fine
Xf3n f2n f3n vdd vss dly_fine
Xf4n f3n k0n vdd vss dly_fine
Xu2an f1n c2 vdd vss dly_load c=2.75f sw=7 ; as chain p
Xu2bn f2n c2 vdd vss dly_load c=2.75f sw=7 ; as chain p
Xu1n f3n c1 vdd vss dly_load c=2.75f sw=7 ; as chain p
Xu0n k0n c0 vdd vss dly_load c=1.38f sw=4 ; as chain p
Xs0n k0n k2n vdd vss dly_segment
Xs1n k2n k4n vdd vss dly_segment
Xs2n k4n k6n vdd vss dly_segment
Xs3n k6n k8n vdd vss dly_segment
Xs4n k8n k10n vdd vss dly_segment
Xs5n k10n k12n vdd vss dly_segment
Xs6n k12n k14n vdd vss dly_segment
Xs7n k14n k16n vdd vss dly_segment
Xs8n k16n k18n vdd vss dly_segment
Xs9n k18n k20n vdd vss dly_segment
Xs10n k20n k22n vdd vss dly_segment
Xs11n k22n k24n vdd vss dly_segment
Xs12n k24n k26n vdd vss dly_segment
Xs13n k26n k28n vdd vss dly_segment
Xs14n k28n k30n vdd vss dly_segment
Xs15n k30n k32n vdd vss dly_segment
Xendn k32n kendn vdd vss dly_stage

* Taps of chain n: even ones to one selection, odd ones to the other
Xevenp k2n e0 k6n e1 k10n e2 k14n e3 k18n e4 k22n e5 k26n e6 k30n e7 vss vss evenp vdd vss dly_select
Xoddp k0n o0 k4n o1 k8n o2 k12n o3 k16n o4 k20n o5 k24n o6 k28n o7 k32n o8 oddp vdd vss dly_select

* Taps of chain p: even ones to one selection, odd ones to the other
Xevenn k2p e0 k6p e1 k10p e2 k14p e3 k18p e4 k22p e5 k26p e6 k30p e7 vss vss evenn vdd vss dly_select
Xoddn k0p o0 k4p o1 k8p o2 k12p o3 k16p o4 k20p o5 k24p o6 k28p o7 k32p o8 oddn vdd vss dly_select

* Outputs
Xteven evenp evenpb vdd vss dly_turn
Xtodd oddp oddpb vdd vss dly_turn
Xtevenn evenn evennb vdd vss dly_turn
Xtoddn oddn oddnb vdd vss dly_turn
Xlatchp evenp oddp evennb oddnb he heb ho hob outp vdd vss dly_latch
Xlatchn evenn oddn evenpb oddpb he heb ho hob outn vdd vss dly_latch

* Wire loads
Cap ap vss {cwire*cscale}
Cf1p f1p vss {cwire*cscale}
Cf2p f2p vss {cwire*cscale}
Cf3p f3p vss {cwire*cscale}
Ck0p k0p vss {cwire*cscale}
Ck2p k2p vss {cwire*cscale}
Ck4p k4p vss {cwire*cscale}
Ck6p k6p vss {cwire*cscale}
Ck8p k8p vss {cwire*cscale}
Ck10p k10p vss {cwire*cscale}
Ck12p k12p vss {cwire*cscale}
Ck14p k14p vss {cwire*cscale}
Ck16p k16p vss {cwire*cscale}
Ck18p k18p vss {cwire*cscale}
Ck20p k20p vss {cwire*cscale}
Ck22p k22p vss {cwire*cscale}
Ck24p k24p vss {cwire*cscale}
Ck26p k26p vss {cwire*cscale}
Ck28p k28p vss {cwire*cscale}
Ck30p k30p vss {cwire*cscale}
Ck32p k32p vss {cwire*cscale}
Ckendp kendp vss {cwire*cscale}
Can an vss {cwire*cscale}
Cf1n f1n vss {cwire*cscale}
Cf2n f2n vss {cwire*cscale}
Cf3n f3n vss {cwire*cscale}
Ck0n k0n vss {cwire*cscale}
Ck2n k2n vss {cwire*cscale}
Ck4n k4n vss {cwire*cscale}
Ck6n k6n vss {cwire*cscale}
Ck8n k8n vss {cwire*cscale}
Ck10n k10n vss {cwire*cscale}
Ck12n k12n vss {cwire*cscale}
Ck14n k14n vss {cwire*cscale}
Ck16n k16n vss {cwire*cscale}
Ck18n k18n vss {cwire*cscale}
Ck20n k20n vss {cwire*cscale}
Ck22n k22n vss {cwire*cscale}
Ck24n k24n vss {cwire*cscale}
Ck26n k26n vss {cwire*cscale}
Ck28n k28n vss {cwire*cscale}
Ck30n k30n vss {cwire*cscale}
Ck32n k32n vss {cwire*cscale}
Ckendn kendn vss {cwire*cscale}
Cevenp evenp vss {cwire*cscale}
Coddp oddp vss {cwire*cscale}
Cevenn evenn vss {cwire*cscale}
Coddn oddn vss {cwire*cscale}
Cevenpb evenpb vss {cwire*cscale}
Coddpb oddpb vss {cwire*cscale}
Cevennb evennb vss {cwire*cscale}
Coddnb oddnb vss {cwire*cscale}
.ends
