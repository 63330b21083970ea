Ranzel datasheet
================

Ranzel receives eight low-swing differential data bits and a forwarded strobe at 12.8 Gb/s each, on
ASAP7 FinFETs at 0.7 V. The far die drives each pair with a slew-controlled current-mode driver that has
no source termination. This die terminates each pair with a split 100 Ω termination, amplifies it in two
resistively loaded stages, converts it to CMOS levels, delays it in a deskew line and samples it on both
edges of the 6.4 GHz strobe. The strobe has its own delay line ``sdly`` and a 6-bit duty-cycle trim in
``clkbuf``. A flop tree deserialises each bit to 8 bits at 1.6 GHz, and the logic under ``rtl/`` takes the
last 2:1 step to the 128-bit word at 800 MHz, brings the link up and trains it.

Every transistor figure here comes from the schematic (hand-written ngspice netlists on the kit's
predictive models, with ideal resistors and capacitors that follow the corners' spread), never from an
extracted layout, because no layout exists yet. Figures of the logic come from its RTL in Icarus. Each
table names the run that made it.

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

Every local net carries 0.3 fF of wire (``cwire`` in ``spice/ranzel.inc``), and each 25 µm section of the
six clock lines 10 fF (``cline``), twice the first estimate of 0.15 fF and 5 fF. Every figure here from a
run at another wire load says so. The bench supplies the 100 µA reference current into ``bias`` on each
die and the 6.4 GHz strobe source clock. Every transistor carries junction areas and perimeters from one
per-fin rule in ``spice/ranzel.inc``. Each fin has a source and a drain region one fin pitch of 27 nm wide
and 33 nm long, and the perimeter counts both sides along the fin and the outer edge.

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
     - gp gn vbp en reduced padp padn vdd vss
     - PMOS tail of 2.5 mA mirrored from the reference diode on vbp and steered by a PMOS pair, NMOS
       sinks of 1.25 mA each under common-mode feedback to vdd/2. No source termination. reduced high
       turns off half of the tail and of each sink for the termination-off mode. en low turns tail and
       sinks off.
   * - ``rxterm``
     - padp padn ct en weak vdd vss
     - Two 50 Ω legs to a centre tap through transmission gates, the tap decoupled by 1 pF (en high).
       With en low and weak high, two 100 Ω weak legs carry the DC load of the termination-off mode.
   * - ``rxamp``
     - inp inn outp outn vdd vss
     - Two resistively loaded stages with SLVT input pairs on resistor tails, one device a side (64 fins
       in the first pair, 8 in the second). The resistor tails hold the output common mode over the
       resistor spread, so there is no bias input.
   * - ``c2c``
     - inp inn outp outn vdd vss
     - Converts the amplifier output to complementary CMOS levels.
   * - ``dly``
     - inp inn c0 .. c6 outp outn vdd vss
     - Data delay of coarse taps and a fine section, one pseudo-differential chain from each input.
       Each chain has four fine stages with switched loads, then 32 coarse stages tapped every two stages.
       c2..c0 add up to seven fine steps, which together span about one tap. c6..c3 select two
       neighbouring taps, one through the multiplexer of the even taps and one through that of the odd
       taps. An output latch follows the later of the two, so a code step moves one selection while the
       other holds its tap. In steady state a hold line from c3 lets the later selection move the latch
       alone, and for about 0.25 ns after a step of c3 (ss_hot) both selections must agree.
   * - ``stbgate``
     - inp inn en outp outn alive vdd vss
     - Samples en on the strobe's low phase through two flops, so the gate never cuts a pulse. Each phase
       passes through a clocked inverter, and the two share one enable device at each rail. alive is the
       ungated strobe divided by 64.
   * - ``sdly``
     - inp inn c0 .. c5 outp outn vdd vss
     - Strobe delay. Two 32-fin SLVT inverter chains of 32 loaded stages. c5 to c1 switch runs of 16, 8,
       4, 2 and 1 stages at two load units and c0 one stage at one unit, about 15.9 fF in all a stage.
   * - ``clkbuf``
     - inp inn t0 .. t5 clk clkb vdd vss
     - Drives the 16 sampler clock pins across the nine slices. The trim t5..t0 switches binary loads on
       the outputs of clk's first three stages, half of each bit's load on the third, and their
       complement on clkb's. It moves the rising clk edge against the rising clkb edge by about 0.89 ps a
       code at ss_hot and 0.36 ps at ff_cold. Code 32 is the nominal zero. Its last stage drives each line
       with 120 n and 134 p fins. The trim had four bits (t0 to t3, nominal code 8) until it was widened
       (``doc/failures/clkbuf-trim-range.rst``).
   * - ``clkdiv``
     - clk clkb rst c2 c2b c4 c4b c8 vdd vss
     - Divides by 2, 4 and 8. rst is asserted asynchronously and released through two flops on falling
       clk edges. c8 is rdclk. c2, c2b, c4 and c4b leave through line drivers of 32 n and 40 p fins.
   * - ``sampler``
     - dp dn clk q qb vdd vss
     - StrongARM latch with an SR latch behind it.
   * - ``deser``
     - qe qo clk clkb c2 c2b c4 c4b d0 .. d7 vdd vss
     - Passes the odd bit through a latch that is open while clk is high, so that it changes with the even
       bit, and splits both streams in two 1:2 stages. d0..d7 change on rising c4 and rdclk toggles on
       falling c4, so the logic takes them half a c4 period after they change.

Driver
------

The tail takes its gate from the 16-fin reference diode in ``bias`` (vbp) through a transmission gate that
carries no DC, so the tail and that diode run at the same current density and are the only matched pair
between the reference and the pads. The tail has two segments of 240 fins and each sink two segments of 32
fins. With reduced high the second segments' gates are switched to their rails, so the tail and both sinks
drop to half together, and the common-mode loop keeps the sinks at half the tail in both modes.

.. list-table::
   :header-rows: 1

   * - Mode
     - reduced
     - Tail (mA)
     - Each sink (mA)
     - Load
   * - full current
     - low
     - 2.5
     - 1.25
     - 100 Ω across the pads (receiver termination on)
   * - reduced current
     - high
     - 1.25
     - 0.625
     - two 100 Ω legs from the pads to a centre tap decoupled by 1 pF, 200 Ω differential (termination off)

Both modes give 250 mVppd into their own load. You select the mode with the link mode, and a mode change
retrains the link.

Run: bench ``driver`` at every corner (``runs/driver.txt``, run folders ``build/signoff/drv-driver-tt``,
``-ss_hot``, ``-ss_cold``, ``-ff_cold`` and ``-ff_hot``), transistors (schematic), at the sign-off wire loads. Each mode
drives its own bench load with 150 fF on each pad, and the data comes through 50 Ω and two inverters. Swing
and common mode are printed at all eight slew codes, and the table gives their range. The edges are 20-80 %
differential edges of a step pattern. Each corner took 112 to 144 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing, full (mVppd)
     - Swing, reduced (mVppd)
     - Common mode, full (V)
     - Common mode, reduced (V)
     - Edge code 0, full (ps)
     - Edge code 0, reduced (ps)
     - Edge code 7, full (ps)
     - Edge code 7, reduced (ps)
   * - tt
     - 254.1 to 254.7
     - 258.7 to 258.9
     - 0.347 to 0.348
     - 0.347 to 0.348
     - 14.49
     - 25.39
     - 84.67
     - 72.68
   * - ss_hot
     - 225.6 to 227.9
     - 238.5 to 240.3
     - 0.329 to 0.332
     - 0.331 to 0.332
     - 19.58
     - 27.32
     - 199.1
     - 173.3
   * - ss_cold
     - 242.0 to 242.7
     - 248.1 to 248.3
     - 0.335 to 0.338
     - 0.335 to 0.337
     - 13.78
     - 23.93
     - 105.6
     - 84.16
   * - ff_cold
     - 266.5 to 266.7
     - 267.1 to 267.2
     - 0.362
     - 0.362 to 0.363
     - 13.07
     - 25.47
     - 41.50
     - 38.81
   * - ff_hot
     - 266.8 to 267.1
     - 270.6 to 270.8
     - 0.355
     - 0.355 to 0.356
     - 15.78
     - 26.70
     - 75.52
     - 71.85

The specification asks for an edge of 22 ps or less at the fastest code, 35 ps or more at the slowest, a
swing of 200 to 300 mVppd and a common mode of 0.30 to 0.40 V, at every corner, and every corner meets
them. The edge limits are set for the 100 Ω bench load, so they apply to the full-current mode, and the
reduced mode meets the swing and common-mode limits. In the reduced mode each pad sees 100 Ω to the centre
tap instead of 50 Ω to the virtual ground of the terminated pair, so the pad time constant doubles and the
fastest edge is 23.9 to 27.3 ps. Code 7 gives edges longer than a UI at the slow corners,
and codes 3 and above close the short hop's pad eye at 12.8 Gb/s, so the short-hop lane runs at code 1
(``doc/failures/lane-short-slew-code.rst``). Before the predriver was widened the fast edge was 22.9 ps at
ss_hot.

The same runs drive PRBS7 at codes 0 and 7 in the full-current mode (127 bits after 8 lead-in bits).

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail minimum, code 7 (V)
     - CM ripple, code 7 (mV)
     - Power, code 0 (mW)
   * - tt
     - 0.445
     - 42.8
     - 2.03
   * - ss_hot
     - 0.434
     - 35.7
     - 1.75
   * - ss_cold
     - 0.445
     - 46.3
     - 1.83
   * - ff_cold
     - 0.466
     - 59.1
     - 2.24
   * - ff_hot
     - 0.444
     - 28.7
     - 2.27

The earlier bias chain, three mirror hops of 4 to 8 fins, gave 245.1 mVppd and 1.98 mW at tt and 218.7 to
284.7 mVppd over the corners (``runs/ci-a21779b.txt``). The present chain draws about 28 µA less in its
local bias, and the tail about 3.6 % more because the swing is centred higher, which adds about 0.004 pJ a
bit. An operating point of ``bias`` and ``drv`` at tt, run outside the benches, draws 1.62 mA from the
supply in the reduced mode against 2.90 mA in the full mode, the 100 µA reference included.

With the present driver the lanes at tt (benches ``lane_long`` and ``lane_short``, ``runs/driver.txt``,
run folders ``build/signoff/drv-lane_long-tt`` and ``build/signoff/drv-lane_short-tt``, schematic, 170 bits simulated
and 128 compared) read no error, with eyes at the receiver pads of 88.95 and 232.5 mVppd against 86.36 and
224.97 mVppd before, and an energy of 0.312 and 0.326 pJ a data bit against 0.308 and 0.322.

Mismatch
~~~~~~~~

Run: bench ``mismatch`` at tt, ss_hot and ss_cold (``runs/driver.txt``, run folders
``build/signoff/drv-mismatch-tt``, ``-ss_hot`` and ``-ss_cold``), transistors (schematic). Every transistor of ``bias``, ``predrv`` and
``drv`` gets a threshold shift of 15 mV × sqrt(2/nfin) sigma, drawn anew at each of ten fixed seeds, and
an operating point at data low and data high gives the swing and common mode of both modes, each into its
own load from one shared ``bias``. The driver's part took 6 to 11 CPU seconds of the bench's 370 to 390.

.. list-table::
   :header-rows: 1

   * - Corner
     - Swing, full (mVppd)
     - Swing, reduced (mVppd)
     - Common mode, full (V)
     - Common mode, reduced (V)
   * - tt
     - 241.5 to 268.6
     - 245.7 to 280.4
     - 0.331 to 0.360
     - 0.338 to 0.360
   * - ss_hot
     - 221.5 to 233.6
     - 233.5 to 253.5
     - 0.315 to 0.343
     - 0.322 to 0.345
   * - ss_cold
     - 230.7 to 254.5
     - 236.0 to 268.4
     - 0.319 to 0.348
     - 0.326 to 0.348

Every seed meets the swing and common-mode limits in both modes. Most of the remaining swing spread is the
threshold of the reference diode, which every driver on the die shares. The earlier bias chain gave 131 to
397 mVppd over 20 seeds at tt (``doc/failures/drv-tail-mismatch.rst``).

Common-mode loop
~~~~~~~~~~~~~~~~

Run: bench ``driver_cm`` at every corner (``runs/driver.txt``, run folders ``build/signoff/drv-cm-tt``,
``-ss_hot``, ``-ss_cold``, ``-ff_cold`` and ``-ff_hot``), transistors (schematic), at the sign-off wire loads. In the
full-current mode the loop is checked on the bench load and on both channels terminated by ``rxterm``, and
in the reduced mode on the bench's two 100 Ω legs to a 1 pF centre tap and on the short channel with the
same legs at its far end. Each load takes a 100 µA common-mode step into both pads, and the loop is opened
at the sink gates for its phase margin. The bench keeps every time step of a channel run below the
shortest line delay of its ladder (``doc/failures/driver-cm-line-step.rst``). Each figure is the range over
the mode's loads. Each corner took 95 to 101 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin, full (degrees)
     - Phase margin, reduced (degrees)
     - Overshoot, full (%)
     - Overshoot, reduced (%)
     - Settling, full (ns)
     - Settling, reduced (ns)
   * - tt
     - 63.6 to 77.3
     - 70.0 to 70.1
     - 3.81 to 11.63
     - 6.52 to 8.49
     - 7.0 to 9.1
     - 8.7 to 9.0
   * - ss_hot
     - 76.9 to 101.7
     - 88.9 to 93.2
     - 6.36 to 14.78
     - 12.92 to 15.92
     - 12.6 to 16.0
     - 15.6 to 16.5
   * - ss_cold
     - 65.7 to 85.1
     - 78.9 to 82.1
     - 3.76 to 9.69
     - 6.40 to 7.76
     - 9.1 to 11.0
     - 11.3 to 11.5
   * - ff_cold
     - 57.9 to 69.9
     - 62.7 to 62.9
     - 3.52 to 12.24
     - 6.32 to 8.44
     - 4.2 to 9.7
     - 5.3 to 5.5
   * - ff_hot
     - 62.1 to 71.5
     - 62.4 to 62.8
     - 4.70 to 16.93
     - 7.99 to 10.94
     - 5.5 to 7.7
     - 6.9 to 7.4

The specification asks for a phase margin of at least 45 degrees and an overshoot of at most 30 %, and
every corner meets both in both modes. The smallest margin is on the long channel at ff_cold and the
largest overshoot on the long channel at ff_hot. The amplifier's 16-fin input pair runs on about 12 µA, so
its crossing frequency stays near that of the earlier 4-fin pair on 20 µA
(``doc/failures/drv-cm-loop-input-pair.rst``). At the four crossings of ``make crossed`` at the sign-off wire loads (``runs/crossed.txt``, run folders
``build/signoff/crossed-driver`` and ``build/signoff/crossed-driver_cm``, schematic) the driver meets every
driver and driver_cm row in the full-current mode: fast edge at most 19.53 ps, swing 225.8 to 269.4 mVppd,
common mode 0.324 to 0.370 V, phase margin at least 52.6 degrees and overshoot at most 16.2 %. In the
reduced mode the loop's phase margin is 44.7 to 46.0 degrees at ff_cold with slow passives (1.2 times the
resistors and 1.1 times the capacitors), under the 45 degrees that the project's row
driver_cm_reduced_phase_margin asks at the locked corners, and 68.9 degrees or more at the other three
crossings. That crossing stands in ``signoff/pending`` (crossed-reduced-cm-margin,
``doc/failures/drv-reduced-cm-crossing.rst``).

Receiver front end
------------------

Termination
~~~~~~~~~~~

Each pad reaches the centre tap ct through a 50 Ω leg resistor and a transmission gate of 4400 NMOS and
8100 PMOS SLVT fins. The tap is decoupled to ground by 1 pF and carries no DC, so the far die's driver
alone sets the common mode. A weak leg continues each 50 Ω leg from its inner node (legp or legn) through
48 Ω and a transmission gate of 1700 NMOS and 3100 PMOS fins to ct, so the weak path from a pad to ct is
about 100 Ω. The weak gates turn on only while weak is high and en is low.

.. list-table::
   :header-rows: 1

   * - en
     - weak
     - State
     - Use
   * - 1
     - 0 or 1
     - On, 2 × 50 Ω
     - Long and short modes
   * - 0
     - 1
     - Weak, 2 × 100 Ω
     - Termination-off mode: the DC load for the far driver at half current, which sets 250 mVppd across
       200 Ω
   * - 0
     - 0
     - Off
     - Power-down

When en is low the switches' drain junctions, 54 fF per 1000 fins, stay on legp and legn behind the
50 Ω leg and load the pad. In the weak state the weak path holds legp and legn within about 50 Ω of ct,
so the pad sees the on switches' 672 fF as about a quarter of that behind 100 Ω. The on switches are
sized to 1.40 Ω at ss_hot, near the 1.5 Ω limit, with 12,500 fins a leg against the earlier 14,000. The
PMOS fins conduct better than the NMOS fins at the top of the 0.30 to 0.40 V common-mode range, so the
mix needs 400 fins fewer than equal halves. The failure notes
``doc/failures/rxterm-off-pad-load.rst`` and ``doc/failures/rxterm-separate-weak-legs.rst`` record the
earlier off state and a version with separate weak legs.

Run: ``signoff sim signoff/ranzel.toml rxfe --corner C --out build/signoff/rxterm-C`` for each of the
five corners C (recorded in ``runs/rxterm.txt``), transistors (schematic) with junction areas, at the
sign-off wire loads. Resistances are taken with the pads driven 50 mV apart about a common mode swept
from 0.30 to 0.40 V. The differential
resistance is read at vdd/2, and the switch figure is the worst over the sweep. The pad loads come from
the AC admittance of one pad to ground with the two pads driven in antiphase, so that ct sits at a
virtual ground as it does for the signal. In the weak and off states the pad load is given as the
resistance and capacitance of a series RC whose susceptance matches the pad's at 1 GHz and 6.4 GHz. A
resistance in parallel, such as the weak legs' DC path, changes only the conductance and leaves the fit
alone. In the on state the pad sees about 50 Ω to ct, and the capacitance is Im(Y)/ω at 6.4 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - On: differential (Ω)
     - On: switch (Ω)
     - On: pad capacitance (fF)
     - Weak: differential DC (Ω)
     - Weak: switch (Ω)
     - Weak: pad load (fF behind Ω)
     - Off: pad load (fF behind Ω)
   * - tt
     - 101.9
     - 0.99
     - 0.36
     - 201.0
     - 2.58
     - 170.1 behind 99.6
     - 927.0 behind 52.5
   * - ss_hot
     - 122.8
     - 1.40
     - 0.49
     - 242.4
     - 3.65
     - 170.2 behind 118.8
     - 913.3 behind 62.6
   * - ss_cold
     - 82.5
     - 1.28
     - 0.91
     - 163.3
     - 3.32
     - 173.9 behind 78.5
     - 921.0 behind 42.4
   * - ff_cold
     - 81.3
     - 0.72
     - 0.29
     - 160.2
     - 1.88
     - 170.6 behind 80.0
     - 939.2 behind 42.4
   * - ff_hot
     - 121.5
     - 0.81
     - 0.17
     - 239.2
     - 2.10
     - 168.9 behind 120.4
     - 930.8 behind 62.5

The rows rxterm_switch (at most 1.5 Ω, 3 % of a leg) and rxterm_weak_switch (at most 5 Ω, 5 % of a
weak leg) hold the switches, rxterm_weak_load holds the weak legs' DC load between 150 and 260 Ω, and
rxterm_on_pad_cap, rxterm_weak_pad_cap and rxterm_off_pad_cap bound the pad capacitance at 2 fF, 250 fF
and 1100 fF. Every corner meets them. The weak switch is at most 3.7 % of its leg. At 6.4 GHz the pad's
conductance alone is that of 76.1 Ω at tt in the weak state and 67.8 Ω in the off state (the bench's
progress lines). The termination follows the ±20 % resistor spread. Before the weak legs, the on switch
had 7000 fins of each kind, reached 1.29 Ω at ss_hot and gave 0.22 fF at tt in the on state.

Amplifier and converter
~~~~~~~~~~~~~~~~~~~~~~~

Run: the same five runs of ``rxfe``, transistors (schematic) with junction areas, at the sign-off wire
loads. Gain and bandwidth are the lowest of input common modes of 0.30 V, vdd/2 and 0.40 V, with ``c2c``
as the load. The duty error is measured at the ``c2c`` output with a 100 mVppd PRBS7 of 127 bits at
12.8 Gb/s and the pads at vdd/2, terminated by ``rxterm`` in its on state. Each corner took 16.9 to 24.2
CPU seconds for the whole bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Bandwidth (GHz)
     - Amplifier output common mode (V)
     - Duty error (ps)
     - Power (mW)
   * - tt
     - 17.02
     - 17.27
     - 0.432
     - 0.13
     - 0.25
   * - ss_hot
     - 16.70
     - 15.09
     - 0.424
     - 0.14
     - 0.19
   * - ss_cold
     - 14.65
     - 23.42
     - 0.416
     - 1.74
     - 0.23
   * - ff_cold
     - 14.79
     - 20.35
     - 0.443
     - 0.20
     - 0.34
   * - ff_hot
     - 18.27
     - 14.09
     - 0.459
     - 0.31
     - 0.28

With junction areas the bandwidth fell from 29 to 62 GHz in the first lane's run to 14.09 to 23.42 GHz,
and the gain did not change. At tt the amplifier with one device a side gives the same 17.02 dB and
19.64 GHz as the earlier version of 32 parallel units, at a 0.30 V input common mode and the first
estimate of the wire loads. At ss_hot with 0.8
times the resistors and 0.9 times the capacitors (``make crossed`` at the sign-off wire loads,
``build/signoff/crossed-rxfe``) the converter's outputs have 4.35 ps of duty-cycle error and 4.40 ps of edge
spread, against 2 ps and 4 ps in the budgets. A self-biased converter that took this to 0.67 ps raised the
strobe's duty-cycle error with mismatch to 7.97 to 17.18 ps, so it was withdrawn
(``doc/failures/crossed-rxfe-duty-cycle.rst``).

Receiver offset
---------------

Run: bench ``offset`` at tt (``runs/wireload_2.txt``, run folder ``build/signoff/wireload-2``),
transistors (schematic) with seeded threshold mismatch on the amplifier, converter and samplers. For each
seed a ramp finds the converter's crossing, decisions are counted at eight levels 1.25 mV apart with 2.475
mV rms of seeded input noise, and a cumulative normal is fitted to the counts. The data receiver's figure
is that of its worse sampler. The strobe receiver's figure is taken at its converter. The run took 88.8
CPU seconds.

.. list-table::
   :header-rows: 1

   * - Receiver
     - Worst offset of ten seeds (mV)
     - Standard deviation over ten seeds (mV)
     - Limit (mV)
   * - Data
     - 5.91
     - 3.419
     - 12
   * - Strobe
     - 5.83
     - 4.443
     - 12

The two samplers of a data bit differ by 1.58 mV, within a counting error of about 0.8 mV. The
``rxfe_offset`` run at tt, at the first estimate of the wire loads, gives 5.252 mV and 6.64 mV of
hysteresis in 3.7 CPU seconds.

Deskew delay line
-----------------

Run: ``signoff sim signoff/ranzel.toml deskew --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2 --out
build/signoff/dly-deskew``, transistors (schematic). The line is driven by ``c2c`` and loaded by two
samplers. One sweep of 24.6 ns takes the code through all 128 values, measures 259 edges and probes the
134 stage nets for their 20-80 % edges. The delay is the mean of the rising and the falling edge, which
agree within 0.32 ps at the checked codes. With data running, the sweep also steps the code up and down
across each of the 15 coarse boundaries, and the bench counts extra, missing and runt pulses at the
outputs. Each corner took 389 to 439 CPU seconds, of which the single pulses below took 64 to 91. An
earlier run of the same cell on a quieter machine gave the same figures in 315 to 378 and 59 to 65 CPU
seconds (``build/signoff/dly-deskew-first``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay at code 0 (ps)
     - Range (ps)
     - Largest step (ps)
     - Smallest step (ps)
     - Fine steps (ps)
     - Steps across a coarse boundary (ps)
     - Slowest stage edge (ps)
     - Pulses lost or added
   * - tt
     - 101.8
     - 249.7
     - 3.70
     - 1.49
     - 1.49 to 2.10
     - 3.55 to 3.70
     - 13.0
     - 0
   * - ss_hot
     - 140.7
     - 365.2
     - 3.38
     - 2.20
     - 2.19 to 3.38
     - 3.21 to 3.27
     - 18.1
     - 0
   * - ss_cold
     - 124.3
     - 325.9
     - 3.07
     - 2.27
     - 2.27 to 3.07
     - 2.37 to 2.48
     - 14.2
     - 0
   * - ff_cold
     - 76.1
     - 175.0
     - 3.78
     - 0.83
     - 0.83 to 1.35
     - 3.69 to 3.78
     - 10.0
     - 0
   * - ff_hot
     - 85.8
     - 196.2
     - 4.37
     - 0.96
     - 0.96 to 1.51
     - 4.23 to 4.37
     - 12.1
     - 0

The specification asks for a step of at most 5 ps, a range of at least 80 ps and a monotonic code, and the
plan for a range of at least 2 UI (156 ps) at the fast corners, a step of at most 4.5 ps at the slow ones
and a stage edge of at most 20 ps. The line meets all of them at every corner. The seven fine steps span a
little more than one tap at the slow corners, where the step across a coarse boundary is the smallest, and
a little less at the fast corners, where it is the largest.

The same runs send lone 1s and lone 0s of 50 down to 30 ps at the source through the bench buffers and
``c2c`` into the line at codes 0, 10, 63, 64 and 127, each after 60 ps of quiet, and measure each
pulse's width at the line's input and whether it leaves as a whole pulse, with both crossings and both
pins past 20 % and 80 % of the supply. The narrowest pulse is the narrowest input width at which every
pulse of that width or wider came out whole at every one of these codes. The change is the output width
less the input width of the pulse on that rung that changed most.

.. list-table::
   :header-rows: 1

   * - Corner
     - Narrowest pulse (ps)
     - Change (ps)
     - Code that sets it
   * - tt
     - 33.0
     - -7.87
     - 63, 64 and 127 (30 ps lost or a runt)
   * - ss_hot
     - 46.0
     - -14.73
     - 63, 64 and 127 (42 ps lost or a runt)
   * - ss_cold
     - 42.0
     - -5.93
     - 127 (39 ps a runt)
   * - ff_cold
     - 30.0
     - -0.89
     - none, the narrowest sent
   * - ff_hot
     - 30.0
     - -2.78
     - none, the narrowest sent

The ``dly_min_pulse`` row asks for 35 ps at every corner, and it is missed at ss_hot and ss_cold. At
codes 0 and 10 the slow corners pass 42 ps (ss_hot) and 36 ps (ss_cold). At codes 63 and 127, fine code
7, the chains themselves lose the pulse: the fine stages with all loads on narrow the copy that one chain
carries as a low pulse at its taps, and the latch needs both chains' copies. Why code 64 at ss_hot loses
the 42 ps pulse as well has not been traced.
The bench has since been cut down. It now begins with a 1.3 ns timing run at the corner and builds its
sweep from the entries, exits, tap arrivals, output and enable times measured there, and its sources set
no breakpoints (``doc/failures/deskew-corner-waits.rst``). The sweep then takes 18.3 ns and 217 edges at
ff_cold to 23.3 ns and 252 edges at ss_hot, and 9156 to 11,640 time points against 14,686. In
``runs/bench_cpu.txt`` (``signoff sim signoff/ranzel.toml deskew --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
-j 2 --out build/signoff/bcpu-deskew-all``, transistors, schematic) every figure of the table comes within
0.11 ps of the value above, no pulse is lost or added, and the two edges of a checked code agree within
0.33 ps. Each corner took 225 to 296 CPU seconds on a machine busy with other runs. Run at the same time
as the earlier bench at tt, it took 271 CPU seconds against 345, its sweep 223 s against 318 s.

Pulse-width distortion of single-UI data pulses through the line at code 127 comes from the ``mismatch``
bench at tt, ss_hot and ss_cold (``signoff sim signoff/ranzel.toml mismatch --corner tt,ss_hot,ss_cold -j 2
--out build/signoff/dly-mismatch``, transistors, schematic). It runs the data path once with no mismatch
and then with ten fixed seeds of threshold mismatch on the transistors of ``dly``, at 15 mV times the
square root of 2/nfin. The fast corners were not run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay at code 127 (ps)
     - Distortion, no mismatch (ps)
     - Distortion, worst of ten seeds (ps)
   * - tt
     - 351.5
     - 0.06
     - 3.71 (seed 6)
   * - ss_hot
     - 506.0
     - 0.30
     - 5.91 (seed 6)
   * - ss_cold
     - 450.3
     - 0.14
     - 5.35 (seed 5)

The budgets are 2 ps with no mismatch and 6 ps worst of ten seeds, and both are met at the three corners.
The margin at ss_hot is 0.09 ps. Before the hold lines the worst seed gave 4.63 ps there
(``runs/wireload_2.txt``), and the cause of the increase has not been traced.

The bench's data runs now launch their first edge at 100 ps, take a 3 ps step limit and stop each seed
once the clean run's last output edge has passed (``doc/failures/mismatch-bench-runs.rst``). In
``runs/bench_cpu.txt`` (``signoff sim signoff/ranzel.toml mismatch --corner tt,ss_hot,ss_cold -j 2 --out
build/signoff/bcpu-mismatch-all``, transistors, schematic) the distortion is 2.761, 4.652 and 4.11 ps worst
of ten seeds and 0.047, 0.354 and 0.104 ps with no mismatch at tt, ss_hot and ss_cold, within 0.06 ps of
the table, and each corner took 174 to 183 CPU seconds for the data and strobe paths together.

At the four crossings of ``make crossed`` at the sign-off wire loads (``build/signoff/crossed-deskew``,
schematic) the ``deskew`` bench found no lost, added or cut pulse at a code step, a largest step of 4.905 ps
(ss_hot with fast passives), a range of at least 192.5 ps, a slowest ``dly`` stage edge of 17.59 ps and
``sdly`` edge of 16.52 ps, and trim spans of at least 13.9 ps each way in steps of at most 0.868 ps. Its
narrowest lone pulse through ``dly`` is 45.98 ps at ss_hot with fast passives and 35.97 ps at ss_cold with
the high supply. Each crossing took 702 to 744 CPU seconds on a loaded machine.

Strobe delay and trim
---------------------

Run: ``signoff sim signoff/ranzel.toml deskew --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3 --out
build/signoff/trim-deskew`` (``runs/trim.txt``), transistors (schematic), whose ``sdly`` and trim parts
call ``benches/strobe_parts.py``. ``sdly`` is driven by the converter through ``stbgate`` and loaded by
``clkbuf``. Its figures at every code are composed from runs at codes 0, 63, 42 and 21 and checked at code
31, where they agree within 0.08 ps. The trim part steps all 64 codes, each for four strobe periods, and
reads each code over its last two, once a load switched in or out has settled
(``doc/failures/trim-settle-wire-load.rst``, ``doc/failures/clkbuf-trim-range.rst``). It gives the rising
clk edge against the rising clkb edge, the two edges on which the samplers fire, from code 32. The steps
are the largest and smallest over that figure and the mean of both edges, and the last column gives the
span of the mean of both edges. The trim part took 33 to 41 CPU seconds and ``sdly`` 14 to 16 of each
corner's run.

.. list-table::
   :header-rows: 1

   * - Corner
     - sdly range (ps)
     - sdly largest step, composed from single edges (ps)
     - sdly smallest step, composed from single edges (ps)
     - Slowest stage 20-80 % edge (ps)
     - Trim, clk earlier from code 32 (ps)
     - Trim, clk later from code 32 (ps)
     - Trim largest step (ps)
     - Trim smallest step (ps)
     - Trim span, mean of both edges (ps)
   * - tt
     - 149.1
     - 2.64
     - 1.98
     - 12.5
     - 18.93
     - 18.32
     - 0.63
     - 0.55
     - 36.99
   * - ss_hot
     - 236.1
     - 3.93
     - 2.83
     - 19.2
     - 28.05
     - 26.97
     - 1.01
     - 0.80
     - 57.08
   * - ss_cold
     - 210.7
     - 3.55
     - 3.04
     - 15.4
     - 27.37
     - 26.45
     - 0.95
     - 0.83
     - 53.93
   * - ff_cold
     - 92.1
     - 1.76
     - 1.20
     - 8.6
     - 11.72
     - 11.35
     - 0.40
     - 0.33
     - 22.48
   * - ff_hot
     - 104.7
     - 1.79
     - 1.33
     - 10.3
     - 12.84
     - 12.43
     - 0.44
     - 0.35
     - 24.92

The plan asks for an ``sdly`` range of at least 86 ps at the fast corners, a step of at most 4.5 ps and a
stage edge of at most 25 ps at the slow corners, and a trim of at least 10 ps each way about its nominal
code at every corner in steps of at most 1.2 ps at the slow corners. ``sdly`` meets its range and stage
edge at every corner. With the strobe running, its step at the carry from code 31 to 32 misses 4.5 ps at
ss_hot. The ``sdly_edge`` row (at most 25 ps) is met with 19.2 ps at ss_hot. The trim reaches 11.35 ps or more
each way at every corner, held by the rows trim_span_early and trim_span_late (at least 10 ps), and its
largest step at the slow corners is 1.01 ps, held by the row trim_step (at most 1.2 ps at ss_hot and
ss_cold). It is monotonic at every corner. The 4-bit trim that it replaces moved the rising edges by only
3.14 to 3.60 ps each way at ff_cold (``runs/wireload_2.txt``), and training on the model's tables left it
at an end code (``doc/failures/clkbuf-trim-range.rst``). Each bit's load is spread over the outputs of
the first three stages, half on the third, so that no node's edge passes 23 ps at ss_hot at the nominal
code, and the plates of the loads that are off float with no keeper. Both keep the strobe's duty-cycle
error with mismatch near that of the 4-bit cell. The second stage carries 26 PMOS fins and the third 40,
so that the loads move both edges of clk alike (``doc/failures/clkbuf-trim-rising-edges.rst``). The six
capacitors were set from the bit weights that trim runs measured at ss_hot, ss_cold and ff_cold at the
sign-off wire loads, because the wire on an element's plate does not scale with its weight
(``doc/failures/clkbuf-trim-wire-load.rst``).

The strobe's duty-cycle error is the largest error of the sampling intervals at the sampler clock pins,
rising clk to rising clkb and back, through ``c2c``, ``stbgate``, ``sdly`` at code 63 and ``clkbuf`` at trim
32. The ``mismatch`` bench gives it with no mismatch and worst of ten fixed seeds at tt, ss_hot and ss_cold
(``signoff sim signoff/ranzel.toml mismatch --corner tt,ss_hot,ss_cold -j 3 --out build/signoff/trim-mismatch``,
``runs/trim.txt``, transistors, schematic), with threshold mismatch on the 213 transistors of the strobe
path at 15 mV times the square root of 2/nfin. The fast corners are not run. The budgets are 2 ps with no
mismatch and 5 ps worst of ten seeds.

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty-cycle error, no mismatch (ps)
     - Duty-cycle error, worst of ten seeds (ps)
     - High phase of clk against half a period, no mismatch (ps)
   * - tt
     - 0.06
     - 2.21 (seed 6)
     - +0.21
   * - ss_hot
     - 0.27
     - 4.48 (seed 6)
     - +0.83
   * - ss_cold
     - 0.14
     - 3.43 (seed 6)
     - +0.31
   * - ff_cold
     - not run
     - not run
     - not run
   * - ff_hot
     - not run
     - not run
     - not run

Both budgets are met where they were run. With the 4-bit trim the worst seeds read 1.81, 3.50 and 2.67 ps
(``runs/wireload_2.txt``), so the 6-bit trim takes most of the margin at ss_hot. Scratch runs of the same
path over 30 seeds at ss_hot give 2.32 ps rms against 2.23 ps for the 4-bit cell
(``doc/failures/clkbuf-trim-range.rst``). The samplers fire on the rising edges alone, so the high phase
does not enter the sampling intervals. It does enter the ``clocking`` bench's duty figure below.

The sampling intervals repeat over two strobe periods, so each run now reads the two periods that begin a
period after its own regular train of edges reached the pins, four whole intervals, and stops there
(``doc/failures/mismatch-bench-runs.rst``). In ``runs/bench_cpu.txt`` (the ``mismatch`` runs above) the
error is 1.836, 3.499 and 2.688 ps worst of ten seeds and 0.159, 0.25 and 0.144 ps with no mismatch at tt,
ss_hot and ss_cold, within 0.03 ps of the table.

Strobe clocking and capture
---------------------------

Run: ``signoff sim signoff/ranzel.toml capture --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3 --out
build/signoff/trim-capture`` and the same for ``clocking`` into ``build/signoff/trim-clocking``
(``runs/trim.txt``), transistors (schematic), with the 6-bit ``clkbuf`` at its nominal code 32, the deser's
odd-bit latch and the clock drivers of the sign-off wire loads. ``capture`` runs 128 PRBS7 bits at 12.8
Gb/s through two samplers and ``deser``, clocked through ``clkbuf``, the clock lines and ``clkdiv``, and
found no error at any corner in 48 to 84 CPU seconds a corner. Its clock power, the buffer, lines and
divider, is 1.77 mW at tt against 1.51 mW with the 4-bit trim.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors in 128 bits
     - Output change to rdclk edge (ps)
     - Sampler clock to q (ps)
   * - tt
     - 0
     - 237.3
     - 30.1
   * - ss_hot
     - 0
     - 211.1
     - 50.6
   * - ss_cold
     - 0
     - 215.5
     - 40.5
   * - ff_cold
     - 0
     - 255.5
     - 21.6
   * - ff_hot
     - 0
     - 252.1
     - 23.8

The bench now runs a second slice at the far end of the clock lines, where the pins of the other six bits
hang as capacitance, so the lines carry eight bits' load as before and D3's figures moved by at most 0.3 ps
from the table above. The far slice samples D3's data, 7 to 13 ps after the middle of the bit, because data
of its own added a quarter to the run's time points (``doc/failures/capture-far-slice-cost.rst``). For every
change of d0..d7 of both slices it gives the time after the rdclk edge before it and before the edge after
it, over both edge directions. Run: ``make arrivals`` (run folders ``build/signoff/arrival-CORNER``) and the
same bench at tt into ``build/signoff/arrival-tt`` (``runs/arrival.txt``), transistors (schematic), 90 to
130 CPU seconds a corner on a machine shared with other runs. The outputs change 360 to 430 ps after either
rdclk edge, 50 to 120 ps later than midway, and the far slice 10 to 16 ps after D3. At ss_hot the latest
change comes 195.4 ps before the next edge, against 211.2 ps for D3 alone. ``make arrivals`` writes the
logic flow's input delays of d against both rdclk edges to ``flow/arrival.tcl``. At 8 ps steps the latest
changes came up to 3.1 ps later than with 1 ps steps at ss_hot and ff_cold, and the earliest up to 0.8 ps
later.

.. list-table::
   :header-rows: 1

   * - Corner
     - Change after the edge before it (ps)
     - Change before the edge after it (ps)
   * - tt
     - 376.2 to 400.5
     - -249.0 to -224.3
   * - ss_hot
     - 404.4 to 429.5
     - -220.4 to -195.4
   * - ss_cold
     - 397.4 to 420.0
     - -227.2 to -204.8
   * - ff_cold
     - 359.9 to 378.9
     - -264.9 to -246.2
   * - ff_hot
     - 364.7 to 388.6
     - -260.4 to -236.9

At twice the wire loads the earlier clock drivers left the clock edges slow, and ``capture`` read 26 errors
at ss_hot and 10 at ss_cold, ``clocking`` 4 and 3 divider errors. The last stages of ``clkbuf`` were
doubled, and the line drivers of ``clkdiv`` went from 12 to 32 n and 40 p fins behind a taper and two
delay stages, which keep the even bit's setup at the deser's c2 flops at 50.8 ps at ss_hot
(``doc/failures/clock-drivers-wire-load.rst``). The samplers' own nets carry twice the wire too, so a
decision takes up to 50.6 ps at ss_hot, against 36.7 ps at the first estimate.

With the earlier odd-bit flop and the widened ``clkbuf``, at the first estimate of the wire loads,
``capture`` read 5 errors in 128 bits at ss_hot, all on odd bits, because the flop had too little setup
time for the falling-edge sampler's latest outputs. The latch lets a late bit through while clk is high
and closes before the next one arrives. Its smallest margins were 91.6 ps from input change to close at
ss_hot with trim 0 and 23.7 ps from close to the next input change at ff_cold with trim 15 of the 4-bit
trim (``doc/failures/deser-odd-retime-setup.rst``). END_CODES

``clocking`` opens the gate with the divider reset held and releases it 17 strobe cycles later, and took
35 to 41 CPU seconds a corner. At every corner there were no runt pulses and no divider errors, and alive
divided the ungated strobe by 64. The duty-cycle figure is the worst of the sampling intervals and the
high phases, at most 0.86 ps (ff_cold). With the 4-bit trim it reached 3.61 ps at ss_hot, where the high
phase of clk was 2.92 ps short of half a period. The 6-bit ``clkbuf`` brings the
clock skew from 3.33 to 0.20 ps there. No row of the specification holds the high phase.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clock skew (ps)
     - Clock duty error (ps)
   * - tt
     - 0.18
     - 0.65
   * - ss_hot
     - 0.20
     - 0.48
   * - ss_cold
     - 0.32
     - 0.55
   * - ff_cold
     - 0.30
     - 0.86
   * - ff_hot
     - 0.24
     - 0.54

At the four crossings of ``make crossed`` at the sign-off wire loads (run folders
``build/signoff/crossed-capture`` and ``build/signoff/crossed-clocking``, schematic) capture found no error
in 128 bits on either slice and clocking no runt pulse or divider error, with a clock duty error of at most
0.67 ps and a clock skew of at most 0.59 ps.

Lane
----

Run: bench ``lane_long`` at every corner and bench ``lane_short`` at tt in the ``.ci/run`` of commit
132f3b3 (``runs/ci.txt``), transistors (schematic) at the sign-off wire loads. Each run first
simulates the lane's blocks at its corner and builds the link model's tables from them. Those tables keep
the strobe's offset and duty-cycle error at their measured values, because the transistor lane has no
mismatch. The RTL then trains in Icarus on the tables with zero skew on every bit. D3 and the strobe run
as transistors at D3's trained deskew code and at the trained strobe code and trim, from the far die's
predriver through the channel's ladder to the deser outputs. D2 and D4 are current-mode bench sources with
their own PRBS7 on the coupled line, and the other seven bits load every clock line with their clock-pin
charge, measured at the same corner. The drivers run at slew code 0 on the long channel and at code 1 on
the short hop. These runs have the rebuilt output latch of ``dly`` and the 6-bit ``clkbuf`` trim (trims 0
to 63, nominal 32).

Each run simulates 170 bits and compares 128 of them after the bring-up, which takes the first 42
(``doc/failures/lane-bring-up-time.rst``). That shows the lane working but proves no low error rate. Every
table in this section comes from that CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Run folder
     - Errors
     - Bits compared of simulated
     - Pad eye height (mVppd)
     - Pad eye width (UI)
     - Model eye height (mVppd)
     - Model against transistors (%)
   * - tt, long
     - ``build/signoff/ranzel``, CI
     - 0
     - 128 of 170
     - 86.36
     - 0.7136
     - 85.01
     - 1.56
   * - ss_hot, long
     - ``build/signoff/ranzel``, CI
     - 0
     - 128 of 170
     - 80.01
     - 0.6521
     - 82.14
     - 2.67
   * - ss_cold, long
     - ``build/signoff/ranzel``, CI
     - 0
     - 128 of 170
     - 66.19
     - 0.6897
     - 64.00
     - 3.29
   * - ff_cold, long
     - ``build/signoff/ranzel``, CI
     - 0
     - 128 of 170
     - 79.51
     - 0.7004
     - 74.13
     - 6.77
   * - ff_hot, long
     - ``build/signoff/ranzel``, CI
     - 0
     - 128 of 170
     - 105.93
     - 0.7175
     - 106.62
     - 0.65
   * - tt, short
     - ``build/signoff/ranzel``, CI
     - 0
     - 128 of 170
     - 224.97
     - 0.7129
     - 223.88
     - 0.49

Both eyes are taken over every simulated bit after the first 12, the model's for the same bit pattern as
the transistors'. The last column is the difference of the two eye heights as a share of the transistors'.
No row holds the model's eye width, which is 0.682 to 0.711 UI on the long channel and 0.906 UI on the
short hop, against 0.652 to 0.718 UI and 0.713 UI on the transistors.

The specification asks, on the long channel, for no errors over at least 127 PRBS7 bits at every corner, a
pad eye of at least 50 mVppd and 0.55 UI at the slow corners, at most 0.6 pJ per data bit at typical, a
latency of at most 5 ns and a model within 20 % of the transistors. On the short hop it asks for no errors
over at least 127 bits at typical. Every one of these rows is met in the runs above. Before the output
latch of ``dly`` was rebuilt, the long channel at ss_hot read 1 error in 128 bits, a lone weak 1 after four
0s that the deskew cell lost ahead of the samplers (``doc/failures/lane-lone-pulse-wire-load.rst``).

Codes and sampling phase
~~~~~~~~~~~~~~~~~~~~~~~~

The deskew code is the one that the training set for D3, the only bit that runs on the transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Deskew code of D3
     - Strobe code
     - Trim
     - Phase, predicted (UI)
     - Phase, measured (UI)
     - Measured less predicted (ps)
     - Phase over every crossing (UI)
   * - tt, long
     - 25
     - 37
     - 30
     - 0.4465
     - 0.4355
     - -0.85
     - 0.3819
   * - ss_hot, long
     - 11
     - 5
     - 32
     - 0.4237
     - 0.4306
     - +0.53
     - 0.3496
   * - ss_cold, long
     - 33
     - 6
     - 28
     - 0.4597
     - 0.4451
     - -1.15
     - 0.3808
   * - ff_cold, long
     - 69
     - 9
     - 28
     - 0.4763
     - 0.4584
     - -1.40
     - 0.4105
   * - ff_hot, long
     - 15
     - 48
     - 32
     - 0.4524
     - 0.4487
     - -0.29
     - 0.3949
   * - tt, short
     - 25
     - 37
     - 32
     - 0.4481
     - 0.4584
     - +0.81
     - 0.3527

The predicted phase is the model's sampling phase of D3 at the trained codes, the mean of both samplers,
from path delays that the channel's own pad waveform drives. The measured phase is the mean phase of the
rising clk and clkb edges at D3's sampler clock pins after the last data crossing at the sampler input. It
counts only the crossings that end a 0-1-0 or 1-0-1 pattern, about a quarter of them, because the model's
phases run from the crossing of a toggling pattern. Through the line a crossing after a run of equal bits
comes later, so over every crossing the phase is 0.048 to 0.081 UI (3.7 to 6.3 ps) earlier on the long
channel and 0.106 UI on the short hop.

The timing budget gives 3 ps to the difference between the predicted and the measured phase, and every run
is within it. Each sampler alone is further off. On the long channel the rising-edge sampler's clk edge
comes 1.1 to 4.0 ps earlier than predicted at four corners and 0.9 ps later at ss_hot, and the
falling-edge sampler's clkb edge lies between 0.3 ps earlier and 1.5 ps later. On the short hop they come
0.0 ps and 1.8 ps later.

Latency and energy
~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Latency (ns)
     - Lane at D3's code (ns)
     - Slowest deskew code adds (ps)
     - Pad to the taking rdclk edge (ns)
     - Energy (pJ/bit)
   * - tt, long
     - 4.591
     - 4.391
     - 200.6
     - 1.268
     - 0.308
   * - ss_hot, long
     - 4.769
     - 4.433
     - 336.2
     - 1.311
     - 0.270
   * - ss_cold, long
     - 4.711
     - 4.469
     - 241.4
     - 1.348
     - 0.254
   * - ff_cold, long
     - 4.474
     - 4.394
     - 80.3
     - 1.271
     - 0.337
   * - ff_hot, long
     - 4.512
     - 4.337
     - 175.4
     - 1.214
     - 0.373
   * - tt, short
     - 4.581
     - 4.380
     - 200.6
     - 1.258
     - 0.322

The latency and energy figures come from the ``.ci/run`` of commit a21779b (``runs/ci-a21779b.txt``, transistors,
170 bits simulated and 128 compared a run), after ``word_deser`` took d into registers ahead of the
bit-slip shift, which adds one rdclk cycle (1.25 ns) to the latency. The latency runs from the pad crossing that starts a word's first bit to the rdclk edge at which the word's
output register holds it. The transistors give the time to the rdclk edge that takes the deser's group, and
``word_deser`` in Icarus adds its cycles at every bit-slip. The worst of them, at slip 0 in every run, gives
the lane's figure at D3's code. The latency adds to it the model's extra data delay from D3's code to the
slowest deskew code, so the row holds the worst case even though the trained code lies near the middle.

The energy per data bit counts D3's driver and receiver slice and one eighth of the strobe's driver, of its
receiver path and of both bias blocks, over the compared bits at 12.8 Gb/s. The strobe's receiver path
holds the amplifier, converter, gate, ``sdly``, ``clkbuf`` and divider, which drive the clock lines. The
table gives the supply power of each part before sharing.

.. list-table::
   :header-rows: 1

   * - Corner
     - D3 driver and predriver (mW)
     - D3 receiver slice (mW)
     - Strobe driver and predriver (mW)
     - Strobe receiver path (mW)
     - Bias, each die (mW)
   * - tt, long
     - 1.96
     - 0.85
     - 2.08
     - 6.68
     - 0.145
   * - ss_hot, long
     - 1.75
     - 0.75
     - 1.85
     - 4.65
     - 0.121
   * - ss_cold, long
     - 1.66
     - 0.76
     - 1.75
     - 4.61
     - 0.126
   * - ff_cold, long
     - 2.19
     - 1.02
     - 2.33
     - 6.19
     - 0.164
   * - ff_hot, long
     - 2.40
     - 0.99
     - 2.56
     - 8.18
     - 0.162
   * - tt, short
     - 2.11
     - 0.86
     - 2.25
     - 6.69
     - 0.145

CPU time
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Block runs and model tables (s)
     - Training in Icarus (s)
     - Lane transient (s)
     - Whole run (s)
   * - tt, long
     - 232.5
     - 2.0
     - 599.9
     - 836.1
   * - ss_hot, long
     - 219.5
     - 1.7
     - 598.7
     - 822.0
   * - ss_cold, long
     - 281.9
     - 1.4
     - 660.4
     - 945.7
   * - ff_cold, long
     - 219.1
     - 2.6
     - 639.3
     - 862.6
   * - ff_hot, long
     - 216.9
     - 2.3
     - 604.2
     - 825.4
   * - tt, short
     - 244.9
     - 2.5
     - 595.3
     - 844.6

Every transient took 7367 time points at its 2 ps step limit, with none rejected. A lane run is held to 16
CPU minutes (960 s), and every run above keeps to it. At the first estimate of the wire loads the
long-channel runs took 951 to 1062 s and the short hop 1067 s (``runs/lane_long.txt``,
``runs/lane_short.txt``), and in the CI run of commit 776f922 976 to 1122 s (``runs/ci.txt``), so the
lane's CPU time stands in ``signoff/pending`` (lane-block-time).

Earlier runs with the odd-bit flop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the deser's odd-bit latch, ``lane_long`` ran at tt, ss_hot and ss_cold with the earlier retime
flop, and at ff_cold and ff_hot with the latch (``build/signoff/lane2-final-long-<corner>``, schematic, in
``runs/lane_long.txt``). Those five runs also had the self-biased ``c2c`` that was later withdrawn
(``doc/failures/crossed-rxfe-duty-cycle.rst``), and their other cells were the present ones. They read
23 errors in 128 bits at ss_hot and none at the other four corners. Every error lay on a bit of the
falling-edge sampler, which had decided it correctly, and the
flop's master missed the late bit at the rising clk edge (``doc/failures/lane-odd-retime.rst``). The
run with the latch at ss_hot, at the first estimate of the wire loads, trained to the same codes and read no
error.

Eye at the receiver pads and at the sampler input, long channel, tt. The plot is from the lane's run at tt
in the CI run of ``runs/ci.txt`` at the sign-off wire loads (schematic), with 128 bits compared of 170
simulated, and ``make lane`` draws it again.

.. image:: img/eye_long_tt.png

Modes
-----

The short hop runs in one of two modes, set by the logic's MODE register. In the terminated mode each
receiver pad is terminated by a 50 Ω leg to the centre tap and the driver steers 2.5 mA. In the
termination-off mode the 50 Ω legs are switched off, a 100 Ω weak leg at each pad stays on as the DC load
for the signal and the common mode, and the driver's ``reduced`` pin halves its tail and both sinks. The
DC swing therefore stays at 250 mVppd while the driver draws half the current.

.. list-table::
   :header-rows: 1

   * - Mode
     - MODE[1:0]
     - ``rxterm`` en, weak
     - ``drv`` reduced
     - Tail, each sink
     - Slew code
   * - Short, terminated
     - 1
     - high, low
     - low
     - 2.5 mA, 1.25 mA
     - 1
   * - Short, termination off
     - 2
     - low, high
     - high
     - 1.25 mA, 0.625 mA
     - 0

Both ends of the 0.9 UI hop reflect in the termination-off mode, the driver near +1 because it has no source
termination. The echoes narrow the eye, and a weaker leg closes it, which is why the leg is 2 × 100 Ω and
not 2 × 200 Ω (``doc/failures/termination-off-weak-leg.rst``). Each weak leg starts behind its pad's 50 Ω
leg resistor, so at 6.4 GHz the pad also sees part of the off switches' capacitance through that resistor
(``rxfe`` figures pad_weak_ohm and pad_weak_ff in the termination section), which damps the echoes. The
slew code was chosen by ``make slew-off``, which runs the mode's step response at tt at every code and
folds the model's pad eye over 200 PRBS7 bits (``runs/slew_off.txt``, schematic step runs on the merged
cells, model eye). Every slower code gave a smaller eye, and the step settled within 1 % 8.3 to 8.5 UI
after it arrived at every code, so the slower edges damped none of the ringing.

.. list-table::
   :header-rows: 1

   * - Slew code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Pad eye height (mVppd)
     - 123.67
     - 121.33
     - 113.97
     - 101.83
     - 74.49
     - 48.14
     - 25.69
     - 4.63
   * - Pad eye width (UI)
     - 0.809
     - 0.794
     - 0.755
     - 0.712
     - 0.666
     - 0.594
     - 0.465
     - 0.159

The step window of the model's pulse responses is 42 UI. At code 0 the step settles within 1 % 8.47 UI
after it arrives, which leaves 31.6 UI of the window with a residual of 0.003 mV, so the echoes of both
unterminated ends are whole in the model's responses.

The two modes side by side, each from one ``lane_short`` or ``lane_short_off`` run at tt with 170 bits
simulated and 128 compared, transistors (schematic) at the sign-off wire loads, on the merged cells
(``runs/short_off.txt``, run folders ``build/signoff/int-lane_short-tt`` and
``build/signoff/int-lane_short_off-tt``). The DC swings are from the ``driver`` bench at tt into 100 Ω
and into two 100 Ω legs to a decoupled centre tap (``runs/driver.txt``).

.. list-table::
   :header-rows: 1

   * - Figure
     - Terminated
     - Termination off
   * - DC swing into the mode's bench load (mVppd)
     - 254.1 to 254.7
     - 258.7 to 258.9
   * - Errors in 128 bits
     - 0
     - 0
   * - Pad eye height, transistors (mVppd)
     - 233.04
     - 124.23
   * - Pad eye width, transistors (UI)
     - 0.712
     - 0.810
   * - Pad eye height, model (mVppd)
     - 232.87
     - 123.67
   * - Model against transistors (%)
     - 0.07
     - 0.45
   * - Energy (pJ/bit)
     - 0.3259
     - 0.2364
   * - D3 driver and predriver (mW)
     - 2.16
     - 1.14
   * - Strobe driver and predriver (mW)
     - 2.29
     - 1.27
   * - Strobe receiver path (mW)
     - 6.69
     - 6.68
   * - Latency (ns)
     - 4.581
     - 4.591
   * - Phase, measured less predicted (ps)
     - +0.93
     - +0.90
   * - Deskew code of D3, strobe code, trim
     - 25, 37, 32
     - 26, 37, 32

The termination-off mode saves 0.090 pJ/bit at tt, 27 % of the terminated mode's energy, all of it in the
two drivers. The row energy_short_off holds it to 0.3221 pJ/bit, the terminated mode's figure at tt before
the driver's bias was rebuilt (``runs/wireload_2.txt``), which is below the present terminated figure. The
rows prbs_short_off_typical, prbs_short_off_typical_bits, model_agreement_short_off, energy_short_off,
eye_height_short_off and eye_width_short_off are met in this run. The codes are those that the logic's
training found on the model's termination-off tables in the same run.

The two runs took 980.4 and 1006.4 CPU seconds against the lane's 960, while they shared the machine with
two other lane runs and ``make crossed``. The lane's CPU time in this mode stands in ``signoff/pending``
(lane-short-off-time) until it is measured in a CI run.

Eye at the receiver pads and at the sampler input, termination-off mode, tt, from the run in
``build/signoff/int-lane_short_off-tt`` (schematic, 128 bits compared of 170), copied from its run folder:

.. image:: img/eye_short_off_tt.png

Logic
-----

The logic is synthesisable SystemVerilog under ``rtl/``, with ``ranzel_logic`` as its top, and its guide is
``doc/logic.rst``. ``make synth`` maps it with Yosys onto the kit's slow RVT libraries in 8,339 cells, 1,492
of them flip-flops, with no latch. The ``logic`` bench runs 75 cases in Icarus around a behavioural front
end (logic, not transistors, the CI run of ``runs/ci.txt``, 71.5 CPU seconds), and none fails. Its 60
trainings, 20 skew seeds on each of the tables that ``make tables`` wrote from the model at tt, ss_hot and
ff_cold with the rebuilt ``dly`` and the 6-bit trim at the sign-off wire loads (``runs/model.txt``), leave
a residual skew of at most 0.0328, 0.0474 and 0.0552 UI. They train the trim to 10 to 12 at tt and 43 to
48 at ss_hot (``build/signoff/int2-logic``), and to its end code 0 at ff_cold, where the model's
duty-cycle error and offset at their limits ask for more than the trim reaches
(``doc/failures/clkbuf-trim-range.rst``). Its 15 edge cases, on tables written with the model's functions,
include two samplers' windows 10 ps wide and 13 ps apart at trim 32, which strobe centring pairs and the
trim brings together at trim 19. The ``reset`` bench finds no unknown output among 351 checked after reset.

Routed block
~~~~~~~~~~~~

The ``flow`` bench takes the logic through the kit's stock OpenROAD flow (``make flow``) and times the
routed block once at the slow and once at the fast library, each with its own arrival window of d from the
transistors (``flow/arrival.tcl``, written by ``make arrivals``) and the SPEF that OpenRCX extracted. Cells
and nets are derated by 5 %, early and late. The figures below come from the ``.ci/run`` of commit a21779b
(``runs/ci.txt``, logic, routed on the kit's Liberty).

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow library
     - Fast library
   * - Worst setup slack
     - 74.4 ps
     - 274.8 ps
   * - Worst hold slack
     - 54.2 ps
     - 20.4 ps
   * - Measured derate, early and late
     - 5.0 %
     - 5.0 %

The block has 9,870 cells in 1,372 µm² of cell area, without fill, decoupling and tap cells, and routes
with no violation. The run took 45.0 CPU minutes on two threads, against the 30 that the Ranzel
architecture allows the flow, because the detailed router's first two passes reroute every net
(``doc/failures/flow-route-time.rst``). To meet setup at the slow library, ``word_deser`` registers d before
the bit-slip shift and strobe centring compares its pairs a cycle later
(``doc/failures/flow-d-path-setup.rst``, ``doc/failures/flow-strobe-centre-pair.rst``).

.. image:: img/logic_layout.png
   :alt: Routed logic block, metal 2 to metal 6

The picture is the routed block of that run, drawn by ``make flow-plot`` with ``FLOW_WORK`` set to the
run's flow folder (``build/signoff/ranzel/spec/flow/tt/flow``).

Logic ports
~~~~~~~~~~~

A lane is one data bit (D0 to D7). Lane *n* takes ``d[8n+7:8n]``, where bit 0 is the earliest bit and the
even bits come from the rising-edge sampler, and delivers ``word[16n+15:16n]``, bit 0 earliest.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Clock
     - Function
   * - ``clk``
     - in
     - 1
     -
     - Host clock, 800 MHz
   * - ``reset_n``
     - in
     - 1
     - async
     - Reset, active low, which resets every register at once
   * - ``reg_address``, ``reg_write_data``, ``reg_write``
     - in
     - 6, 16, 1
     - clk
     - Register port, written at the next ``clk`` edge
   * - ``reg_read_data``
     - out
     - 16
     - clk
     - Register at ``reg_address``, one cycle after the address
   * - ``rdclk``
     - in
     - 1
     -
     - Word clock from the divider (``clkdiv`` c8), 800 MHz
   * - ``d``
     - in
     - 64
     - rdclk
     - Eight bits of each lane from ``deser``, changing 360 to 430 ps after each ``rdclk`` edge
   * - ``word``
     - out
     - 128
     - rdclk
     - The aligned word
   * - ``alive``
     - in
     - 1
     - async
     - Ungated strobe divided by 64, from ``stbgate``
   * - ``deskew_code``
     - out
     - 56
     - clk
     - 7-bit code of each bit's ``dly`` (c0 to c6), bit *n* at ``[7n+6:7n]``
   * - ``strobe_code``
     - out
     - 6
     - clk
     - ``sdly`` code (c0 to c5)
   * - ``trim``
     - out
     - 6
     - clk
     - ``clkbuf`` trim (t0 to t5)
   * - ``gate``
     - out
     - 1
     - clk
     - ``stbgate`` en
   * - ``divider_reset``
     - out
     - 1
     - clk
     - ``clkdiv`` rst
   * - ``termination_en``
     - out
     - 1
     - clk
     - ``rxterm`` en, on from the bias wait onwards but off in the unterminated short mode
   * - ``driver_en``
     - out
     - 1
     - clk
     - Enable of this die's own drivers (``predrv`` and ``drv`` en), from the control register
   * - ``mode``, ``slew``
     - out
     - 2, 3
     - clk
     - Link mode, and the drivers' slew code (s0 to s2)
   * - ``prbs_word``
     - out
     - 128
     - clk
     - PRBS7 words for the serialiser
   * - ``link_up``, ``link_error``
     - out
     - 1, 1
     - clk
     - The sequencer is in its run or its error state

Logic registers
~~~~~~~~~~~~~~~

Every register is 16 bits wide. Fields not listed read as zero. You must write every field of a register
at once.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - 0x00
     - CONTROL
     - read, write
     - [0] enable, [1] restart (write 1, reads 0), [2] sample (write 1, reads 1 while the snapshot is taken),
       [3] manual, [4] transmit
     - 0x0000
   * - 0x01
     - MODE
     - read, write
     - [1:0] mode (0 long, 1 short, 2 short unterminated), [6:4] slew code. A write retrains the link.
     - 0x0000
   * - 0x02
     - REFERENCE
     - read, write
     - [2:0] reference bit of strobe centring
     - 0x0003
   * - 0x03
     - STATUS
     - read
     - [3:0] state, [7:4] cause, [10:8] lane, [12] strobe write pending
     - 0x0000
   * - 0x04
     - STROBE
     - read, write
     - [5:0] strobe code, [13:8] trim. A write is applied by a gate step.
     - 0x2020
   * - 0x05
     - BIAS_WAIT
     - read, write
     - [15:0] clk cycles from enabling the receivers to looking for the strobe
     - 2048
   * - 0x06
     - TIMEOUT
     - read, write
     - [15:0] clk cycles that every wait may take
     - 0xffff
   * - 0x07
     - STEP
     - read, write
     - [7:0] settle cycles after each step, [15:8] window cycles over which errors are counted
     - 0x4010
   * - 0x08
     - HOLD
     - read, write
     - [7:0] clk cycles the divider stays held after the gate opens (at least 2 are taken)
     - 0x0008
   * - 0x10 to 0x17
     - DESKEW0 to DESKEW7
     - read, write
     - [6:0] deskew code, [11:8] bit-slip of the bit. A write is applied at once.
     - 0x0840
   * - 0x18 to 0x1f
     - ERRORS0 to ERRORS7
     - read
     - [11:0] words in error in the last window (saturating), [12] rising-edge sampler erred,
       [13] falling-edge sampler erred
     - 0x0000
   * - 0x20 to 0x27
     - POSITION0 to POSITION7
     - read
     - [6:0] the PRBS7 state at the end of the lane's word in the last window
     - 0x0000

The defaults suit the chip. The testbench writes BIAS_WAIT 16, TIMEOUT 200, STEP 0x0404 and HOLD 2, so
that a whole bring-up takes 4,000 to 5,000 ``clk`` cycles.

Channels
--------

Run: ``python3 -m channel.build`` (model, scikit-rf). Both channels are RLGC ladders with skin and
dielectric loss, a 1 nH bond wire and a 150 fF pad at each end of every conductor. The ngspice ladder's
pulse response agrees with an inverse FFT of the scikit-rf S21 within 0.1 % of the peak
(``tests/test_channel.py``). The plain sections between lossy ones run as one lossless line a conductor,
which took the long channel's ladder from 5312 to 2392 elements.

.. list-table::
   :header-rows: 1

   * - Figure at 6.4 GHz
     - Long channel
     - Short channel
   * - Differential insertion loss, D3
     - 8.02 dB
     - 2.00 dB
   * - Far-end crosstalk, D2 to D3
     - -29.96 dB
     - not modelled
   * - Far-end crosstalk, D3 to the strobe and the strobe to D4
     - -39.89 dB
     - not modelled

.. image:: img/channel_loss.png
