* Ranzel project parameters
.param cwire=0.15f

* Junction areas and perimeters per fin
* The kit's model cards leave them at zero, and a drain then has overlap capacitance only. Each fin
* gets a source or drain region one fin pitch (27 nm) wide and one poly pitch less the gate length
* (54 nm - 21 nm) long, after the kit's design rules. The perimeter counts both sides along the fin
* and the outer edge, never the gate edge. Totals for the device, as the model expects.
.param finpitch=27n sdlength=33n
.func junction_area(fins) {fins*finpitch*sdlength}
.func junction_perimeter(fins) {fins*(2*sdlength+finpitch)}
