Cost of the capture bench's far slice
=====================================

The ``capture`` bench gained a second bit slice at the far end of the clock lines, so that the arrival of
d0..d7 against rdclk covers both ends of the c4 line. Its first version gave that slice PRBS data of its
own, centred on its own sampling edges, which lag D3's by 7 to 13 ps. The far slice's data edges then fell
between D3's, and the PRBS run at tt took 3976 time points and 17327 iterations against 3114 and 12978 for
D3 alone. Run side by side on the shared machine, its PRBS deck took 123 CPU seconds against 62 s for the
single-slice deck (``build/scratch/try`` and ``build/scratch/base``, schematic), and the whole bench took
143 CPU seconds at tt (``build/signoff/arrival-try-tt``).

The far slice now samples D3's data, up to 13 ps after the middle of the bit at ss_hot. Its samplers still
see settled full-swing data there, and it read every bit right at every corner. Its outputs change on c4
whatever the data, so the arrival figures do not depend on where it samples. The PRBS run then took 2824
time points and 12988 iterations, and 108 CPU seconds against 73 s for the single-slice deck side by side
(``build/scratch/new``). The phase run, which finds only D3's phases and pin charge, runs D3 alone as
before, because the far slice added 7 s to it and to the ``clocking`` bench, which calls it.

The bench took 90 to 130 CPU seconds a corner in ``make arrivals``, four runs at a time on a shared
machine (``runs/arrival.txt``), within the 180 s budget of a corner.
