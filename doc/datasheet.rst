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

RESULTS_SECTIONS
