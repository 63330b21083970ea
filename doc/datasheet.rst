Ranzel datasheet
================

Ranzel receives eight low-swing differential data bits and a forwarded strobe at 12.8 Gb/s each, on
ASAP7 FinFETs at 0.7 V. The far die drives each pair with a slew-controlled current-mode driver that has
no source termination. This die terminates each pair with a split 100 Ω termination, amplifies it in two
resistively loaded stages, converts it to CMOS levels, delays it in a deskew line and samples it on both
edges of the 6.4 GHz strobe. A flop tree deserialises each bit to 8 bits at 1.6 GHz, and the logic's 2:1
stage (not built yet) delivers the 128-bit word at 800 MHz.

Every figure here comes from the schematic (hand-written ngspice netlists on the kit's predictive models,
with ideal resistors and capacitors that follow the corners' spread), never from an extracted layout,
because no layout exists yet. Each table names the run that made it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors
     - Capacitors
   * - tt
     - typical
     - 0.700 V
     - 25 °C
     - nominal
     - nominal
   * - ss_hot
     - slow
     - 0.665 V
     - 100 °C
     - +20 %
     - +10 %
   * - ss_cold
     - slow
     - 0.665 V
     - -30 °C
     - -20 %
     - +10 %
   * - ff_cold
     - fast
     - 0.735 V
     - -30 °C
     - -20 %
     - -10 %
   * - ff_hot
     - fast
     - 0.735 V
     - 100 °C
     - +20 %
     - -10 %

Every local net carries 0.15 fF of wire (``cwire`` in ``spice/ranzel.inc``). The bench supplies the 100 µA
reference current into ``bias`` on each die and the 6.4 GHz strobe source clock. Junction capacitances
follow the BSIM-CMG defaults for each device's fin count, since the netlists give no junction areas.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Function
   * - ``bias``
     - iref vbp vbn vdd vss
     - Takes the 100 µA reference in a 16-fin pmos_lvt diode (vbp) and copies it into an nmos_lvt
       diode (vbn).
   * - ``predrv``
     - d en s0 s1 s2 gp gn vdd vss
     - Drives the driver's PMOS gates rail to rail. The slew code s2..s0 adds 1C, 2C and 4C to the gate
       that turns its switch off, so the pair never turns off together. en low puts both gates high.
   * - ``drv``
     - gp gn vbp en padp padn vdd vss
     - PMOS tail of 2.5 mA steered by a PMOS pair, NMOS sinks of 1.25 mA each under common-mode
       feedback to vdd/2. No source termination. en low turns tail and sinks off.
   * - ``rxterm``
     - padp padn ct en vdd vss
     - Two 50 Ω legs to a centre tap through transmission gates, the tap decoupled by 1 pF.
   * - ``rxamp``
     - inp inn outp outn vbn vdd vss
     - Two resistively loaded stages with SLVT input pairs of parallel units on resistor tails. vbn is
       not connected, because the resistor tails hold the output common mode over the resistor spread.
   * - ``c2c``
     - inp inn outp outn vdd vss
     - Converts the amplifier output to complementary CMOS levels.
   * - ``dly``
     - inp inn c0 .. c6 outp outn vdd vss
     - Pseudo-differential inverter chains with switched capacitor loads. The top three code bits drive
       seven equal thermometer units and the low four are binary.
   * - ``stbgate``
     - inp inn en outp outn alive vdd vss
     - Samples en on the strobe's low phase through two flops, so the gate never cuts a pulse. alive is
       the ungated strobe divided by 64.
   * - ``clkbuf``
     - inp inn clk clkb vdd vss
     - Drives the 16 sampler clock pins across the nine slices.
   * - ``clkdiv``
     - clk clkb rst c2 c2b c4 c4b c8 vdd vss
     - Divides by 2, 4 and 8. rst is asserted asynchronously and released through two flops on falling
       clk edges. c8 is rdclk.
   * - ``sampler``
     - dp dn clk q qb vdd vss
     - StrongARM latch with an SR latch behind it.
   * - ``deser``
     - qe qo clk clkb c2 c2b c4 c4b d0 .. d7 vdd vss
     - Retimes the odd bit and splits both streams in two 1:2 stages. d0..d7 change on rising c4 and
       rdclk toggles on falling c4, so the logic takes them half a c4 period after they change.

Driver
------

Run: ``make blocks`` (bench ``driver``, recorded in ``runs/blocks.txt``), transistors (schematic). The load
is 100 Ω between the pads with 150 fF on each pad, and the data comes through 50 Ω and two inverters.
Swing and common mode are printed at all eight slew codes, and the table gives their range.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing (mVppd)
     - Common mode (V)
     - Edge, code 0 (ps)
     - Edge, code 7 (ps)
     - Tail minimum (V)
     - CM ripple, PRBS7 (mV)
     - Power (mW)
   * - tt
     - 245.1 to 246.1
     - 0.349 to 0.350
     - 14.4
     - 80.9
     - 0.443
     - 37.7
     - 1.92
   * - ss_hot
     - 227.2 to 229.0
     - 0.334 to 0.337
     - 18.5
     - 198.2
     - 0.437
     - 34.1
     - 1.72
   * - ss_cold
     - 218.7 to 220.0
     - 0.336 to 0.339
     - 13.2
     - 96.9
     - 0.438
     - 39.1
     - 1.62
   * - ff_cold
     - 259.2 to 260.4
     - 0.363 to 0.364
     - 13.1
     - 39.3
     - 0.465
     - 57.7
     - 2.14
   * - ff_hot
     - 284.1 to 284.7
     - 0.360
     - 16.2
     - 77.1
     - 0.451
     - 31.3
     - 2.37

The specification asks for an edge of 22 ps or less at the fastest code, 35 ps or more at the slowest, a
swing of 200 to 300 mVppd and a common mode of 0.30 to 0.40 V, at every corner, and every corner meets
them. Note that code 7 gives edges longer than a UI at the slow corners, so the short-hop lane uses code 3.

The common-mode loop was checked on the bench load and on both channels terminated by ``rxterm`` (bench
``driver_cm``, same run). The smallest phase margin is 62 degrees (long channel, ff_cold), and the largest
overshoot after a 100 µA common-mode step is 22 % (long channel, ss_hot), with settling in 4.7 to 17.7 ns.

Receiver front end
------------------

Run: ``make blocks`` (bench ``rxfe``), transistors (schematic). Gain and bandwidth are the worst of input
common modes of 0.30 V, vdd/2 and 0.40 V, with ``c2c`` as the load. Duty-cycle error and data-dependent
jitter are measured at the ``c2c`` output with a 100 mVppd PRBS7 at 12.8 Gb/s and the pads at vdd/2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Termination (Ω)
     - Switch (Ω)
     - Gain (dB)
     - Bandwidth (GHz)
     - Duty error (ps)
     - DDJ (ps)
     - Power (mW)
   * - tt
     - 101.6
     - 0.84
     - 17.0
     - 39.3
     - 0.12
     - 0.12
     - 0.25
   * - ss_hot
     - 122.3
     - 1.29
     - 16.7
     - 37.3
     - 0.05
     - 0.05
     - 0.19
   * - ss_cold
     - 82.1
     - 1.18
     - 14.6
     - 61.5
     - 0.96
     - 0.96
     - 0.22
   * - ff_cold
     - 81.1
     - 0.56
     - 14.8
     - 42.1
     - 0.16
     - 0.16
     - 0.34
   * - ff_hot
     - 121.3
     - 0.65
     - 18.3
     - 29.4
     - 0.25
     - 0.25
     - 0.27

The termination follows the ±20 % resistor spread. The switch stays under 1.5 Ω (3 % of a leg) at every
corner. Away from vdd/2 the duty error grows, up to 4.8 ps at ss_cold with a 0.40 V input common mode.
That figure comes from a scratch run of the same circuit that is not kept in the repository.

Deskew delay line
-----------------

Run: ``make blocks`` (bench ``deskew``), transistors (schematic). The line is driven by ``c2c`` and loaded by
two samplers. The delay is the mean of the rising and the falling edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step (ps)
     - Smallest step (ps)
     - Range (ps)
     - Delay at code 0 (ps)
     - Pulses lost at thermometer steps
   * - tt
     - 3.90
     - 0.89
     - 266.0
     - 157.8
     - 0
   * - ss_hot
     - 6.06
     - 1.28
     - 422.6
     - 214.7
     - 5
   * - ss_cold
     - 5.39
     - 1.06
     - 375.8
     - 188.6
     - 4
   * - ff_cold
     - 2.64
     - 0.41
     - 165.6
     - 120.7
     - 0
   * - ff_hot
     - 2.91
     - 0.71
     - 187.1
     - 136.4
     - 0

The range and the monotonic code meet the specification at every corner, and the range is at least 2 UI
(157 ps) at the fast corners. The largest step misses the specification's 5 ps at both slow corners, on the
steps onto the binary group, and the line loses strobe pulses there when a thermometer line switches on.
Both are open items in ``signoff/pending``.

Strobe clocking and capture
---------------------------

Run: ``make blocks`` (benches ``capture`` and ``clocking``), transistors (schematic). ``capture`` runs 128
PRBS7 bits at 12.8 Gb/s through two samplers and ``deser``, clocked through ``clkbuf``, the clock lines and
``clkdiv``. ``clocking`` opens the gate with the divider reset held and releases it 17 strobe cycles later.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors in 128 bits
     - Output change to rdclk edge (ps)
     - Sampler clock to q (ps)
     - Clock skew (ps)
     - Clock duty error (ps)
     - Runt pulses
   * - tt
     - 0
     - 241.1
     - 18.7
     - 0.38
     - 0.50
     - 0
   * - ss_hot
     - 0
     - 208.9
     - 25.6
     - 1.11
     - 1.34
     - 0
   * - ss_cold
     - 0
     - 218.0
     - 24.1
     - 0.16
     - 0.68
     - 0
   * - ff_cold
     - 0
     - 262.5
     - 13.6
     - 0.66
     - 0.75
     - 0
   * - ff_hot
     - 0
     - 257.4
     - 14.8
     - 0.56
     - 1.08
     - 0

The dividers divide correctly after the reset is released, and alive divides the ungated strobe by 64,
at every corner.

Lane
----

Run: ``make corners`` and ``make lane-short`` (benches ``lane_long`` and ``lane_short``, recorded in
``runs/``), transistors (schematic). D3 and the strobe run as transistors from the far die's predriver to
the deser outputs, through the channel's ladder, with D2 and D4 as current-mode bench sources with their own
PRBS7 on the coupled line. The other seven bits load every clock line with their clock-pin charge, measured
at the same corner. The strobe code comes from the bench's own runs of the pad-to-sampler delays, not from
the logic's training, which is not built, and D3's deskew code is 64. Each run simulates 197 bits and
compares 144 of them after bring-up, which proves no low error rate.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors
     - Bits compared
     - Pad eye (mVppd)
     - Pad eye (UI)
     - Energy (pJ/bit)
     - Strobe code
     - Phase, predicted (UI)
     - Phase, measured (UI)
   * - tt, long
     - 0
     - 144
     - 85.6
     - 0.73
     - 0.217
     - 59
     - 0.485
     - 0.439
   * - ss_hot, long
     - 12
     - 144
     - 81.7
     - 0.70
     - 0.191
     - 57
     - 0.536
     - 0.478
   * - ss_cold, long
     - 2
     - 144
     - 66.3
     - 0.70
     - 0.186
     - 58
     - 0.491
     - 0.463
   * - ff_cold, long
     - 0
     - 144
     - 77.7
     - 0.71
     - 0.247
     - 64
     - 0.481
     - 0.430
   * - ff_hot, long
     - 0
     - 144
     - 103.5
     - 0.72
     - 0.261
     - 62
     - 0.504
     - 0.458
   * - tt, short
     - 0
     - 144
     - 240.8
     - 0.79
     - 0.234
     - 59
     - 0.485
     - 0.419

The specification asks, on the long channel, for no errors over 127 PRBS7 bits at every corner, a pad eye
of at least 50 mVppd and 0.55 UI at the slow corner and at most 0.6 pJ per data bit at typical. The eye
and energy rows are met. The errors at the slow corners come from the delay line, which loses single-UI
pulses on one of its two chains there, so the sampler input sits at 0 V for part of a UI.

The energy counts the D3 driver and predriver, D3's receiver slice, and one eighth of the strobe's driver,
receiver slice, clock buffer, divider and clock lines and of both bias blocks. At tt that is 1.90 mW for
the D3 driver, 0.44 mW for the D3 slice and 3.53 mW for the strobe path and bias before sharing.

The predicted phase is the strobe path's delay less the data path's, from the bench's block runs. The
measured one is the mean phase of the sampler clock edges after the data crossings at the sampler input in
the lane. The two differ by 0.03 to 0.06 UI on the long channel. The block runs drive the pads from a bench
source with 35 ps edges rather than through the channel, which is one difference between the two, but the
cause has not been isolated.

Eye at the receiver pads and at the sampler input, long channel, tt (``make lane``):

.. image:: img/eye_long_tt.png

Channels
--------

Run: ``python3 -m channel.build`` (model, scikit-rf). Both channels are RLGC ladders with skin and dielectric
loss, a 1 nH bond wire and a 150 fF pad at each end of every conductor. The ngspice ladder's pulse response
agrees with an inverse FFT of the scikit-rf S21 within 0.1 % of the peak (``tests/test_channel.py``).

.. list-table::
   :header-rows: 1

   * - Figure at 6.4 GHz
     - Long channel
     - Short channel
   * - Differential insertion loss, D3
     - 8.00 dB
     - 2.00 dB
   * - Far-end crosstalk, D2 to D3
     - -29.96 dB
     - not modelled
   * - Far-end crosstalk, D3 to the strobe and the strobe to D4
     - -40.01 dB
     - not modelled

.. image:: img/channel_loss.png
