Divider reset hold in the lane
==============================

The bring-up holds the divider in reset for 16 strobe cycles after the gate opens. The first lane
opened the gate at 0.3 ns and released the reset 17 strobe periods later, at 2.96 ns. The strobe
reaches the receiver pads only after the far die's driver and the 10 cm line, with its first crossing
at 0.72 ns at tt, so about 14 strobe cycles passed the gate before the release. A sequencer opens the
gate only once the strobe is present, so the lane held the divider for less than the bring-up gives it.

The lane now opens the gate at 1.0 ns and releases the reset 16 strobe cycles later, and it fails when
fewer than two strobe crossings reach the pads before the gate opens. The divider's own synchroniser
moves the release to a low phase, and rdclk's first edge follows 0.88 ns after the release at tt.
That first group is stale: compared from it, the lane at tt on the committed cells read 3 errors in
144 bits, and none in 128 from the next group on. The lane therefore compares from rdclk's second edge
after the release. It runs 14.68 ns (188 bits), which leaves room for 16 groups of 8 bits when rdclk
starts up to 1.15 ns after the release; the slow corners, where it starts later, were not run with
this timing.
