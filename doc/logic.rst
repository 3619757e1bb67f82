Control logic
=============

The control logic (``rtl/jelra_logic.sv``, module ``jelra_logic``) starts the PLL, chooses the oscillator band,
closes the loop and watches it for loss of lock. It runs on ``refo``, the squared 160 MHz reference from the
detector, and holds the registers through which the chip sets N, forces a band and trims the pump. It is
synthesisable SystemVerilog with one asynchronous reset input, no latches and no initial blocks.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``refo``
     - input
     - reference clock of the logic, from ``jelra_pfd``
   * - ``fbclk``
     - input
     - output of the last ``jelra_div23`` cell, the feedback period and over 1.6 ns high
   * - ``wide``
     - input
     - detector flag, high for a cycle after UP or DN outlasted t_PFD + 200 ps
   * - ``rst_n``
     - input
     - reset, active low, asserted asynchronously and released through two flops on ``refo``
   * - ``we``, ``addr[1:0]``, ``wdata[7:0]``
     - input
     - register write port, sampled on the rising edge of ``refo``
   * - ``rdata[7:0]``
     - output
     - register read data, registered, one cycle after ``addr``
   * - ``en``
     - output
     - enable of bias and oscillator
   * - ``hold``
     - output
     - ties vctrl to vmid and switches the pump off
   * - ``band[3:0]``
     - output
     - bank code in use, 0 the highest band and 15 the lowest
   * - ``p[3:0]``
     - output
     - divider program, N = 16 + p
   * - ``trim[2:0]``
     - output
     - pump trim code
   * - ``lock``, ``error``, ``busy``
     - output
     - status flags, also in the status register

For ngspice the wrapper ``jelra_logic_cosim`` (``rtl/jelra_logic_cosim.sv``) gathers the inputs into one vector
``in[14:0]`` and the outputs into ``out[23:0]``, because vlnggen orders the ports of its model itself.

.. list-table:: Vectors of ``jelra_logic_cosim``
   :header-rows: 1

   * - Bits
     - Signal
   * - ``in[0]``, ``in[1]``, ``in[2]``, ``in[3]``, ``in[4]``
     - ``refo``, ``fbclk``, ``wide``, ``rst_n``, ``we``
   * - ``in[6:5]``, ``in[14:7]``
     - ``addr``, ``wdata``
   * - ``out[0]``, ``out[1]``, ``out[5:2]``, ``out[9:6]``, ``out[12:10]``
     - ``en``, ``hold``, ``band``, ``p``, ``trim``
   * - ``out[13]``, ``out[14]``, ``out[15]``, ``out[23:16]``
     - ``lock``, ``error``, ``busy``, ``rdata``

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Function
   * - 0
     - ctrl
     - 3:0 ``p``, 4 ``override``, 5 ``start``
     - p = 1110, override 0, start 1
     - divider program (N = 16 + p), band override, sequence enable
   * - 1
     - band
     - 3:0
     - 8
     - code forced while ``override`` is set; reads back the code in use
   * - 2
     - trim
     - 2:0
     - 4
     - pump trim code
   * - 3
     - status
     - 0 ``lock``, 1 ``error``, 2 ``busy``
     - 0
     - read only

Because ``start`` resets to 1, the sequence runs by itself after reset release. Writing ``start`` = 0 stops it
and takes ``en`` low, and writing 1 again starts it from the bias wait. A write to ctrl that changes ``p`` returns
a running sequence to hold and band search. A write during the bias and start waits only sets the program that
the search then uses. Writes to the status register are ignored. The sequencer acts on a write to ctrl one
reference cycle after the register takes it, so that the port's input delay stays off its next-state logic.

Sequence
--------

.. list-table::
   :header-rows: 1

   * - State
     - Cycles of refo
     - en
     - hold
     - busy
     - Leaves when
   * - idle
     - any
     - 0
     - 1
     - 0
     - ``start`` is 1
   * - bias settle
     - 160 (1 µs)
     - 1
     - 1
     - 1
     - the wait ends
   * - oscillator start
     - 640 (4.0 µs), band 8
     - 1
     - 1
     - 1
     - the wait ends
   * - band search
     - 4 × (32 + 128 + 3), then 3 × (32 + 256 + 3)
     - 1
     - 1
     - 1
     - a code is chosen, or the target lies beyond the top or bottom band
   * - track
     - up to 640 (4 µs)
     - 1
     - 0
     - 1
     - 64 cycles without ``wide`` (lock), or the time-out
   * - retry
     - 32
     - 1
     - 1
     - 1
     - the wait ends, back to track
   * - locked
     - any
     - 1
     - 0
     - 0
     - loss of lock or a new ``p``
   * - error
     - any
     - 1
     - 1
     - 0
     - a new ``p`` or ``start`` = 0

The search counts the rising edges of ``fbclk`` in a window of reference cycles. At f = N·fref the count equals
the window length, so the target is 128 in a coarse window and 256 in a fine one. Each window follows a 32-cycle
settle after the band changes. The coarse search is binary over the four band bits, from the top bit. A bit is
kept when the count is at least 128, since a higher code is a lower band. It ends on the lowest band whose
frequency is still at or above the target. The chosen code and its two neighbours are then counted over 256
cycles, the chosen code first so that it wins a tie, and the code whose count lies nearest 256 is kept. Each
window's result reaches the sequencer three cycles after its last count (see *Clock-domain crossing*). The search
takes 1525 cycles (9.5 µs), so hold is released about 2325 cycles (14.5 µs) after reset release on a cold start.

When the search ends on code 0 with a count more than 4 below 256, or on code 15 with a count more than 4 above
it, the target lies beyond the top or bottom band and no band can be tuned to it. The error state is then entered
at once, and the loop stays in hold. A target closer than 4 counts to the end bands is tried in track, because a
band tunes at least half a step and one count either side of its mid-tune frequency.

In track the loop is closed. If lock is not declared within 640 cycles (4 µs), the fbclk edges counted over the
first 638 cycles since the release are compared with 638, the band moves by one code towards the target (up when the
feedback ran fast), and the loop is held for 32 cycles and released again. A second time-out, a step beyond code 0
or 15, or a time-out with ``override`` set enters the error state. With ``override`` set, the search is skipped
and track starts on the forced code at once.

The bias settle, oscillator start, band settle and time-out waits and the quiet cycles that declare lock are
parameters of ``jelra_logic`` (``BIAS_CYCLES``, ``START_CYCLES``, ``SETTLE_CYCLES``, ``TIMEOUT_CYCLES``,
``LOCK_CYCLES``) whose defaults are the product values. ``jelra.logic.build`` can only shorten them; the loop
bench's settling run, which starts in lock at its preset, shortens the lock wait to 16 cycles. The window lengths
and the loss rules are local parameters and cannot be changed at build time.

Lock and loss of lock
---------------------

Lock is declared after 64 consecutive reference cycles without ``wide`` in track. It is lost, and the sequence
returns to hold and band search, when either of the following occurs:

- ``wide`` is seen in more than 160 consecutive cycles (1 µs). This is longer than the slowest recovery from a
  200 ps reference step, so a step does not drop a healthy lock.
- the fbclk edges in a 128-cycle window differ from 128 by 2 or more. A window starts when lock is declared, so
  the pull-in before lock never counts against it.

The band is chosen at the temperature of the band search and then held. A band chosen at one end of the
temperature range does not reach the target at the other, so a temperature change of that size after lock loses
lock, and the loop searches and locks again as after a cold start. The converter clock is not locked meanwhile.

Clock-domain crossing
---------------------

The feedback pulse (about 350 ps) is shorter than the clock pulse that the kit flip-flops need at the slow
corner, so it clocks nothing. The edge counter is clocked by ``fbclk`` instead, which has the same period and
stays high for over 1.6 ns. The 11-bit count is held as six low bits and five high bits. The carry into the high
bits is registered one edge ahead, when the low bits reach 62, so the count is exact at every edge while each
increment fits the 2.9 ns period at the slow corner. The Gray code of the count is registered in the fbclk
domain (``fb_gray``), one edge behind the count, so that exactly one flop output changes at each fbclk edge and no
combinational glitch reaches the crossing. ``fb_gray`` leaves reset at the code of 2047, the count before zero,
so that its first change is a single bit as well. Two flops clocked on the falling edge of ``refo``
(``gray_meta``, ``gray_sync``) take it into the reference domain.

In lock the feedback edge, and with it the Gray count, moves within a few hundred picoseconds of the rising edge
of ``refo``. Sampling on the falling edge puts the capture half a period (3.1 ns) away from that change, so the
difference of two samples does not chatter between 0 and 1 from cycle to cycle. At any other phase, a sample
taken while one Gray bit changes resolves to the count before or after that edge, never to another value, and
the second flop gives the first a full period to settle.

Half a period is far too short for logic in sky130hd, so a plain register on the rising edge (``gray_held``)
takes the synchronised code, and the conversion to binary has a cycle of its own. It is a prefix XOR of four
levels into ``fb_count``, which reaches the count 2.5 to 3.5 reference cycles after the fbclk edge. The window
arithmetic after it is registered one operation a stage:

.. list-table::
   :header-rows: 1

   * - Stage
     - Registers
   * - 1
     - ``window_edges`` (``fb_count`` − ``window_start``, taken at the window's last cycle), ``track_edges``,
       ``monitor_edges``
   * - 2
     - ``coarse_high``, ``fine_distance``, ``window_below``, ``window_above``, ``track_fast``, ``track_slow``,
       ``monitor_slip``
   * - 3
     - ``fine_better`` (``fine_distance`` against the best so far)

Every window takes its first and last sample from ``fb_count``, so a window spans exactly 128 or 256 reference
cycles of counts. The sequencer acts on a search window three cycles after its last count, which adds three
cycles to each window in the sequence. It acts on a slip two cycles after the monitor window ends. The time-out
compares the edges of the first 638 cycles of track with 638, because its comparison is registered in two stages
before the 640th cycle. Eleven bits hold the fewer than 1400 edges that the fastest feedback (N = 16 on the top
band) gives in the 640-cycle time-out window, so the differences never wrap.

``wide`` is made by the detector on the falling edge of ``refo``, so the logic takes it through two flops on the
rising edge.

Reset
-----

``rst_n`` clears every flop at once. The reference-domain logic leaves reset through a two-flop release synchroniser
on ``refo``, and the counter leaves it directly, since the sequence does not use a count until the first band settle
ends, 832 cycles later. In reset ``en`` is low, ``hold`` high, the band 8, the program 1110 and the trim 4, and no
output is unknown.

The reset testbench ``rtl/jelra_logic_reset_tb.sv`` runs the wrapper in Icarus Verilog (``iverilog -g2012``),
holds ``rst_n`` low for four ``refo`` cycles and releases it between edges. It checks all 24 output bits for X
or Z one nanosecond into reset, after four clocked cycles in reset, and four cycles after release, and prints
``unknown_outputs``, the number of bits that were unknown at any of these points.

Co-simulation build
-------------------

``jelra.logic.build(folder, overrides)`` compiles the two RTL files with ``ngspice vlnggen`` into
``jelra_logic_cosim.so`` in ``folder``. Any Verilator error, or a library that is not written, raises
``BuildError``. ``jelra.logic.instance(name, library, inputs, outputs)`` returns the ``d_cosim`` model line and
the instance for 15 input and 24 output node names in the order of ``jelra.logic.INPUTS`` and
``jelra.logic.OUTPUTS`` (bit 0 first). d_cosim gives the first node of a list to the top bit of a vector, so the
instance lists the nodes from the top bit down. The model's output delay is 10 ps.

Testbench
---------

The logic bench (``jelra/benches/logic.py``, bench ``logic``, no corners) first runs the reset test in Icarus,
then builds the d_cosim library and closes the loop around it on the behavioural model at typical
(``jelra.model.typical_fit``, the tt fit in ``model/typical_fit.json``): the fitted oscillator over all 16 bands,
the model divider, detector with ``wide``, fitted pump and hold path, and the kit netlist of the filter. Every
wait has its product value. The model's cold-start time steps are used (10 ps while hold is low, 40 ps while
it is high). Each run starts with the filter discharged and releases reset at 20 ns. Register writes are placed a
quarter period after a reference edge.

The case ``reset_values`` compares the outputs at the three points of the reset test with their reset values,
with ``en`` and ``busy`` high after release. Three loop runs carry the other eleven cases. Each case is a group
of checks on the logic's outputs. The bench prints every check, ``failures`` (the number of failed checks, where a
case with no check counts as one) and ``unknown_outputs`` from the reset test. A failure of the reset test to
compile or run, or of any simulation, fails the bench.

.. list-table::
   :header-rows: 1

   * - Run
     - Case
     - Stimulus
     - Checks
   * - ``retarget``
     - ``cold_start_30``
     - reset release, N = 30
     - hold high through the search, then lock within 20 µs of release on a band whose mid-tune frequency lies
       within half a step and one count of the target, held to the next event with hold and error low
   * - ``retarget``
     - ``phase_step_200ps``
     - reference edges 200 ps earlier at 18 µs
     - lock and band unchanged from 17.5 to 21 µs
   * - ``retarget``
     - ``retarget_31``, ``retarget_30``
     - p written to 1111 at 21 µs and back to 1110 at 33 µs
     - lock dropped and hold raised within 0.2 µs of each write, the new program in use, lock declared again on
       an acceptable band
   * - ``retarget``
     - ``override_trim``
     - band written to the neighbour on the target's side and override set at 45 µs, trim 6 written at 49 µs
     - forced band in use and read back without a glitch, locked before the trim write, trim in use and lock
       kept through it
   * - ``unreachable``
     - ``cold_start_31``
     - p written to 1111 during the bias wait
     - as ``cold_start_30``, for N = 31
   * - ``unreachable``
     - ``phase_step_1500ps``
     - reference edges 1.5 ns earlier at 17.5 µs
     - a burst of ``wide`` of 20 to 140 cycles, so that the loss filter is exercised, and lock and band unchanged
       from 17 to 19.5 µs
   * - ``unreachable``
     - ``unreachable_16``
     - p written to 0000 (N = 16) at 19.5 µs
     - error set, lock never declared, hold high, busy low and status reading 010 at the end
   * - ``edges``
     - ``between_bands``
     - reference set so that 30·fref lies midway between the mid-tune frequencies of the band nearest 4.80 GHz
       and the next lower band
     - lock on one of the two
   * - ``edges``
     - ``loss_of_lock``
     - reference moved at 18 µs so that 30·fref lies half a step and one count above the top band
     - lock lost within 2 µs, then declared again
   * - ``edges``
     - ``band_edge``
     - as above
     - the new lock on band 0, status reading 001 at the end

Results
-------

Every figure below comes from one run of ``signoff sim signoff/jelra.toml logic`` on commit 2fd4ae5, the RTL with
the register stages of *Clock-domain crossing*, in Icarus and in Verilator, closed around the behavioural model with
the tt fit of ``model/typical_fit.json``. That fit was written by ``python3 -m jelra.model --write-typical`` from the tt model bench on the tree of commit
ff017e8 (committed in 73e9895), with ``jelra_pfd`` and ``jelra_cp`` extracted and the other cells on their
schematics, as its ``generated`` line says. No figure comes from transistors directly. The run printed ``failures`` = 0 and
``unknown_outputs`` = 0 and took 165 CPU seconds, of which the loop runs took 69 (``retarget``), 31
(``unreachable``) and 40 (``edges``). Earlier runs of the RTL before those stages, on the same fit and on the fit
from the schematic netlists, also passed every case.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
     - Outcome in the model
   * - ``reset_values``
     - pass
     - no output unknown at any of the three points, every reset value as listed above
   * - ``cold_start_30``
     - pass
     - lock 15.76 µs after release on band 9
   * - ``phase_step_200ps``
     - pass
     - lock and band 9 kept
   * - ``retarget_31``
     - pass
     - lock dropped on the write, declared again 10.4 µs later on band 6
   * - ``retarget_30``
     - pass
     - declared again 10.8 µs after the write on band 9
   * - ``override_trim``
     - pass
     - band 8 forced and read back, lock held through the trim write
   * - ``cold_start_31``
     - pass
     - lock 15.85 µs after release on band 6
   * - ``phase_step_1500ps``
     - pass
     - ``wide`` high for a burst of 33 cycles, lock and band 6 kept
   * - ``unreachable_16``
     - pass
     - error set, lock never declared, status reading 010
   * - ``between_bands``
     - pass
     - lock 16.03 µs after release on band 10, with the target midway between bands 9 and 10
   * - ``loss_of_lock``
     - pass
     - loss 0.43 µs after the reference moved, lock again 8.1 µs after the loss
   * - ``band_edge``
     - pass
     - the new lock on band 0

At N = 31 the target lies 35 MHz below band 5 and 18 MHz above band 6. Both fine counts lie within one count of
256, so the search may keep either, and this run kept band 6. A band reaches half a step and one count either
side of its mid-tune frequency, which is why the bench accepts every band within that distance.

In the model a 200 ps step raises ``wide`` for one cycle only. The 1.5 ns step is the case that keeps ``wide``
high for tens of cycles, well short of the 160-cycle loss filter.

The planted fault ``tests/faults/logic_short_loss_filter.patch`` bypasses the loss filter. It was applied with
``patch -p1`` to a copy of commit 2fd4ae5, and the logic bench run there printed ``failures`` = 6 (152 CPU
seconds). Lock dropped in ``phase_step_200ps`` and in ``phase_step_1500ps``, and ``retarget_31`` then found no lock
to drop.

Not run
-------

The bench runs at typical only, since the RTL has no corner, and the model's fit at ss and ff is not exercised
with the logic. The logic is not yet in the transistor loop, whose bench holds its outputs with sources. The
stock OpenROAD flow of the logic is a separate bench (``flow``).

Routed block
------------

``make flow`` runs ``flow/run.sh``, which takes ``rtl/jelra_logic.sv`` through the stock OpenROAD-flow-scripts in
``$FLOW_HOME`` for sky130hd, with ``flow/config.mk`` as its design configuration and ``flow/jelra_logic.sdc`` as its
constraints, to the routed and filled block (``6_final`` GDS, ODB, netlist and SPEF). The flow's work folders lie
under ``build/flow`` (``FLOW_WORK`` moves them), so nothing is written into ``$FLOW_HOME``. The flow's ``make lvs``
fails as installed and is not called. The script then times the block in one openroad session
(``flow/sta.tcl``): the slow and fast Liberty, the flow's SPEF at both, and the committed SDC read again against
the built tree. It writes ``build/flow/timing.rpt``.

The configuration:

- Synthesis reads the SystemVerilog through the slang frontend built into Yosys (``SYNTH_HDL_FRONTEND = slang``),
  with ``SYNTH_ARGS = -noabc``. The flow's own ABC mapping to the kit's cells still runs.
- ``CORNERS = slow fast`` with ``SLOW_LIB_FILES`` = ``sky130_fd_sc_hd__ss_100C_1v60.lib`` and ``FAST_LIB_FILES`` =
  ``sky130_fd_sc_hd__ff_n40C_1v95.lib`` from ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib``. The kit has no
  Liberty at the specification's ss 1.71 V 125 °C or ff 1.89 V −40 °C, and these are the nearest. Every repair
  works at both corners, with ``HOLD_SLACK_MARGIN`` and ``SETUP_SLACK_MARGIN`` of 0.05 ns.
- ``SKIP_CTS_REPAIR_TIMING = 1``, and ``flow/post_cts.tcl`` (``POST_CTS_TCL``) reads the SDC again once the tree is
  built, so that the port delays count from the mean clock arrival at the registers. It then runs the flow's
  timing repair and legalisation.
- ``CORE_UTILIZATION`` 30 %, ``PLACE_DENSITY`` 0.55, ``CORE_MARGIN`` 4 µm and ``SKIP_LAST_GASP``. With the default
  margin of 1.2 µm, two met3 pins on the right edge lay next to the via stacks of the grid's edge stripe. The
  router then needed 25 iterations to clear the two spacing violations, where it needs 5 in the run below.
  ``NUM_CORES`` comes from ``nproc``.

Constraints
~~~~~~~~~~~

The SDC declares no clock group and no false path. Between ``refo`` and ``fbclk`` either would outrank the
maximum and minimum delays on the crossing and remove their bounds. Every exception below covers only the paths
that it names.

.. list-table::
   :header-rows: 1

   * - Constraint
     - Why it is safe
   * - ``refo`` 6.25 ns, ``fbclk`` 2.9 ns
     - 2.9 ns is the shortest feedback period, N = 16 on the top band at the fast corner (about 340 MHz). The
       oscillator is slower at the slow corner, so the period is pessimistic there.
   * - uncertainty 0.1 ns setup and 0.05 ns hold. Derates of 0.95 early and 1.05 late on every cell and net delay
     - The derates add the 5 % to the slow and fast Liberty, in the flow's repair and in the timing report alike.
   * - ``we``, ``addr``, ``wdata``, ``rst_n``: input delay 2.0 ns max and 0.2 ns min after the rising edge of
       ``refo``, counted from the mean clock arrival at the registers (``at_mean_arrival`` of
       ``/opt/signoff/sdc.tcl``)
     - The chip's refo-domain registers drive these ports. Their clock arrives with this block's mean latency,
       and they switch a clock-to-output and a route after it. That is under 2 ns at slow and not before 0.2 ns
       at fast.
   * - ``wide``: input delay 1.5 ns max and 0.1 ns min after the falling edge of ``refo``
     - The detector changes ``wide`` after the falling edge (comment in the RTL). ``wide_sync`` takes it on the
       rising edge, half a period later, and the previous rising edge lies half a period before the change.
   * - every output: output delay 2.0 ns max and 0 min against the rising edge of ``refo``
     - ``rdata`` and the flags are read by the chip's refo registers, and the analog blocks take a new band,
       program, trim or enable within a reference cycle. The chip's registers need no hold beyond their clock.
   * - ``set_max_delay -ignore_clock_latency 2.9`` from the fbclk registers to ``gray_meta*/D``
     - At each fbclk edge one Gray bit changes, and successive changes leave the register at least 2.9 ns apart.
       When each bit reaches ``gray_meta`` within 2.9 ns of its clock pin, the bits' arrivals spread by less than a
       period. A sample then finds at most one bit in motion and resolves to the count before or after that edge.
       Clock latency is left out, since the two clocks have no fixed phase. ``-to gray_meta*/D`` confines the
       bound to the Gray bits, which are the only fbclk data that ``refo`` registers take.
   * - ``set_min_delay -ignore_clock_latency 0`` on the same paths
     - The sampling edge has no fixed phase to the count, so no hold relation between the two clocks applies.
       The minimum delay keeps a hold check on each bit all the same: the bit must change no earlier than the
       hold time of ``gray_meta`` after the launching fbclk edge, both taken at the register pins. A hold false
       path would remove the check altogether.
   * - ``set_max_delay -ignore_clock_latency 6.25`` from ``rst_n`` to the counter's ``RESET_B`` and ``SET_B``
       pins, and ``set_min_delay -ignore_clock_latency 0`` on the same paths
     - ``rst_n`` is timed to ``refo``, but it also releases the fbclk counter. Without these bounds, STA times the
       release against the nearest fbclk edge, which it finds 0.05 ns after a refo edge, and reported −2.8 ns of
       recovery slack at slow in the run of commit 42503f6. While ``rst_n`` is low ``en`` is low, so the
       oscillator and ``fbclk`` stop, and ``en`` rises three refo cycles after the release. The counter need only
       leave reset within a reference period, before the synchroniser leaves it two periods later. The minimum
       delay replaces the removal check against ``fbclk`` with one against the release's own launch: the release
       must arrive no earlier than the flop's removal time.

Apart from these two crossings no path runs between the clocks. The fbclk registers take no refo data, and
``check_setup`` reports no unconstrained endpoint, no loop and no multiply clocked register.

Bench
~~~~~

Bench ``flow`` (``python3 -m jelra.benches.flow``, no corners) runs ``flow/run.sh`` in its own signoff folder
and reads the reports. ``route_violations`` is the router's last count in the detailed-route log, checked
against the number of violations listed in its DRC report. ``antenna_violations`` is the net count of the flow's
antenna check after routing, and ``drc_violations`` is their sum. ``setup_slack_ns`` and ``hold_slack_ns`` are
the worst over both corners of the worst path of each path group, with the per-corner figures beside them. The
group ``path delay`` holds the maximum delays in setup and the minimum delays in hold, so ``hold_slack_ns``
covers the minimum delays as well. The bench also prints the worst slack of each bound (``gray_slack_ns``,
``gray_min_slack_ns``, ``reset_slack_ns``, ``reset_min_slack_ns``), ``cells``, ``area_um2``, ``wall_s`` and
``cpu_s``.

The bench fails when:

- a report is missing, cut short or unreadable.
- any of the 11 Gray bits into ``gray_meta``, at either corner, is not reported in the group ``path delay`` with
  its 2.9 ns ``max_delay``, or with its ``min_delay`` of 0.
- ``rst_n`` into the counter is not held by its maximum and minimum delays.

``tests/test_flow_bench.py`` checks the reading on reports of real runs in ``tests/cases``. These include the
corners in both orders, a report that is cut short or garbled, a report without the Gray maximum delay, one
without one of its bits, one with a hold false path in place of the Gray minimum delay, and the report of commit
42503f6, which has no minimum delays.

Figures
~~~~~~~

From ``signoff sim signoff/jelra.toml flow --corner tt`` on commit a81ef89. A ``flow/run.sh`` run of the same
sources before it gave an identical timing report.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - worst setup slack
     - 0.343 ns (fbclk counter, ``fb_high``)
     - 1.309 ns (``wide`` into ``wide_sync``)
   * - worst setup slack of the refo paths
     - 0.611 ns
     - 1.309 ns
   * - worst hold slack
     - 0.109 ns
     - 0.116 ns
   * - Gray bits into ``gray_meta``, maximum delay 2.9 ns
     - 1.599 ns
     - 2.531 ns
   * - Gray bits into ``gray_meta``, minimum delay 0
     - 0.450 ns
     - 0.131 ns
   * - ``rst_n`` into the counter, maximum delay 6.25 ns
     - 2.257 ns
     - 3.430 ns
   * - ``rst_n`` into the counter, minimum delay 0
     - 1.309 ns
     - 0.725 ns

The block has 1231 cells, 99 of them buffers and delay cells, and an area of 14,112 µm², on a 209.5 µm square
die. The router ends with 0 violations and the antenna check with 0 nets, so ``drc_violations`` = 0. Rows
``flow_routed``, ``flow_setup`` and ``flow_hold`` are met. The bench took 286 CPU seconds (its own and its
children's user and system time) and 285 s of wall time. Of the flow's 254 s, global routing with its repair took
72 s and detailed routing 158 s.

.. image:: layout_jelra_logic.png
   :alt: metal layers of the routed jelra_logic, met1 to met3 solid, the power grid's met4 and met5 in outline

Timing closure
~~~~~~~~~~~~~~

In the run of commit 42503f6 the worst setup slack was −9.17 ns at slow and −1.08 ns at fast. The Gray count was
then decoded and used straight from ``gray_sync`` on the falling edge of ``refo``. The decode, a chain of up to ten
XORs, the window subtraction, the fine distance, the choice of code and the sequencer's next state shared half a
period and needed about 12 ns at slow. The fbclk counter's increment and Gray conversion, in one path, missed by
0.22 ns at slow. The synthesised netlist, with ideal clocks and no wires, missed by 9.98 ns at slow and 1.17 ns at
fast, so the flow was not the cause.

The RTL now has the register stages described under *Clock-domain crossing*. The counter's increment is split with a
registered carry. The sequencer takes ctrl writes a cycle late, because the port's 2.0 ns input delay through the
write compare and the next-state logic left only 0.22 ns at slow in a flow run before that change. The worst setup
path at slow is now the counter's high-bit increment in its 2.9 ns period, a period that only the fast corner's
oscillator reaches.

Gate-level run
~~~~~~~~~~~~~~

``make flow-gates`` ran the logic bench once on the routed netlist ``6_final.v`` of the bench run above (commit
a81ef89), outside the sign-off (``signoff sim flow/gates.toml logic_gates --corner tt``, through
``flow/gates.py``). It was read with the kit's functional cell models without delays (``primitives.v`` and
``sky130_fd_sc_hd.v`` with ``FUNCTIONAL`` and an empty ``UNIT_DELAY``) and a copy of the co-simulation wrapper
without parameters (``flow/jelra_logic_gates_cosim.sv``). The bench is the one described above, unchanged: the
reset test in Icarus on the netlist, then the d_cosim library that vlnggen builds with Verilator from the netlist,
closed around the behavioural model at typical. vlnggen passes no ``--x-initial`` option, so Verilator starts the
flops at zero. Reset is low from the start of each run, and the Icarus reset test starts from unknown values.

Every case passed: ``failures`` = 0 and ``unknown_outputs`` = 0, in 189 CPU seconds (loop runs 74, 33 and 41).
Lock came 15.74 µs after release at N = 30 on band 9, and 15.25 µs at N = 31 on band 6. The ``wide`` burst was
33 cycles long, and the recovery after the loss of lock was on band 0. Without delays the run checks the
netlist's function, not its timing.
