Amplifier gain at a 0.30 V input common mode
============================================

The first amplifier had 16 units of 2 fins in each side of the first pair,
loads of 2 kohm on a 400 ohm tail, and a second pair of 2-fin units. The
``rxfe`` bench at tt gave 22 dB at a 0.35 V input common mode but only
10.8 dB at 0.30 V. The first tail then sits at about 40 mV, the first stage
current falls, its output common mode rises by 2.5 times the input step, and
the second pair is pushed into the linear region.

The first pair now has 32 units of 2 fins a side, so each fin carries about
2 uA and needs less gate voltage. The first loads (1.8 kohm on 540 ohm) move
the stage output by only 1.7 times the input step, and the second pair uses
1-fin units, whose higher gate voltage keeps their sources low. The gain over
0.30 to 0.40 V is now at least 14.6 dB at every corner.
