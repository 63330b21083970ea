Path run read the strobe before it settled
==========================================

The first ``model_short`` run missed the short hop's residual skew at ss_cold, with 0.1159 UI against
0.1 (``signoff sim signoff/ranzel.toml model_short`` at every corner, run folder
``build/signoff/short-model-first``, model on the schematic's block runs, 20 skew seeds). At that corner
the model gave the strobe a duty-cycle error of -14.0 ps, more than the clock buffer's trim can take
out, so every seed left its worst bit 7 to 9 ps from the centre of one sampler's eye.

The figure came from the path run, which times the data and strobe paths from the pads after a 3-UI
pause and a one-bit landmark pulse. With the wire loads doubled the strobe path had grown, and the run
ended two or three crossings of each sense after the strobe's landmark reached the clock pins. Those
crossings were the first after the pause, and the pause moves the strobe path's delay through ``sdly``
and ``clkbuf`` for about four strobe cycles. At ss_hot on the short hop, in a longer scratch run
that is not kept, the rising clk came 469.3, 484.6, 489.1 and 490.4 ps after its pad crossings and
settled at 490.8 ps, and the falling one went from 499.1 ps down to 494.2 ps. The falling edge at
ss_cold had been read from two crossings, 420.5 and 434.6 ps.

The same run showed a second fault at ss_hot. On the short hop at slew code 1 the lone landmark pulse
reached the pads 44 ps wide after the pause. It vanished in the data path at code 64 and at the last taps
of ``dly``, so those delays were paired two crossings late. The deskew table then held a step of
82.0 ps at code 112, the data and strobe delays were 2 UI too long, and the data path showed -10.3 ps
of pulse-width distortion. The residual skew at ss_hot still passed, at 0.0516 UI, because a slip of
2 UI leaves every phase where it was.

The landmark pulse is now two bits wide. The data and strobe delays are read from the ninth crossing
after it on, with at least two crossings of each sense, or the run fails. The run lasts 1.45 times the
strobe delay cell's delay and 12.5 UI past the landmark, so that enough settled crossings of the strobe
come through. At ss_hot the read then lies within 0.5 ps of the settled delays, the deskew table's
largest step is 3.50 ps and the pulse-width distortion 0.17 ps. Rerun on the same cells (run folder
``build/signoff/short-model-headclk``), the bench met the row at every corner with 0.0544 to 0.0661 UI,
and its path run took 157 CPU s at tt in place of 122 s. The runs are in ``runs/model_short.txt``.

The long line had the same unsettled read. With doubled wire loads (the first run of ``make wireload-leg FACTOR=2``, on the cells of commit d7c2434, whose run folder the later legs replaced) the ``model`` bench at ss_cold gave the strobe -14.2 ps of
duty-cycle error, and 12 of its 20 trainings found no deskew eye. After the fix, and on the present cells,
all 20 trained there and left at most 0.0846 UI (``runs/model_corners.txt``). The long line's figures
therefore move with the fix as well.
