Delay composition across fixed stages
=====================================

The model takes the strobe delay at every code from two runs at complementary codes (32 in the path run,
31 alone), adding up each switched group's delay with its loads on and off. Once ``sdly`` put an unloaded
stage between its runs of groups, that sum missed the unloaded stage's own change: a loaded group ahead of
it hands it a slower edge, and the stage takes longer. Against the cell run alone at each code, at tt, the
composed delay was 6.7 ps short at code 63 and 5 ps off at code 31.

Each group now runs from its input to the next group's input, so a fixed stage counts with the group that
drives it. The same check, with both codes run alone, then agreed within 0.5 ps at codes 0, 21, 31 and
63. The deskew cell's fine
section is measured the same way, one stage past its last loaded node, and in a run of its own devices
copied with their parameters; an early version dropped the parameters of the load instances, which took
the fine range from 6.9 ps down to 4.1 ps at tt against the whole cell.

The deskew composition also needs each tap multiplexer's delay from the position of the selected input: a
development version of the cell passed tap 0 of a multiplexer 6 to 8 ps faster than tap 4 at tt, through
the positions of its gates. With that delay from a run of one multiplexer, the composed deskew delay agreed
with runs of the whole cell within 1.1 ps at codes 0, 65, 66, 71 and 127 against code 64, and on a later
version of the cell within 0.3 ps at codes 0, 71 and 127, all at tt. These checks were
made once, outside the bench, on development versions of both cells; the model bench does not repeat them.
