* Ranzel project parameters

* Estimated wire loads
* wireload is set by spice/wireload_N.inc ahead of this file: 1 is the first estimate, 0.15 fF on a
* net inside a block and 0.2 fF/um on the 25 um of upper metal that a clock line runs per slice; the
* layout step signs off at 2, since nothing analog is drawn on this kit.
.param cwire={0.15f*wireload}
.param cline={5f*wireload}

* Junction areas and perimeters per fin
* The kit's model cards leave them at zero, and a drain then has overlap capacitance only. Each fin
* gets a source or drain region one fin pitch (27 nm) wide and one poly pitch less the gate length
* (54 nm - 21 nm) long, after the kit's design rules. The perimeter counts both sides along the fin
* and the outer edge, never the gate edge. Totals for the device, as the model expects.
.param finpitch=27n sdlength=33n
.func junction_area(fins) {fins*finpitch*sdlength}
.func junction_perimeter(fins) {fins*(2*sdlength+finpitch)}
