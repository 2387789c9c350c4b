.. ======================================================================
.. model.rst : phase-domain model of the synthesizer loop
.. ======================================================================

Phase-domain model
==================

1. Loop
-------

The loop is a type 2, third order charge-pump PLL. The filter is R in
series with C1, with C2 across both, so its impedance and the open-loop
gain are::

    Z(s) = (1 + s tz) / (s C (1 + s tp))      C = C1 + C2, tz = R C1, tp = R C1 C2 / C
    G(s) = Icp Kvco Z(s) / (N s) . exp(-s T/2)    T = 1 / fref

Icp is the mean of the up and down currents, Kvco the local gain of the
calibrated band at the lock point in Hz/V, and exp(-s T/2) the PFD's
sampling delay taken as half a reference period. The bandwidth is the
unity-gain frequency of G and the phase margin is 180 deg plus the phase
of G there. The exact sampled form (model.loop.Loop.sampled_open_loop)
gives 69.1 deg at the nominal point of section 2 where the delay form
gives 66.4 deg, so the figures use the delay form.

The closed-loop transfer functions to the output phase are listed below.

.. list-table::
   :header-rows: 1

   * - Source
     - Transfer to the output phase
   * - Reference phase
     - N G / (1 + G)
   * - Free-running oscillator phase
     - 1 / (1 + G)
   * - Pump current (A)
     - (2 pi / Icp) N G / (1 + G)
   * - Filter resistor voltage (V)
     - (2 pi Kvco / s) (C1 / C) / (1 + s tp) / (1 + G)

The response to a reference phase step is computed in the sampled
domain, as the PFD sees it. A pump pulse of charge Icp e at one
reference edge advances every later fb edge by K T g(t), where
K = Icp Kvco / N and::

    g(t) = (t + (tz - tp)(1 - exp(-t / tp))) / C

Summed over the later edges, this gives the loop gain L(z) as a ratio of
polynomials in 1/z with a one-cycle delay, and the fb-minus-ref error
after a unit step of the error is E(z) = 1 / ((1 - 1/z)(1 + L(z))).

2. Calibrated point
-------------------

Every figure is taken at the band, lock point, local gain and pump code
that the calibration replay picks for each N from 16 to 28. The pump
current of code c is scaled from the pump bench's own code c0 as
Icp = (Iup + Idn) / 2 . (3c + 25) / (3c0 + 25), since the pump's n
source is a base of 25 fins and 3 fins a code step. The GAIN step aims
at the loop gain::

    G* = Iu . T . fref / (1024 . dV)

with T = 643 counts from the replay (the controller's GAIN_TARGET, read
from rtl/pump_calibration.sv), dV the tap step that the hold steps reach
and Iu the current a code step takes where the loop locks. Both follow
the pump's reference current, so G* is the same at every temperature
for a given resistor (doc/notes/pump-temperature.md). At tt and 25 C,
Iu is 5 uA by design and about 5.25 uA in the pump bench and dV is
50 mV, which gives 15.7e3 A Hz/V with 5 uA and 16.5e3 A Hz/V with
5.25 uA (5.25 MHz with R = 2.0 kOhm). The log's aim line gives the
5 uA figure with the corner's tap step. The log's spread is read
against G* with the corner's measured code step and reached tap step
(model/report.py), so it shows the calibration's own error. The
nominal point for the tests is
Icp = 60 uA, Kvco = 6.3 GHz/V, N = 28, R = 2.0 kOhm, C1 = 88 pF and
C2 = 2.9 pF, which gives 4.21 MHz and 66.4 deg. The pump current is
taken at the pump bench's control voltage for every N.

The model reads the following files from the fit folder.

.. list-table::
   :header-rows: 1

   * - File
     - Fields used
   * - replay.json
     - fref, vdd, target, and for each N from 16 to 28: band, pump_code,
       vlock, vpreset, gain_hz_v, cycles, failed
   * - pump.json
     - code, i_up_a, i_dn_a, noise_a2_hz, flicker_corner_hz, on_time_s
   * - ring_noise.json
     - f_osc_hz, l_white, l_flicker
   * - osc_curve.json
     - the band curves, for the acquisition

A missing file, a missing or non-numeric field, a value out of range, an
N without an entry and an N whose calibration failed are refused with
model.FitError, and the command exits with status 1.

3. Command and figures
----------------------

The pll bench runs::

    python3 -m model.report --fits DIR --r R --c1 C1 --c2 C2 --temp T [--vdd V]

R, C1 and C2 are the corner's filter values (the loop_filter defaults
times res_scale and cap_scale), T is the corner's temperature in C, and
vdd defaults to the replay's. The figures are printed as below, after
the log lines, which start with "# ".

.. list-table::
   :header-rows: 1

   * - Figure
     - Printed
     - Taken over
   * - bw_mhz
     - twice, lowest then highest
     - N = 28, R and C (C1 and C2 together) each at 0.8, 1.0 and 1.2 of
       nominal; the corner's res_scale and cap_scale (--r-scale,
       --c-scale) place its own passives on one point of this box
   * - pm_deg
     - once, the worst
     - N = 16 to 28 and the same R and C box
   * - bw_all_mhz
     - twice, lowest then highest
     - N = 16 to 28 at the corner's R and C
   * - jitter_ps
     - once, an estimate, the worst
     - N = 28 (7.0 GHz), 10 kHz to 125 MHz, over the same R and C box;
       the log names the box point and gives the figure at the corner's
       own passives beside it
   * - lock_time_us
     - once, the longest
     - N = 16 to 28, cold start to lock

The log gives for each N the band, pump code, vlock, Kvco, Icp, loop gain
and its spread against the design value in percent, bandwidth and phase margin, then
the box at N = 28, each jitter source and each lock time.

4. Jitter estimate
------------------

The output phase density is the sum of four sources, each through its
transfer function of section 1, integrated from 10 kHz to 125 MHz at
7.0 GHz. The figure is an estimate, because it rests on noise fitted
from small-signal analyses and not on a noisy transient.

.. list-table::
   :header-rows: 1

   * - Source
     - Density
   * - Ring
     - 2 L(f) with L(f) = a / f^2 + b / f^3, moved to 7.0 GHz as the
       carrier squared
   * - Pump
     - noise_a2_hz . on_time_s . fref . (1 + flicker_corner_hz / f)
   * - Resistor
     - 4 k T R at the corner's temperature
   * - Reference
     - 2 L(f), -130 dBc/Hz at 10 kHz falling at 20 dB per decade onto a
       -150 dBc/Hz floor

The figure is the worst over the passive box, as bandwidth and phase
margin are, since the box moves the bandwidth and with it the share of
ring noise that the loop removes. Each source's rms jitter and its share
of the variance are logged at the worst point.

5. Lock time
------------

The lock time is the replay's reference cycles from reset release to
CLOSE, plus a phase-domain acquisition from CLOSE to lock. The
acquisition starts with both capacitors at vpreset and the PFD reset,
and steps from event to event (reference edge, fb edge, PFD reset). The
tri-state PFD keeps its state across missed edges, so cycle slips are
modelled. Between events the pump current is constant, the filter is
solved exactly and the oscillator follows the band curve, linear about
the step's start voltage. The up and down currents are the pump bench's,
and the reset overlap is on_time_s. The windows are timed as the
controller times them (rtl/sequencer.sv, lock_detector.sv and
frequency_monitor.sv): back-to-back 256-cycle windows from a first
boundary 3 cycles after CLOSE, each boundary launched on the falling
edge of the reference, and lock reported 17 cycles after the end of the
second of two windows that each count exactly 256 fb edges, so a loop
that loses no edge locks 532 cycles after CLOSE, as the RTL does in the
logic bench. A start with fb well ahead of the reference loses one edge
in the first window while the PFD pulls it back, which adds a window
(doc/notes/lock-detector-windows.md). The worst of eight evenly spaced
fb phases at CLOSE is taken. When no phase locks
within the detector's eight windows, lock_time_us is printed as nan.

6. Model agreement
------------------

The loop bench compares the model with the settling run on a reference
phase step applied once that run has settled::

    python3 -m measure.agreement --wave settle_wave.txt --vdd V --tstep S
        --step-ps=PS --icp A --kvco HZ_V --n N --r R --c1 C1 --c2 C2

The wave is the settling run's wrdata of v(refd), v(fbd) and v(vctrl).
A positive step-ps advances the reference, so its edges come earlier by
that much. The first moved edge is found from the one reference period
within three periods of tstep that is short by the step, because an
edge at tstep itself may or may not have moved. The run is refused when
that period differs from the step given by more than 10%, or when a
second period near tstep is off by more than 10% of the step. The error
at each reference edge is the nearest fb edge less the reference edge,
read at vdd/2. The mean error of the 20 edges before the step is taken
off, and the first 40 edges from the step on are compared with the
model::

    step_err_pct = 100 . rms(measured - model) / rms(model)

The limit is the specification's 20%. Computed from the model alone at
the nominal point, a loop gain twice as high reads 45% and half as high
57%, a 10% gain error reads 7%, and a response of the wrong sign reads
200%.

7. Held range and the drifted loop
----------------------------------

model/tracking.py reads the range bench's record (range_table.json in
the bench's run folder). For each N it takes the picked band's window
ends, f(0.15 V) and f(vdd - 0.15 V), at the corner's own temperature
and at the other end of -40 to 125 C (both ends at tt), as straight
lines in temperature between the measured ones, and steps from the
corner's own temperature outwards on a 1 C grid while the target stays
inside::

    low(T) <= N x fref <= high(T)

It prints the span it reaches, and counts an N as held over the whole
range only when the span runs from -40 to 125 C; a band that holds the
target up to one end only is not counted (tests/test_tracking.py, with
tests/faults/tracking_one_end.patch).

For every N and every other end of the range (-40 C at ss, 125 C at
ff, both at tt) the range bench finds the drifted lock point on the
picked band's curve at the other temperature, which holds the window
ends and points 10 mV either side of each lock point, and runs the pump
itself at that temperature, at the calibrated code and the drifted lock
point (doc/notes/drift-every-n.md). The model takes the local gain and
the mean of the pump's up and dn currents there::

    Icp = (Iup + Idn) / 2 at T,   Kvco = df/dvctrl at the lock point at T

and gives the unity-gain frequency and phase margin over the +-20%
passive box, as the rows are judged. The box moves the loop filter's R
and C to 0.8, 1.0 and 1.2 of nominal about the loop calibrated with the
corner's own passives, and the ring's bank and the pump's resistors
stay at the corner's scales. drift_bw_mhz is the least and the greatest
over the box at N = 28 and every other temperature, drift_bw_own_mhz the
same at the corner's own passives alone, and drift_pm_deg the worst over
every N, temperature and box point. A die whose resistors and
capacitors all move together is run as a corner of its own, with
res_scale and cap_scale set for every block, and is judged by
drift_bw_own_mhz. An N whose target lies outside the window at the
other temperature has no lock point and prints nan, which fails every
row that reads it.
