.. ======================================================================
.. controller.rst : synthesizer controller datasheet section
.. ======================================================================

Controller
==========

1. Design
---------

The controller is synthesisable SystemVerilog in rtl/, one module a
file, with pll_controller as its top. It powers the synthesizer up,
picks the oscillator band and the pump current from its own frequency
monitor, closes the loop, detects lock and watches for loss of lock.
Everything runs on clk_ref (250 MHz) except the monitor's edge counter
and the register that holds P and S, which run on clk_div, the divider
output. reset_n is asserted
asynchronously and released through a two-flop synchroniser in each
clock domain, so the clk_div side stays in reset until the divider
toggles.

The modules are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - pll_controller
     - top level, output multiplexers, monitor sharing
   * - divide_crossing
     - P and S handed to clk_div and held on its falling edge
   * - register_block
     - bus registers
   * - sequencer
     - power-up, calibration and lock state machine
   * - band_search
     - band search on 256-cycle windows
   * - pump_calibration
     - preset bracketing on 1,024-cycle windows and pump code
   * - lock_detector
     - lock and loss of lock on back-to-back 256-cycle windows
   * - frequency_monitor
     - window timer, toggle handshake and clk_div edge counter
   * - reset_synchronizer, bit_synchronizer
     - reset release and level synchronisers

2. Ports
--------

The ports of pll_controller are given in the table below. The bus is
APB-style with no wait states.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - clk_ref
     - in
     - 1
     - reference clock, 250 MHz
   * - clk_div
     - in
     - 1
     - divider output, up to 1.05 GHz
   * - reset_n
     - in
     - 1
     - asynchronous reset, active low
   * - bus_select, bus_enable, bus_write
     - in
     - 1 each
     - transfer control
   * - bus_address
     - in
     - 3
     - register address
   * - bus_write_data
     - in
     - 16
     - write data
   * - bus_read_data
     - out
     - 16
     - read data, valid in the access phase
   * - bus_ready
     - out
     - 1
     - held at 1
   * - bus_error
     - out
     - 1
     - refused transfer, valid in the access phase
   * - band
     - out
     - 3
     - oscillator band code
   * - icp
     - out
     - 4
     - pump code, Icp = 5 uA x (3 x code + 25) / 3
   * - p, s
     - out
     - 3, 2
     - divider moduli, N = 4P + S, on the falling edge of clk_div
   * - preset
     - out
     - 3
     - preset code, tap p + 4, the taps one pump reference current
       times 5 kOhm apart about vdd/2 at tap 7
   * - enable
     - out
     - 1
     - synthesizer enable
   * - hold
     - out
     - 1
     - ties vctrl to the preset and turns the pump off

3. Registers
------------

The register map is given in the table below. Every register is 16
bits wide and unused bits read 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Reset
   * - 0x0
     - CONTROL
     - read, write
     - 0x0006
   * - 0x1
     - DIVIDE
     - read, write
     - 28
   * - 0x2
     - BAND
     - write override 0 to 7, read band in use
     - override 4
   * - 0x3
     - PUMP
     - write override 0 to 15, read code in use
     - override 8
   * - 0x4
     - STATUS
     - read, write 1 to clear bit 1
     - 0x0000
   * - 0x5
     - MONITOR
     - read only
     - 0x0000
   * - 0x6
     - MONITOR_CONTROL
     - read, write
     - 0x0000

The fields are given in the table below.

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Field
     - Description
   * - CONTROL
     - 0
     - enable
     - starts the sequence from OFF, and returns to OFF when cleared
   * - CONTROL
     - 1
     - auto_calibrate
     - runs SEARCH and GAIN after HOLD, otherwise the sequencer waits in HOLD
   * - CONTROL
     - 2
     - relock
     - repeats the calibration after a loss of lock
   * - CONTROL
     - 3
     - band_override
     - drives band from BAND and skips SEARCH
   * - CONTROL
     - 4
     - pump_override
     - drives icp from PUMP and skips GAIN, and when cleared outside a calibration keeps the code the loop runs with
   * - CONTROL
     - 5
     - restart
     - write 1 to restart the calibration from HOLD, reads 0
   * - DIVIDE
     - 4:0
     - N
     - 16 to 28
   * - BAND
     - 2:0
     - band
     - override on write, band in use on read
   * - PUMP
     - 3:0
     - code
     - override on write, code in use on read
   * - STATUS
     - 0
     - locked
     - two exact windows seen and none lost since
   * - STATUS
     - 1
     - loss_of_lock
     - sticky, write 1 to clear, a loss in the cycle of the clear sets it
   * - STATUS
     - 2
     - calibration_failed
     - cleared when a calibration starts
   * - STATUS
     - 3
     - no_clock
     - the last window had no handshake
   * - STATUS
     - 4
     - busy
     - calibration or lock acquisition in progress
   * - STATUS
     - 10:8
     - state
     - sequencer state code of section 4
   * - MONITOR
     - 11:0
     - count
     - last 1,024-cycle count, saturating at 4,095
   * - MONITOR
     - 15
     - valid
     - cleared by a single request, set by the next count
   * - MONITOR_CONTROL
     - 0
     - single
     - write 1 for one measurement, reads 1 until its count is in MONITOR
   * - MONITOR_CONTROL
     - 1
     - continuous
     - back-to-back measurements

The following transfers are refused with bus_error and change no
register:

* a DIVIDE write outside 16 to 28,
* a BAND write above 7 and a PUMP write above 15,
* a write to MONITOR,
* a read or write of address 0x7.

An accepted DIVIDE write restarts the calibration from HOLD unless the
sequencer is in OFF or BIAS.

When pump_override is set and no GAIN has finished since the last
restart, the calibrated code register takes the PUMP value. Clearing
pump_override in lock then leaves icp at the code the loop locked with.
After a GAIN, clearing pump_override returns icp to the calibrated
code.

The divider's counters take P and S on their load edge, where fb
rises, and in lock clk_ref rises there too, so a code driven from
clk_ref could reach a load edge with some bits old and some new (23 to
24 changes four of the five). The DIVIDE value therefore crosses to
clk_div by a toggle handshake (divide_crossing). The clk_ref side
copies the register into a sent register only while no toggle is
unanswered, the toggle passes a two-flop synchroniser on the falling
edge of clk_div, and the held register takes the sent value on the
next falling edge, one prescaler period after a load edge. Every flop
of the clk_div side runs on the falling edge, so no path has only
fb's high time. The held value
reaches p and s two to three divider periods after the write, and
while the divider is stopped the outputs keep their old value (28 after
reset). The answer toggle returns through a synchroniser on clk_ref.
flow/constraint.sdc declares both toggles' first stages and the path
from the sent register into the held register as false paths, and
times p and s against the rising edge of clk_div that follows their
launch.

Software measurements run while the sequencer leaves the monitor free,
that is in OFF and while it waits in HOLD. In LOCKED the MONITOR
register is loaded with the sum of every four lock windows, and the
1,024-cycle GAIN windows load it as well. Section 6.1 gives the rules
that share the monitor.

4. Sequence
-----------

Setting enable starts the sequence below. Each state holds the outputs
of its row.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Length
     - hold
     - Action
   * - 0
     - OFF
     - while enable is 0
     - 1
     - enable output low
   * - 1
     - BIAS
     - 250 cycles
     - 1
     - bias settles
   * - 2
     - HOLD
     - 64 cycles, then until the monitor is idle
     - 1
     - band 4, preset 3, pump off
   * - 3
     - SEARCH
     - 4 or 5 windows
     - 1
     - band search at preset 3
   * - 4
     - GAIN
     - 2 or more windows
     - 1
     - preset bracketing, pump code
   * - 5
     - CLOSE
     - 1 cycle
     - 0
     - hold released, pump on
   * - 6
     - WAIT_LOCK
     - up to 8 windows
     - 0
     - lock acquisition
   * - 7
     - LOCKED
     - until loss of lock
     - 0
     - lock tracking

Every change of band or preset is followed by a 64-cycle wait before
the next window. A window's count is taken 16 cycles after it ends
while clk_div runs above 55.6 MHz (section 6). HOLD waits longer only
when a software window is still open.
The number of reference cycles from entering BIAS to CLOSE is

  cycles = 1,776 + 338 (w - 1) + 1,106 (g - 1) + 64 m

where w is the number of SEARCH windows (5, or 4 when the binary steps
end in band 7), g the number of GAIN windows (3 or more) and m is 1 when the search
ends by moving back to its nearest band. model/calibration.py computes
the same figure. A calibration that succeeds never runs clk_div below
100 MHz, because band 7 must count at least 224 and lies at most 2.0
times above band 4 in every corner's band table, so every count in it
is taken at 16 cycles.

5. Calibration arithmetic
-------------------------

5.1 Band search
~~~~~~~~~~~~~~~

SEARCH counts clk_div edges over 256-cycle windows, with vctrl held at
preset 3 (tap 7 of 14, mid-window), against a target of 269 (TARGET in
rtl/band_search.sv, which model/calibration.py reads). It starts in
band 4, steps 2 bands and then 1 band (up when the count is below 269,
down otherwise), and then measures the two neighbours of the band
reached. Of the three, the band whose count is nearest 269 is kept, and
ties keep the earlier measurement in the order reached band, lower
neighbour, upper neighbour. Calibration fails when band 7 counts below
224 or band 0 above 288 (a pull range of 32 about 256), and the band
then returns to 4 for HOLD.

The target is 256 x 1.05, rounded. A band whose mid-window frequency is
5% above N x fref locks near the log middle of its range over the
control window, so it keeps room for the ring's drift in either
direction and one calibration holds from -40 to 125 C. Aiming at 256
itself put some lock points close to a window end. The room of an N is
the distance from N x fref to the nearer window end at the other end of
the temperature range. Its smallest value over N, from a simplified
search (the band nearest the aim at mid-window) on scratch sweeps of
the ring, was 3.5, 8.6 and -0.3% at tt, ss and ff aiming at 256, and
3.8, 5.0 and 4.6% aiming at 269 (schematic,
doc/notes/range-after-calibration.md, section 5).

5.2 Pump code
~~~~~~~~~~~~~

GAIN counts over 1,024-cycle windows against 1,024. It starts at preset
3, steps one preset code towards the target, and stops when two
adjacent codes bracket 1,024 (one count below and one at or above). It
fails when it reaches code 0 or 7 without a bracket or a window has no
clock, and the preset then returns to 3 for HOLD. It then takes a
third code next to the pair: the one before the pair when the walk
measured it, otherwise one more window at the next code on (1 or 5,
since a walk from 3 that brackets at once ends at 2 or 4). So GAIN
takes three windows, or more when the walk is longer.

With the counts a, b and c of the three codes in rising order, the
difference dC of the two bracketing counts and

  local = (c - a) x dC + 2 x (c - 2b + a) x (1,024 - b)

which is 2 x dC times the slope of the parabola through the three
counts at the point where it crosses 1,024 (that point lies
(1,024 - b) / dC codes from b), the pump code is the first code of 0
to 15 that minimises

  \| (3 x code + 25) x local - 6 x 643 x dC \|

Where local comes out at zero or less, 2 x dC x dC (the chord of the
pair) stands in. The pump's current is (3 x code + 25) / 3 code steps
of 5 uA (25 fins always on and 3 fins a code step), so this is
(code + 25/3) x slope against 643, GAIN_TARGET in rtl/pump_calibration.sv,
which the calibration replay (model/calibration.py) reads from there,
so the two aim at one value. The target 643 is 675 x 5.0 / 5.25: 675 is
the design loop gain (16.5e3 A Hz/V at 0.70 V, a 5.25 MHz unity gain
with 2.0 kOhm) in counts with a 5 uA step, and the pump delivers 5 to 6%
more than its nominal current in the upper part of the control window
where the loop locks (pump bench, doc/notes/gain-spread.md). The aim was
raised from 4.5 MHz (551) so that the passive box sits inside the
bandwidth window at every corner (doc/notes/gain-spread.md). Every
product comes from one shift-add unit, one multiplier bit a cycle, in
62 cycles: local (26 cycles), the chord (13), the choice, 3 x slope,
25 x slope and less 6 x 643 x dC, the distance of code 0. The scan of
the 16 codes then adds 3 x slope a code with the same adder, one code
a cycle.

The preset is the bracketing code whose count is nearer 1,024, the
code at or above 1,024 on a tie. After a 64-cycle wait the loop
closes.

5.3 Lock and loss of lock
~~~~~~~~~~~~~~~~~~~~~~~~~

From CLOSE the monitor runs back-to-back 256-cycle windows. Lock is
declared after two consecutive windows that count exactly 256, and
WAIT_LOCK gives up with calibration_failed after 8 windows. In LOCKED
the running sum of (count - 256) is kept over the windows, and
loss_of_lock is set when it reaches 1 in magnitude. With relock set the
sequencer returns to HOLD and calibrates again, otherwise it returns to
WAIT_LOCK with the windows still running.

6. Frequency monitor
--------------------

Each window boundary toggles a request flop that is launched on the
falling edge of clk_ref. In lock the divider edges fall near the rising
edges of clk_ref, so a boundary reaches the clk_div synchroniser about
2 ns from any divider edge and the count is exact. The clk_div side
captures its 12-bit saturating counter at each boundary it sees and
echoes the request level back through a synchroniser. The window timer
takes the count 16 cycles after a window ends, or later as soon as the
end boundary's echo is back, and at most 64 cycles after the end. If
either boundary was not echoed by then, the count is 0 and no_clock is
set, so SEARCH and GAIN fail, LOCKED reports loss of lock and WAIT_LOCK
gives up after 8 windows. A window whose start was not echoed is
reported at 16 cycles.

The echo of a boundary leaves on the falling edge of clk_ref, passes
two clk_div flops, turns the counter on a third clk_div edge and
returns through two clk_ref flops. It is back within
ceil(0.5 + 3 x 250 MHz / f_div) + 2 cycles, which exceeds 16 below
55.6 MHz. The slowest clk_div of the band tables is the foot of band 0
at N = 28, given in the table below with its latest echo.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 0 foot
     - clk_div at N = 28
     - Latest echo
   * - tt
     - 1.73 GHz
     - 61.8 MHz
     - 16 cycles
   * - ss
     - 1.13 GHz
     - 40.4 MHz
     - 22 cycles
   * - ff
     - 2.91 GHz
     - 103.9 MHz
     - 16 cycles

The band feet come from the osc bench's schematic sweep at wire_scale 1
in the two-core sign-off run of commit 5dbc669 (doc/bands.rst). The
64-cycle limit holds down to about 12.2 MHz, under a third of the
slowest clk_div. Keeping 16 cycles as the earliest report leaves every
window's timing, and so the replay's cycle counts, unchanged wherever
clk_div runs above 55.6 MHz.

The request and echo paths are asynchronous, and flow/constraint.sdc
declares them as false paths into the first stage of each synchroniser,
with the count's path from clk_div into its clk_ref register.

6.1 Monitor ownership
~~~~~~~~~~~~~~~~~~~~~

The monitor runs one window at a time and ignores a start while a
window is open or its count is pending. Its users are ordered by the
rules below.

* Software windows start only in OFF and while the sequencer is parked
  in HOLD (auto_calibrate clear, or calibration_failed set). Leaving
  OFF, or setting auto_calibrate in HOLD, ends that turn, so a
  continuous reading is not renewed and its open window runs to its
  end.
* HOLD leaves for SEARCH, GAIN or CLOSE only when the monitor is idle,
  so every SEARCH, GAIN and lock window is opened by its own block, and
  the lock detector's windows are 256 cycles long.
* A single request stays set until its count is in MONITOR. A request
  made while the sequencer holds the monitor is queued. It runs once
  the sequencer parks, or in LOCKED it is answered by the next sum of
  four lock windows.
* A software window cut short by clear (a DIVIDE write, enable
  cleared, restart or relock) leaves its request set, so it runs again
  once the monitor is free. A request is therefore never dropped, and
  no status bit for an aborted reading is needed.

7. Verification
---------------

The logic bench (signoff bench logic, rows at tt) runs the RTL in
Icarus under cocotb. A Python model drives clk_div, high for four of
every N oscillator cycles as fb is, from the oscillator
curve of the bench's own oscillator sweep at tt (schematic): at the
preset tap while hold is asserted, and from a phase-domain loop of
pump, loop filter and oscillator after CLOSE. The model oscillator's
phase runs on across monitor windows, so each count is the floor of the
expected count or one more. The replay in model/calibration.py is fed
the counts that the controller measured and must give the same windows,
band, preset, pump code and cycles to CLOSE, with every count the
curve's count or one more. Where one count decides the calibration (N =
17, 22 and 26 at tt), the controller's codes can differ from those of
the replay on rounded-down counts, which the other benches use
(doc/notes/logic-bench-real-phase.md). The bench also lints rtl/ with
Verilator and runs an Icarus reset test: three resets (power-on and two
in mid-sequence), each followed by a read of every address in the bus's
access phase and of STATUS and MONITOR after a window, with clk_div
started after release, running through reset or stopped during it, and
every one of the 37 output bits counted.

The cases are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Case
     - Pass condition
   * - lock_every_n, N = 16 to 28
     - LOCKED, no loss of lock over four more windows, every window of its state's length
   * - unreachable, oscillator x 0.5 at N = 28 and x 2.5 at N = 16
     - calibration_failed, loop never closed, read again 7,000 cycles later with hold watched throughout
   * - no_clock, divider stopped in SEARCH, WAIT_LOCK or LOCKED
     - calibration_failed and no_clock, with loss_of_lock when stopped in LOCKED
   * - single_slip
     - relock within two windows of one slipped cycle, and lock again
   * - slow_slip, oscillator 0.07% slow
     - loss of lock within 12 windows
   * - bad_writes
     - refused DIVIDE values and address 0x7 flagged, overrides reach the outputs
   * - divide_during_calibration
     - a DIVIDE write in GAIN restarts the search and locks with the replay's codes
   * - divide_at_load_edge, N = 23 to 24 in lock
     - the write's clk_ref edge within 50 ps of a clk_div rising edge, and P and S change once, together, on a falling edge of clk_div at least 250 ps from every rising edge
   * - monitor_every_band, N = 16 and 28
     - a valid reading in every band within one count of the curve, some count above the floor, and a continuous reading that follows a band change made part-way through a window
   * - reading_before_calibration: a continuous reading left on before calibration at N = 28, a single reading requested in OFF before calibration at N = 24, and a continuous reading before a start with both overrides
     - LOCKED at the replay's band, preset and pump code (with both overrides at the first N whose replay keeps preset 3), lock held over four windows, every window of its state's length
   * - slow_clock_reading, clk_div at 40 MHz and at the band 0 foot of section 6 for each corner
     - a valid single reading within 1 of 1,024 x f_div / 250 MHz, no_clock clear, the count taken no earlier than 16 cycles after the window and no later than the latest echo of section 6
   * - aborted_reading, a single reading in HOLD cut by a DIVIDE write 200 cycles later
     - the request runs again and MONITOR reads valid, within 1 of the count at the new N
   * - queued_reading, a single request made in SEARCH
     - answered in LOCKED with 1,024 and valid
   * - loss_set_beats_clear
     - a lock_lost pulse in the cycle of a write 1 to clear leaves loss_of_lock set
   * - refused_writes
     - BAND 8, 15 and 0x102, PUMP 16 and MONITOR writes get bus_error, and every register and output keeps its value
   * - pump_override_cleared
     - a passing override returns to the calibrated code, and after a lock under both overrides clearing pump_override keeps the code in use and the lock
   * - failure_parks, a failed SEARCH (oscillator x 0.5 at N = 28) and a failed GAIN (band 3 held at N = 28)
     - parked in HOLD at preset 3, and at band 4 after the failed SEARCH
   * - lint, replay_agreement
     - no Verilator warning, the replay on the controller's own counts equal to the controller, every count the curve's or one more

Each case of the monitor and register rows above is also run by
tests/test_controller_faults.py on copies of rtl/ with a deliberate bug
from tests/faults/ applied, and must fail there. The bugs are listed in
the table below.

.. list-table::
   :header-rows: 1

   * - Patch
     - Broken part
     - Cases that fail
   * - hold_ignores_monitor
     - HOLD leaves with a software window open
     - reading_before_calibration, all three
   * - short_handshake
     - count taken at 16 cycles whether or not the echo is back
     - slow_clock_reading at 40 MHz and at the ss foot
   * - single_cleared_at_start
     - single request cleared when its window starts
     - aborted_reading, queued_reading
   * - clear_beats_loss
     - write 1 to clear decoded after the lock_lost set
     - loss_set_beats_clear
   * - band_value_unchecked, monitor_writable
     - BAND range and MONITOR write not refused
     - refused_writes
   * - override_code_dropped
     - calibrated code does not take the override's
     - pump_override_cleared
   * - search_failure_stays, gain_failure_stays
     - band or preset left where the failure happened
     - failure_parks for SEARCH or GAIN

The bench's own checks are run the same way by
tests/test_logic_bench_faults.py, with the deliberate bugs of the table
below applied to copies of the harness or of rtl/.

.. list-table::
   :header-rows: 1

   * - Patch
     - Broken part
     - What fails
   * - harness_phase_reset
     - the harness sets the oscillator back at every window
     - monitor_every_band, every count the floor
   * - monitor_single_only
     - software continuous mode removed from the RTL
     - monitor_every_band, the continuous reading
   * - unreachable_late_close
     - the loop closes late after an unreachable target
     - unreachable
   * - reset_state_unreset
     - no_clock, loss_of_lock and the monitor value left unreset
     - the reset test, 44 unknown bits
   * - pump_code_one_up
     - the GAIN step's code one above its count's
     - replay_agreement in divide_during_calibration

The tt and ff feet of slow_clock_reading pass with the short deadline
too, since their clk_div lies above 55.6 MHz.

The figures of the run of commit 80e1c77 (signoff sim at tt, oscillator
curve from the schematic, 40 of 40 cases passing, the reset test reading
37 output bits at each of 247 checks with 54 register reads) are given
in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - monitor_err_pct
     - 0.1197
     - at most 0.5
   * - failures
     - 0
     - 0
   * - unreachable_flagged
     - 1
     - 1
   * - reset_unknown
     - 0
     - 0

The command log of the run of commit 24f8b0c gives 12 s for the hold
steps, 136 s for the oscillator sweep and 96 s for the controller runs,
on one core. On that run the slow-clock readings took their counts 22 cycles after
the window at 40.0 and 40.4 MHz and 16 cycles at 61.8 and 103.9 MHz,
the latest echo of section 6 in each case.
