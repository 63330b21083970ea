Sampler windows across a crossing
=================================

The logic testbench first returned bit floor(x / UI) for a sampler whose phase lay in its eye window, with
the window start taken modulo a UI as the tables give it. Training on 25 generated tables with eye starts
spread over the whole UI, outside the bench's fixed cases, ended with lanes that no slip could align in 6
runs and with lanes apart in the word in one more. Where a window ran past the next crossing, or one
sampler's window started near 0 and the other's near a UI, a bit's two samplers returned bits one place
out of order. Each sampler's bits alone still formed PRBS7, so the checker saw no error, but the lane's
word did not.

The testbench now gives each sampler the bit whose own window, counted from that bit's crossing, holds
the phase, and takes the falling-edge window as the copy nearest the rising-edge one. On the same 25
tables every run then aligned. Four runs still left a bit 0.101 to 0.115 UI from its centre, because
those tables give a bit's two samplers eye widths up to 13 ps apart, which one trim for all bits cannot
take out. The harness test with a rising window at 0.98 UI and a falling one at 0.002 UI covers the
fix. The model's windows are of this kind, since it moves each window earlier by the sampler's lag and
folds the start into a UI.
