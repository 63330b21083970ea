Reference diode out of headroom at ss_hot
=========================================

The first ``bias`` took the 100 µA reference in a 4-fin pmos_lvt diode. At ss_hot that diode needs
0.674 V of source-gate voltage, more than the 0.665 V supply, so the bench's current source pulled
``iref`` to -9 mV. The ``driver`` bench still passed, because the driver re-biases its tail from a
quarter copy of the diode, but the reference itself was not in saturation and a real current source
would have run out of compliance.

The diode now has 16 fins, which carry the reference at about 6 µA a fin and leave ``iref`` at 0.27 V
at ss_hot. The driver's quarter copy grew from 1 to 4 fins to keep its ratio, and the PMOS copy into
the NMOS diode grew from 6 to 22 fins. The figures come from an operating point of the diode and copy at
each corner, a scratch run on the schematic that is not kept in the repository. The ``driver`` bench (``make blocks``) was run again at every corner after the change and still meets its rows.
