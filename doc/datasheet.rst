.. ======================================================================
.. datasheet.rst : latchswallowpll clock synthesizer datasheet
.. ======================================================================

latchswallowpll
===============

4.0 to 7.0 GHz integer-N clock synthesizer on ASAP7

1. Design
---------

latchswallowpll is the sampling-clock synthesizer of a time-interleaved
ADC. It multiplies a 250 MHz reference by N = 16 to 28, so the output
steps from 4.0 to 7.0 GHz in 250 MHz increments, and it drives the
sampler's 20 fF clock load. It is designed on the ASAP7 predictive
FinFET kit for a supply of 0.665 to 0.735 V and -40 to 125 C. Every
analog block is a hand-written SPICE subcircuit of kit FinFETs and is
pre-layout, with estimated wire loads. The controller is synthesisable
SystemVerilog and has been taken through the kit's stock OpenROAD flow
(section 5).

The loop is a charge-pump PLL with a tri-state PFD, a current-steering
pump with a 4-bit code, a second-order passive filter and a lightly
starved three-stage ring with an 8-band switched-capacitor bank. The
feedback divider is a pulse-swallow divider around a phase-switching
4/5 prescaler: a true single-phase divide-by-2 feeds a quadrature
divide-by-2, whose four phases a Gray-coded pointer selects, so that
N = 4P + S with P = 4 to 7 and S = 0 to 3.

The block diagram is shown below.

::

   ref ──► pfd ──up/dn──► charge_pump ──► loop_filter ──vctrl──► ring_vco ──► output_buffer ──► clkout (20 fF)
            ▲              ▲ icp[3:0], hold ◄─ vpreset           ▲ band[2:0]        │ clkdiv
            │ fb           └── nbias/pbias ◄── bias_mirror ◄── iref, preset[2:0]     ▼
        p_counter ◄─pout── phase_mux ◄─ quadrature_div2 ◄─ tspc_div2 ◄────────────────┘
            │  ▲           ▲  │ pointer, phases
            │  s_counter ─swallow─► modulus_control ─advance─┘
            └──► fb to the controller (clk_div): frequency monitor, lock detector
   controller (clk_ref): sequencer, calibration, registers ──► band, icp, p, s, preset, enable, hold

After enable, the controller biases the core, holds vctrl at a preset
tap, and searches the band whose divided output counts nearest 269
edges in 256 reference cycles at mid-window. The aim is 5% above
N x fref, which centres the lock point in its band (doc/controller.rst,
section 5.1). It then measures the count at neighbouring
preset taps, sets the pump code from the local oscillator gain so that
Icp x Kvco / N stays near its design value at every N, releases the
hold and closes the loop. Lock is declared after two 256-cycle windows
that each count exactly 256, and the running count error is
watched for loss of lock. The sequence and the calibration arithmetic
are given in doc/controller.rst, sections 4 and 5.

2. Pins
-------

The analog core (spice/synth_core.sp) has the pins given in the table
below. Every code input is a static level from the controller, and
p0 to p2 and s0 to s1 change only on the falling edge of fb
(doc/controller.rst, section 3).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd_pump
     - supply
     - bias, PFD, pump and loop filter, 0.665 to 0.735 V
   * - vdd_ring
     - supply
     - ring oscillator, at the same voltage as vdd_pump
   * - vdd_buffer
     - supply
     - output buffer, at the same voltage as vdd_pump
   * - vdd_divider
     - supply
     - prescaler and counters, at the same voltage as vdd_pump
   * - vss
     - supply
     - ground
   * - iref
     - in
     - 10 uA bias reference for the pump's amplifiers; an eighth of
       it joins the internal PTAT current that sets the pump's units
   * - ref
     - in
     - 250 MHz reference
   * - band0 to band2
     - in
     - oscillator band code
   * - icp0 to icp3
     - in
     - pump code, Icp = I / 2 x (3 x code + 25) / 3, where the
       internal reference I is 10 uA at tt and 25 C and rises about
       twice from -40 to 125 C
   * - p0 to p2, s0, s1
     - in
     - divider moduli, N = 4P + S
   * - preset0 to preset2
     - in
     - preset code, tap code + 4, the taps I x 5 kOhm apart about
       vdd/2 at tap 7
   * - enable
     - in
     - synthesizer enable
   * - hold
     - in
     - ties vctrl to the preset tap and turns the pump off
   * - vctrl
     - out
     - control voltage, for test
   * - clkout
     - out
     - 4.0 to 7.0 GHz sampling clock, 20 fF load
   * - fb
     - out
     - divided clock, 250 MHz in lock, to clk_div of the controller

The controller (rtl/pll_controller.sv) has the ports given in the table
below. Its bus is APB-style with no wait states.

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
   * - bus_address, bus_write_data
     - in
     - 3, 16
     - register address and write data
   * - bus_read_data, bus_ready, bus_error
     - out
     - 16, 1, 1
     - read data, ready (held at 1) and refused transfer
   * - band, icp, p, s, preset
     - out
     - 3, 4, 3, 2, 3
     - codes to the analog core
   * - enable, hold
     - out
     - 1 each
     - to the analog core

3. Register map
---------------

The registers are given in the table below. Every register is 16 bits
wide and unused bits read 0. The fields are described in
doc/controller.rst, section 3.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Reset
     - Fields
   * - 0x0
     - CONTROL
     - read, write
     - 0x0006
     - enable (0), auto_calibrate (1), relock (2), band_override (3), pump_override (4), restart (5)
   * - 0x1
     - DIVIDE
     - read, write
     - 28
     - N (4:0), 16 to 28; other values return bus_error and keep the old value
   * - 0x2
     - BAND
     - write override, read band in use
     - override 4
     - band (2:0)
   * - 0x3
     - PUMP
     - write override, read code in use
     - override 8
     - code (3:0)
   * - 0x4
     - STATUS
     - read, write 1 to clear bit 1
     - 0x0000
     - locked (0), loss_of_lock (1), calibration_failed (2), no_clock (3), busy (4), state (10:8)
   * - 0x5
     - MONITOR
     - read
     - 0x0000
     - count (11:0) over 1,024 cycles, valid (15)
   * - 0x6
     - MONITOR_CONTROL
     - read, write
     - 0x0000
     - single (0), continuous (1)

Address 0x7 returns bus_error on read and write.

4. Electrical characteristics
-----------------------------

The sign-off corners are given in the table below. res_scale and
cap_scale move every ideal resistor and capacitor of the core (the loop
filter, the band bank and the bias block's and pump's resistors), and
wire_scale scales every estimated wire load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - vdd
     - Temperature
     - res_scale
     - cap_scale
     - wire_scale
   * - tt
     - tt
     - 0.700 V
     - 25 C
     - 1.0
     - 1.0
     - 1.0
   * - ss
     - ss
     - 0.665 V
     - 125 C
     - 1.2
     - 1.2
     - 1.0
   * - ff
     - ff
     - 0.735 V
     - -40 C
     - 0.8
     - 0.8
     - 1.0

Schematic figures come from ngspice runs of the transistor netlists
with junction areas and estimated wire loads. Bandwidth, phase margin,
jitter and lock time come from the phase-domain model in model/
(doc/model.rst), fitted at each corner to block runs that the pll bench
makes itself, and the jitter is an estimate, because ngspice has no
periodic noise analysis.
The logic rows come from the controller's RTL in Icarus with the model
closing its loops, and the flow rows from the routed controller.
Stretch rows gate nothing.

.. include:: characteristics.rst

The whole synthesizer was run with every block in transistors at tt,
ss and ff (make loop-full, N = 28, from the preset with fb 200 ps late,
schematic, for the length that each record gives), beside the loop
bench's settling run on which the lock rows rest. Each corner's record is given below as its run
wrote it (doc/loop_full.rst).

.. include:: loop_full/tt.rst
   :start-line: 5

.. include:: loop_full/ss.rst
   :start-line: 5

.. include:: loop_full/ff.rst
   :start-line: 5

The sampling clock at the sampler's 20 fF load, the power of each
block and the PFD's on-time are given below. clkout's duty cycle is
lowest at ss, where its rise is slower than its fall.

.. include:: clock_table.rst

With doubled wire loads clkout's duty cycle reads 42.0% at ss and 49.7%
at ff, with 20 to 80% rise and fall times of 39.9 and 30.6 ps at ss and
17.0 and 14.6 ps at ff (loop bench runs of commit 1be7d97 with
wire_scale 2.0, schematic; doc/notes/clock-and-power.md, section 7).
The PFD clears through a reset chain of minimum slvt inverters, and its
on-time spans 31.4 to 68.4 ps over the corners and both wire scales
(pll bench of the run named in the clock table;
doc/notes/pfd-reset-delay.md).

With enable low the rising sources' divider of the ring is open at both
ends and draws only leakage (0.018 uA at tt, 2.0 uA at ff and 125 C),
but the ring's bias replica stays on, so the ring still draws 758 uA at
tt, 483 uA at ss and 1,012 uA at ff and 125 C with vctrl at 0 V
(bench/ring_standby.sp, hand runs on commit 19c8ee8, schematic;
doc/notes/rise-bias.md). The replica is not gated yet. The rising
sources' filter capacitor is an nmos capacitor to vss of 4.6 million
slvt fins at l = 20n, 170 pF at tt on about 6,700 um2, the largest
device of the IP.

Jitter by source and the loop gain at each corner are given in
doc/performance.rst, the band edges in doc/bands.rst, and the processor
time of every bench of the clean-clone runs in doc/runtimes.rst.

5. Controller layout
--------------------

The controller was taken through the kit's stock OpenROAD flow by
flow/run.tcl, the flow bench. Synthesis uses the slow library
(CORNER = WC), and placement, clock tree and routing repair timing at
the slow and fast libraries (CORNERS = slow fast), with a 5% derate
(set_timing_derate -late 1.05, -early 0.95) and 20 ps of setup and
hold margin. clk_ref is constrained at 4 ns and clk_div at 0.95 ns.
The crossings between them are the window boundary and its echo, each
through a two-flop synchroniser, and the 12-bit count, which is read
on clk_ref only after the echo has passed its synchroniser. These are
false paths in flow/constraint.sdc, as is reset_n, which is released
through a synchroniser in each domain. Slack is read after extraction
at each library corner, and the route check is the detailed router's
own report after at most six passes. The flow bench also prints the
pass after which the route is first clean (route_zero_pass), which
must be pass 3 or earlier so that a later change of the logic still
has passes to spare. The flow's lvs step fails as
installed and is not run.

.. include:: flow_table.rst

The routed controller
of the same run is shown below (M1 to M7).

.. image:: plots/layout.png
   :width: 60%

6. Margins with doubled wire loads
----------------------------------

Nothing analog is drawn, so doubled wire loads (wire_scale 2) stand in
for layout. The osc bench counts its edges from 200 ps, after enable
has released the ring, so its figures with doubled wire loads are
settled readings (doc/notes/osc-start-drift.md). Each row's margin at
both wire scales is given in the table below.

.. include:: margins.rst

7. Cross corners and mismatch
-----------------------------

The sign-off corners pair slow models with low supply and high
temperature. The four crossings that they leave out (slow and cold,
fast and hot at low supply, slow transistors with low passives, fast
transistors with high passives) were run by make sweep on commit
80eca08 (schematic, one run a corner and bench). The
osc, div and pump benches and the loop bench's settling run met every
row at all four (doc/cross_corners.rst). make sweep does not judge the
drifted loop. The range bench judges it on fast transistors with high
passives, calibrated at -40 C and warmed to 125 C, in the row
drift_bandwidth_fast_high_passives (section 8.2).

The divider was run at 7.7 GHz at ss with 20 fixed mismatch seeds (make
prescaler-mc on commit 8abc5c1, schematic, 10 mV threshold sigma for
one fin). Every seed counted all 13 moduli, and the narrowest pout low
pulse was 244.0 to 247.7 ps (doc/prescaler_mc.rst). With doubled wire
loads at ss, on the cells of commit 0129d6d, every seed counted all 13
moduli and switch_margin_ps read 54.57 to 60.38 ps, and 54.60 to 58.34
ps with a 3-sigma slow threshold shift on the devices of the
falling-bit path, against the 32.5 ps aim (make prescaler-mc with wire
scale 2.0 and the shift, schematic; doc/prescaler_mc.rst, section 3).

The static phase error is read by the pump_mc bench over 20 fixed
mismatch seeds at each corner (section 4, stretch row). It misses its
20 ps at every corner, for the reason given in section 10.

8. Range after calibration
--------------------------

The controller calibrates once, at the die's temperature, and the loop
must then hold its band while the die moves through -40 to 125 C. Each
ring stage carries a third current source, lvt held below threshold by
a divider from the supply, whose current rises with temperature as the
other sources' falls, and the band search keeps the band whose
mid-window frequency lies nearest 1.05 x N x 250 MHz, which puts the
lock point near the log middle of its band. The stage's switches are
wide enough that its sources rather than the switches set a hot stage's
current up to near the window's top, so a band keeps its gain there
when a die calibrated cold warms. The ring's gain at a held
frequency still falls about 1.7 to 1.9 times from -40 to 125 C, so the
pump's reference current is a PTAT current with an eighth of iref
added, which rises 1.64 to 1.69 times from -40 to 125 C, and the preset taps stand one reference current times
5 kOhm apart, so the GAIN step's count step scales with the pump current
and the calibration holds Icp x Kvco / N at whatever temperature it is
made (doc/notes/pump-temperature.md). The ring's drift at fixed control
over the range is given in section 8.1, and the room, the held range and
the loop at the drifted lock point of every N, from the range bench of
the clean-clone run, in section 8.2.

8.1 Drift at fixed control
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ring before the rising source:

.. include:: fixed_control/before.rst

The ring as built:

.. include:: fixed_control/after.rst

8.2 Room, held range and drifted loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. include:: range_table.rst

8.3 Settling at the other temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

make drift-settle runs the loop bench's settling run (bias, PFD, pump
and filter in transistors, oscillator and divider in the phase domain)
at the other end of the range, with the codes calibrated at the
corner's own temperature and vctrl starting at the lock point found
there, for the N of the largest gain change and the N of the least room
in the range bench's table, built the same way (ss cooled to -40 C, ff
warmed to 125 C). The whole drift is applied at once. Each record, the
ff one first, is given as its run wrote it and names its commit; the
runs are too long for CI. Each also gives the bandwidth read from the
run's settling by a fit of the sampled loop with a free gain, beside the
model's at the drifted lock point. The runs read 13 to 29% below the
model, and the loop bench's own start reads about 10% below it while
its phase step agrees (doc/notes/drift-settle-bandwidth.md).

.. include:: drift_settle/ff.rst
   :start-line: 5

.. include:: drift_settle/ss.rst
   :start-line: 5

8.4 Loop gain over temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

make loop-gain calibrates the die at the corner's own temperature and
holds its band, preset and pump code at -40, 25 and 125 C, with the
pump and the ring run on transistors at each temperature and the loop
gain taken from the model, built as the range bench builds its drifted
loop. The records give Icp x Kvco / N at N = 16, 22 and 28, tt first.
N = 28 holds within -10.4 to +12.6% of its calibrated value at every
sign-off corner and temperature run, but N = 16 moves by +23.1% at ss
(calibrated at 125 C, taken to 25 C) and -22.3% at ff (calibrated at
-40 C, taken to 125 C), and this stands in section 10
(doc/notes/pump-temperature.md, section 8).

.. include:: loop_gain/tt.rst
   :start-line: 5

.. include:: loop_gain/ss.rst
   :start-line: 5

.. include:: loop_gain/ff.rst
   :start-line: 5

9. Phase noise
--------------

The output phase noise by source at 7.0 GHz is shown below at ss, the
worst corner for jitter, from the pll bench's fits in the clean-clone
sign-off run of commit e62658a (model). It is an estimate from the phase-domain model
with the ring's noise from its impulse sensitivity and .noise runs, the
pump's from .noise at its operating point, and the reference at
-130 dBc/Hz at 10 kHz onto a -150 dBc/Hz floor.

.. image:: plots/phase_noise.png
   :width: 80%

10. Not yet met
---------------

The rows below stand in signoff/pending, each with its best figure and
its reason. The figures of the last clean-clone run are in the tables
above. Each design failure met so far is recorded with its cause and
fix in doc/notes/.

.. include:: pending.rst

