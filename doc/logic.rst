Ranzel logic
============

The logic takes the eight deserialised bits of each lane at 1.6 GHz and delivers the 128-bit word at
800 MHz. It also brings the link up, centres the strobe on a reference bit, trims the two samplers'
clock edges against each other, deskews every bit and aligns the lanes with a bit-slip. It is
synthesisable SystemVerilog under ``rtl/``, one module a file, with ``ranzel_logic`` as its top.

Two 800 MHz clocks meet in it. ``rdclk`` comes from the strobe's divider and clocks the last 2:1 step, the
bit-slip and the PRBS checkers, so the word needs no FIFO. ``clk`` comes from the host and clocks the
sequencer, the training and the registers, so every time-out still counts while the strobe is gated or
absent. Status crosses from ``rdclk`` to ``clk`` through one request and acknowledge handshake. The codes
go from ``clk`` to the analog blocks as static levels.

.. list-table::
   :header-rows: 1

   * - Module
     - Clock
     - Function
   * - ``word_deser``
     - rdclk
     - Takes each lane's 8 bits on both edges, joins the last two words and selects 16 bits at the lane's slip
       into the output register
   * - ``prbs_check``
     - rdclk
     - Checks each sampler's bits of one lane against PRBS7, counts words in error and reports the lane's
       sequence position
   * - ``handshake``
     - both
     - Carries each status request to ``rdclk`` and its acknowledge back to ``clk``
   * - ``reset_sync``
     - either
     - Asserts a reset at once and releases it on the second clock edge
   * - ``prbs_gen``
     - clk
     - 16 PRBS7 bits a cycle, the same on every lane of a 128-bit word
   * - ``sequencer``
     - clk
     - Bring-up, the gate and divider order of every strobe step, measurement steps and time-outs
   * - ``strobe_centre``
     - clk
     - Finds the reference bit's eye for both samplers, sets the trim and then the strobe code
   * - ``deskew_train``
     - clk
     - Steps every bit's deskew code, centres each bit in its first whole eye and aligns the lanes
   * - ``regs``
     - clk
     - Control, codes and trim, error counters and status

Ports
-----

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
     - ``clkbuf`` trim (t0 to t5), 32 at reset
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

Registers
---------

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

Bring-up
--------

To bring the link up, you set the wait registers and write CONTROL with enable set. The sequencer then
goes through the states below and stops in run or in error. ``link_up`` and ``link_error`` follow it.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - What happens
     - Leaves for
   * - idle
     - 0
     - Gate closed, divider held and word clock side in reset. A strobe write is applied at once.
     - bias, when enabled
   * - bias
     - 1
     - Termination on, deskew codes preset to 64 and slips to 8 (unless manual). Waits BIAS_WAIT cycles.
     - alive
   * - alive
     - 2
     - Waits for eight edges of ``alive``
     - open, or error (cause 1) after TIMEOUT cycles
   * - open
     - 3
     - Releases the word clock side and opens the gate with the divider held, as in every gate step below.
       The first status handshake shows that ``rdclk`` runs.
     - centre, or run when manual
   * - centre
     - 4
     - Strobe centring and trim
     - deskew, or error (cause 3)
   * - deskew
     - 5
     - Deskew of every bit
     - align, or error (cause 4 or 6)
   * - align
     - 6
     - Lane alignment by the bit-slip
     - run, or error (cause 5)
   * - run
     - 7
     - The word is aligned. Strobe writes and snapshots are served.
     - idle on restart, a mode write or enable cleared
   * - error
     - 8
     - Gate closed and divider held. Cause and lane stay readable.
     - idle on restart or enable cleared

In run the codes stay as trained, and nothing follows the die's temperature. The strobe path is much
longer than a bit's data path, so the sampling point moves against the data as the temperature changes,
and codes trained at one end of the temperature range leave the samplers no margin at the other. Restart
the link after the die's temperature has moved since it trained.

With manual set, the sequencer skips centring, deskew and alignment and keeps the codes, trim and slips
that you wrote. You use this to apply codes found elsewhere, for example the codes that the training
found on the link model.

Every strobe step is a gate step. The sequencer closes the gate and asserts the divider reset together,
waits two cycles, loads the new strobe code and trim, waits two more cycles and opens the gate with the
divider still held. It releases the divider HOLD cycles later, at least two cycles (16 strobe cycles), and
``clkdiv`` takes the release on the strobe's low phase. A code step in a running strobe line can move an
edge by many steps and swallow a pulse, so the strobe code and trim never change with the gate open.

Every measurement step then waits SETTLE cycles, so the first words after a code change are dropped,
clears the counters by one snapshot, waits WINDOW cycles and takes a second snapshot. Deskew and slip
steps skip the gate and start at the settle wait.

Strobe centring
---------------

Centring uses the reference bit (D3 unless REFERENCE names another) with every deskew code at 64. It
sweeps the strobe code from 0 up, one gate step a code, and records each sampler's own runs of
error-free codes, up to four a sampler. The rising-edge sampler's runs come from the even bits of the
word and the falling-edge sampler's from the odd bits. The eye repeats every UI along the sweep, so
centring pairs the two runs, one of each sampler, that lie closest in code. The two windows need not
overlap at any trim. In the link model at ss_cold, with the 4-bit trim of the earlier ``clkbuf`` and the
strobe's offset and duty-cycle error at their limits, they lay apart at its last trim.

It does this at trim 16 and at trim 48. The difference between the two samplers' centres, in half codes,
is a straight line against the trim, and the trim from 0 to 63 that brings it nearest to zero is chosen.
A third sweep at that trim gives the strobe code, midway between the two samplers' centres. The first two
sweeps stay a quarter of the range in from its ends, because at trim 0 or 63 the two samplers' centres
can lie nearly half a UI apart at the slow corners, where the closest pair would be the wrong one.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Trim
     - Result
   * - 1
     - 16
     - Gap between the closest pair's centres
   * - 2
     - 48
     - Gap again, then the trim where the line crosses zero
   * - 3
     - the solved trim
     - Strobe code midway between the pair's centres

An edge of a run counts only where a failing code lies beside it inside the range. The gap of a pair
comes from the edges that both runs have, so a run cut by either end of the range still pairs with its
neighbour. Where a whole run is in the pair, the strobe code is placed from it and the gap. A sweep stops
at the first pair of whole runs that overlap, and otherwise at code 63. Centring fails with cause 3 when a
sweep finds no pair.

Deskew and alignment
--------------------

Deskew steps every bit's code together from 0, one code at a time. For each bit it takes the first run of
codes that opens and closes inside the range with both samplers error-free, and sets the bit to the
middle of it. A run that starts at code 0 or ends at code 127 is not whole and is passed over, so a bit
whose eye centre sits at either end of the range takes the next eye. The sweep stops once every bit has
its eye. A bit without one ends in error with cause 4 and its lane. One measurement at the new codes must
then be error-free on every bit (cause 6 otherwise).

Alignment holds the reference bit's slip at 8 and steps every other lane's slip from 0 to 15 until the
lane's sequence position equals the reference lane's. Every lane carries the same PRBS7 phase during
training, so equal positions mean equal bits. A lane that matches at no slip ends in error with cause 5.

.. list-table::
   :header-rows: 1

   * - Cause
     - Meaning
     - Lane
   * - 0
     - none
     -
   * - 1
     - strobe absent: ``alive`` gave fewer than eight edges within TIMEOUT cycles
     -
   * - 2
     - word clock stopped: a status handshake took more than TIMEOUT cycles
     -
   * - 3
     - no strobe eye on the reference bit
     - the reference bit
   * - 4
     - no whole eye within the deskew range
     - the first such bit
   * - 5
     - lane not aligned at any slip
     - the first such lane
   * - 6
     - errors at the centred deskew codes
     - the first such bit

Word, checkers and resets
-------------------------

``word_deser`` takes a lane's earlier group on the falling ``rdclk`` edge and the later one on the rising
edge, where it also holds the earlier group beside the later one. It selects 16 bits at the slip from the
last 32 of these registers and registers them. ``d`` changes midway between ``rdclk`` edges, so it goes
straight into registers and never through the shift or the checkers' flags. A slip of 9 or more puts a
group into the word at the second rising edge after it appears on ``d`` (1562.5 ps later). With a slip
of 8 or less, the word's newest bit comes from the group taken on the falling edge, 2187.5 ps before the
word edge.

Either sampler's bits alone form the same PRBS7, so ``prbs_check`` checks each sampler's bits against
the same sampler's bits 6 and 7 before, which needs no seed. It counts words with any failed check. A
snapshot copies the count, both samplers' error flags and the position into hold registers and restarts
the count. The host side reads them only after the acknowledge has come back, when they no longer change.

Every ``rdclk`` register resets at once on ``reset_n`` or on the sequencer's link reset, and leaves reset
through a two-flop synchroniser on ``rdclk``. The link reset is asserted in idle, bias and alive. The host
side of the handshake is cleared by the same link reset, so after a time-out neither half keeps a stale
request or acknowledge, and nothing waits for a stopped clock.

To read the error counters while the link runs, you write CONTROL with sample set (keeping enable), wait
until CONTROL bit 2 reads 0, and read ERRORS. The counts cover the words since the previous snapshot.

Synthesis
---------

``make synth`` reads the RTL with Yosys (``read_slang``), synthesises it, fails on any latch, and maps it to
the kit's slow (SS) RVT libraries with the flow's don't-use cells left out. The netlist and the cell
report go to ``build/synth/``. The last run gave 8,339 cells, 1,492 of them flip-flops, in about 7 s.

Place and route
---------------

``make flow`` takes the RTL through the kit's stock OpenROAD flow (OpenROAD-flow-scripts under
``$FLOW_HOME``) to a routed block, always in an empty work folder, ``build/flow`` unless ``FLOW_WORK``
names another. ``flow/config.mk`` is the design configuration and ``flow/constraint.sdc`` the
constraints, in ps and fF. Synthesis reads the RTL with ``read_slang`` and maps it to the slow (SS)
libraries, and timing repair works at the slow and the fast (FF) library at once, with 20 ps of margin
for setup and for hold. The core is square at 50 % utilisation. ``make flow-plot`` draws the routed
layout from the final GDS into ``doc/img/logic_layout.png`` with KLayout.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Constraint
   * - ``d``
     - ``rdclk``, both edges
     - the arrival window of ``flow/arrival.tcl``, ``-min`` the earliest change and ``-max`` the latest
   * - ``reg_address``, ``reg_write_data``, ``reg_write``
     - ``clk``
     - input delay of 500 ps (40 % of the period), and 0 ps for hold
   * - host and analog-block outputs, ``prbs_word``
     - ``clk``
     - output delay of 500 ps, and 0 ps for hold
   * - ``word``
     - ``rdclk``
     - output delay of 500 ps, and 0 ps for hold
   * - ``alive``, ``reset_n``
     - none
     - at most 1250 ps to their synchronisers, with no hold check

Every path between ``clk`` and ``rdclk`` is bounded by one period and has no hold check. Cells and nets
are derated by 5 %, early and late. ``prbs_word`` comes from a ``clk`` register, so it is timed against
``clk``. ``flow/arrival.tcl`` gives the earliest and latest change of ``d`` against each ``rdclk`` edge at
the slow and the fast corner, ``d_arrival(slow,min)`` and so on, in ps. ``make arrivals`` writes it from
the capture bench's transistor runs at ss_hot, ss_cold, ff_hot and ff_cold (``runs/arrival.txt``), and
gives 397.4 to 429.6 ps at the slow corners and 359.9 to 388.6 ps at the fast ones. A timing session that
loads one library sets ``timing_corner`` to ``slow`` or ``fast`` and gets that corner's window. The flow loads both libraries, so it takes the earliest and the latest change of either.

The flow bench (``benches/flow.py``, sign-off bench ``flow``) runs ``make flow`` in its own run folder on
two threads. It then times the routed block in a fresh OpenROAD session for each library
(``flow/timing.tcl``): the slow library with the slow window and the fast library with the fast one, both
on the SPEF that OpenRCX extracted from the routed block with the platform's rules. It prints the worst
setup and hold slack of every path group at each library, ``route_violations`` from the detailed router's
DRC report of the final route (checked against the count in its log), ``derate_pct``, the cell count and
area without fill, decoupling and tap cells, and ``cpu_s`` over every process that it started.
``derate_pct`` is measured. On the worst setup path and the worst hold path that each have a cell arc and
a net arc of at least 2 ps, it compares the longest of each against the same path with the derate unset,
late on the setup path and early on the hold path, and gives the smallest change to 0.1 %. A missing
report or section, or a line that it cannot read, fails the bench. You run it with
``signoff sim signoff/ranzel.toml flow --corner tt``.

The ``.ci/run`` of commit a21779b (``runs/ci-a21779b.txt``), on the arrival window that ``make arrivals`` wrote,
gave the figures below. An earlier run on a provisional window of 380 to 430 ps and 330 to 390 ps
(``build/signoff/flow-bench``, ``runs/flow.txt``) gave setup slacks of 76.8 and 273.0 ps and hold slacks of
62.6 and 26.7 ps.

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

.. image:: img/logic_layout.png
   :alt: Routed logic, metal 2 to metal 6, from the flow bench of that run

The image shows that run's routed block (``make flow-plot FLOW_WORK=build/signoff/ranzel/spec/flow/tt/flow``),
with M2 blue, M3 green, M4 red, M5 yellow and the power grid's M6 violet, and the cells' own layers left
out. It routed with no violation, with 9,870 cells in 1,372 µm² of cell area. The run took 45.0 CPU minutes
on two threads, against the 30 CPU minutes that the Ranzel architecture allows the flow (see the failure
note on the flow's run time). The sign-off fault ``flow_late_derate`` types the late derate as 1.005. In a
copy of the project with that patch, the bench read 0.5 % with every other row met, so ``flow_derate``
fails on its figure (``runs/flow.txt``).

Testbench
---------

The logic bench (``benches/logic.py``, sign-off bench ``logic``) compiles the RTL with
``benches/logic_tb.sv`` in Icarus. The testbench models the front end behaviourally from four tables of
the link model (``data_delay``, ``strobe_rise``, ``strobe_fall`` and ``eye``, one 32-bit hex entry a line in
femtoseconds). For each group of four strobe cycles it places each bit's two samplers from the current
codes, trim and the bit's skew, and returns the PRBS7 bit when the sampling phase lies in the bit's eye
and a pseudo-random bit when it does not. A sampler decides the bit whose own window, counted from that
bit's crossing, holds the phase. The tables give window starts modulo a UI, so the falling-edge window
is taken as the copy nearest the rising-edge one, since both samplers of a bit are the same circuit. The
divider runs only while the strobe is present, the gate is open and the divider reset is released. The
testbench refuses a missing, short or unknown table.

Two monitors run throughout. One fails any strobe code or trim change while the gate is open or was open
in the cycle before, any gate opening without the divider held, and any divider release less than two
cycles after the gate opened. The other fails any status answer that was captured before its request,
or that arrives with no request outstanding.

The bench trains over 20 fixed skew seeds of up to ±0.5 UI a bit on the tables committed for tt, ss_hot and
ff_cold in ``tests/cases/tables/``. Each training must end in run with every bit's worse sampler within
0.1 UI of its eye centre, no monitor failure, and 24 words in which all eight lanes carry the same PRBS7
bits. It then runs edge cases on tables that it writes with the model's own table writer, with linear
delays and a trim that moves each edge 0.5 ps a code about code 32:

- eye centres at the first and the last deskew code
- a falling eye 6 ps later and 7 ps earlier than the rising one, which the trim must take out
- narrow eyes of 10 ps whose two samplers' windows lie 13 ps apart at the nominal trim 32, which
  centring must pair and the trim must join
- lanes whose eyes lie whole UIs apart, which the bit-slip must align
- a bit whose eye never opens, on D5, on the reference bit, and on D3 with D5 as the reference
- an absent strobe, which must time out with cause 1 within eight cycles of TIMEOUT
- the strobe lost during deskew, which must time out with cause 2, then a new bring-up that must train
  with no stale handshake
- register reset values, writes, overrides of codes and strobe, error counters on a lane moved out of its
  eye, a manual bring-up, a change to the terminated short mode, and a change to the termination-off mode
  (mode 2) that must leave the run state, turn ``termination_en`` low and train again with the mode and
  slew code read back
- ``prbs_gen`` against the reference PRBS7
- a missing, a short and a garbled table, which the testbench must refuse

It prints ``failures`` and ``cases``, the worst residual of each corner, and its CPU time. You run it with
``signoff sim signoff/ranzel.toml logic --corner tt``.

The training harness in ``ranzel/training.py`` runs the same testbench for the model and lane benches.
``train(tables, skews, seed, folder)`` takes a folder of tables, a ``Tables`` object or a mapping of the
four arrays, and skews in femtoseconds, and returns the state, cause, codes, trim, slips, the bench's
checks and a trace of every step. ``residuals()`` gives each bit's distance from its eye centre in UI.

The reset test (``benches/reset.py``, bench ``reset``) holds ``rdclk`` stopped and the gate closed, asserts
``reset_n`` at power-up and again after a run that filled the word with unknown data, and checks all 351
output bits at each point and while it reads every register address. It prints ``unknown_outputs`` and
``outputs_checked``. The sign-off fault ``word_sync_reset`` makes the word deserialiser's reset synchronous,
which leaves the 128 word bits unknown and fails this test.
