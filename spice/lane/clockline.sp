* Clock line across the nine slices
* One RC section per slice, 25 um at about 1 ohm and 0.2 fF per um on a 0.5 um wide upper metal,
* so cline (spice/ranzel.inc) is 5 fF at the first estimate of wire loads.
* cfar is the clock-pin charge of the slices whose blocks are not simulated, over vdd.
* tap is the slice next to the strobe buffer (D3); the other slices hang at far.
.subckt clockline near tap far vss cfar=1f
R1 near tap {25*rscale}
C1 tap vss {cline*cscale}
R2 tap s2 {25*rscale}
C2 s2 vss {cline*cscale}
R3 s2 s3 {25*rscale}
C3 s3 vss {cline*cscale}
R4 s3 s4 {25*rscale}
C4 s4 vss {cline*cscale}
R5 s4 s5 {25*rscale}
C5 s5 vss {cline*cscale}
R6 s5 s6 {25*rscale}
C6 s6 vss {cline*cscale}
R7 s6 s7 {25*rscale}
C7 s7 vss {cline*cscale}
R8 s7 s8 {25*rscale}
C8 s8 vss {cline*cscale}
R9 s8 far {25*rscale}
C9 far vss {cline*cscale}
Cfar far vss {cfar}
.ends
