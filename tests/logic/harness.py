# ======================================================================
# harness.py : bus driver and loop model around the controller
# ======================================================================

import json
import os
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer

from model import calibration
from model.oscillator import Curve

ROOT = Path(__file__).resolve().parents[2]

# ----------------------------------------------------------------------
# Controller map
# ----------------------------------------------------------------------

CONTROL         = 0
DIVIDE          = 1
BAND            = 2
PUMP            = 3
STATUS          = 4
MONITOR         = 5
MONITOR_CONTROL = 6

ENABLE          = 0x01
AUTO_CALIBRATE  = 0x02
RELOCK          = 0x04
BAND_OVERRIDE   = 0x08
PUMP_OVERRIDE   = 0x10
RESTART         = 0x20

LOCKED_BIT      = 0x01
LOSS_OF_LOCK    = 0x02
FAILED_BIT      = 0x04
NO_CLOCK        = 0x08
BUSY            = 0x10

STATES = ["OFF", "BIAS", "HOLD", "SEARCH", "GAIN", "CLOSE", "WAIT_LOCK", "LOCKED"]

FREF  = 250e6
TREF  = 4_000_000          # fs
PUMP_FIN    = 5e-6 / 3     # A a fin of the pump's n source
PUMP_BASE   = 25           # fins always on
PUMP_STEP   = 3            # fins a code step


def state_name(value):
    return STATES[value]


# ----------------------------------------------------------------------
# Results shared with the runner
# ----------------------------------------------------------------------

def record(section, key, value):
    path = Path(os.environ["LOGIC_RESULTS"])
    data = json.loads(path.read_text()) if path.exists() else {}
    data.setdefault(section, {})[key] = value
    path.write_text(json.dumps(data, indent=1))


def load_curve():
    return Curve.read(os.environ["LOGIC_CURVE"])


def load_taps():
    """Tap voltages that the hold steps reach, preset code to volts, as
    the calibration replay reads them (the bench's one calibration)."""
    return calibration.read_hold(os.environ["LOGIC_HOLD"])


def loop_filter():
    text = (ROOT / "spice" / "loop_filter.sp").read_text()
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    values = []
    for name in ("rval", "c1val", "c2val"):
        match = re.search(rf"\b{name}=([0-9.]+)(meg|[fpnumk])?\b", text, re.I)
        if not match:
            raise ValueError(f"spice/loop_filter.sp gives no default for {name}")
        values.append(float(match.group(1)) * scale.get((match.group(2) or "").lower(), 1.0))
    return values


# ----------------------------------------------------------------------
# Replay on the controller's counts
# ----------------------------------------------------------------------

def replay_measured(curve, n, taps, windows):
    """The calibration replay fed, window by window, the counts that the
    controller measured, and the windows whose count is neither the
    curve's count rounded down nor one more.  windows holds (state, band,
    preset, length, count) in the controller's order."""
    queue = [tuple(window[:5]) for window in windows]
    rounded_down = calibration.count

    def measured(curve, band, vctrl, n, length, fref=FREF):
        if not queue:
            raise ValueError("the replay needs more windows than the controller measured")
        return queue.pop(0)[4]

    # The replay looks count up at each window, so it is swapped for the
    # run and put back whatever happens.
    calibration.count = measured
    try:
        result = calibration.replay(curve, n, curve.vdd, reached=taps)
    finally:
        calibration.count = rounded_down
    off = []
    for state, band, preset, length, value in (tuple(window[:5]) for window in windows):
        expected = rounded_down(curve, band, calibration.preset_voltage(preset, curve.vdd, taps), n, length)
        if value - expected not in (0, 1):
            off.append(f"{state} window in band {band} at preset {preset}: {value}, curve {expected}")
    return result, off


def measured_agrees(curve, n, taps, reached, windows):
    """Differences between the controller's result and the replay's on
    the same counts; none when they agree."""
    try:
        model, off = replay_measured(curve, n, taps, windows)
    except ValueError as error:
        return [f"N = {n}: {error}"]
    differences = [f"N = {n}: {problem}" for problem in off]
    for key in ("band", "preset", "pump_code", "cycles"):
        if key in reached and model[key] != reached[key]:
            differences.append(f"N = {n}: {key} {reached[key]} in the controller, {model[key]} in the replay")
    replayed = [tuple(entry[:4]) for entry in model["counts"]]
    if replayed != [tuple(window[:4]) for window in windows]:
        differences.append(f"N = {n}: windows {[tuple(window[:5]) for window in windows]} in the controller, "
                           f"{model['counts']} in the replay")
    return differences


# ----------------------------------------------------------------------
# Bus
# ----------------------------------------------------------------------

class Bus:
    def __init__(self, dut):
        self.dut = dut
        self.idle()

    def idle(self):
        self.dut.bus_select.value = 0
        self.dut.bus_enable.value = 0
        self.dut.bus_write.value = 0
        self.dut.bus_address.value = 0
        self.dut.bus_write_data.value = 0

    async def transfer(self, address, data=None):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.bus_select.value = 1
        dut.bus_write.value = int(data is not None)
        dut.bus_address.value = address
        dut.bus_write_data.value = data or 0
        await FallingEdge(dut.clk_ref)
        dut.bus_enable.value = 1
        await Timer(1, "ns")
        value = int(dut.bus_read_data.value)
        error = int(dut.bus_error.value)
        await RisingEdge(dut.clk_ref)
        self.idle()
        return value, error

    async def write(self, address, data):
        return (await self.transfer(address, data))[1]

    async def read(self, address):
        return (await self.transfer(address))[0]


# ----------------------------------------------------------------------
# Oscillator, divider and loop
# ----------------------------------------------------------------------

class Oscillator:
    """clk_div from the curve: at the preset tap while hold is asserted,
    and from a phase-domain loop of pump, filter and oscillator after
    CLOSE.  Its phase runs on across monitor windows, so a count is the
    floor or the ceiling of the expected count."""

    def __init__(self, dut, curve, origin):
        self.dut = dut
        self.curve = curve
        self.taps = load_taps()
        self.origin = origin
        self.scale = 1.0
        self.dead = False
        self.pinned = None
        self.slip = False
        self.resistance, self.c1, self.c2 = loop_filter()
        self.closed = False
        self.v1 = self.vctrl = 0.0
        self.pair = None
        self.next_rise = None
        self.fall = None
        self.changed = Event()

    # The tasks end with the test that starts them.
    def start(self):
        for routine in (self.run(), self.follow()):
            cocotb.start_soon(routine)

    def poke(self):
        self.changed.set()

    # outputs of the controller
    def divide(self):
        return 4 * int(self.dut.p.value) + int(self.dut.s.value)

    def tap(self):
        return calibration.preset_voltage(int(self.dut.preset.value), self.curve.vdd, self.taps)

    def frequency(self, vctrl):
        return self.scale * calibration.frequency(self.curve, int(self.dut.band.value), vctrl)

    def running(self):
        return not self.dead and self.dut.enable.value.is_resolvable and int(self.dut.enable.value) == 1

    # loop state follows hold
    async def follow(self):
        dut = self.dut
        while True:
            await First(dut.enable.value_change, dut.hold.value_change)
            hold = int(dut.hold.value) if dut.hold.value.is_resolvable else 1
            if hold == 0 and not self.closed:
                self.closed = True
                self.v1 = self.vctrl = self.tap()
                self.pair = None
            elif hold == 1:
                self.closed = False
            self.poke()

    def period(self):
        if self.pinned is not None:
            return self.pinned
        if not self.closed:
            return round(self.divide() * 1e15 / self.frequency(self.tap()))
        return round(self.divide() * 1e15 / self.frequency(self.vctrl))

    def update_loop(self, now):
        time = now - self.origin
        if self.pair is None:
            self.pair = round(time / TREF)
        error = time - self.pair * TREF
        while error > TREF:
            self.pair += 1
            error -= TREF
        while error < -TREF:
            self.pair -= 1
            error += TREF
        seconds = error * 1e-15
        current = PUMP_FIN * (PUMP_BASE + PUMP_STEP * int(self.dut.icp.value))
        low, high = self.curve.span(int(self.dut.band.value))
        self.v1 = min(max(self.v1 + current * seconds / (self.c1 + self.c2), 0.0), self.curve.vdd)
        self.vctrl = min(max(self.v1 + self.resistance * current * seconds * FREF, low), high)
        self.pair += 1

    def on_rise(self, now):
        if self.closed and self.pinned is None:
            self.update_loop(now)
        period = self.period()
        if self.slip:
            self.slip = False
            period *= 2
            if self.pair is not None:
                self.pair += 1
        return period

    async def run(self):
        clock = self.dut.clk_div
        clock.value = 0
        while True:
            if not self.running():
                clock.value = 0
                self.next_rise = self.fall = None
                self.changed.clear()
                await self.changed.wait()
                continue
            now = get_sim_time("fs")
            if self.next_rise is None:
                self.next_rise = now + self.period()
            target = self.next_rise if self.fall is None else min(self.fall, self.next_rise)
            self.changed.clear()
            timer = Timer(max(target - now, 1), "fs")
            if await First(timer, self.changed.wait()) is not timer:
                continue
            if self.fall is not None and target == self.fall:
                clock.value = 0
                self.fall = None
                continue
            clock.value = 1
            period = self.on_rise(target)
            # fb is high for one prescaler period, four input cycles of N
            self.fall = target + period * 4 // self.divide()
            self.next_rise = target + period


# ----------------------------------------------------------------------
# Test set-up and waits
# ----------------------------------------------------------------------

class Bench:
    def __init__(self, dut, curve):
        self.dut = dut
        self.curve = curve
        self.bus = Bus(dut)
        self.history = []
        self.windows = []
        self.results = []
        self.clock = None
        self.oscillator = None

    async def start(self):
        dut = self.dut
        dut.reset_n.value = 0
        dut.clk_div.value = 0
        self.clock = Clock(dut.clk_ref, 4, unit="ns", impl="gpi")
        self.clock.start()
        await RisingEdge(dut.clk_ref)
        origin = get_sim_time("fs")
        self.oscillator = Oscillator(dut, self.curve, origin)
        self.oscillator.start()
        for _ in range(4):
            await RisingEdge(dut.clk_ref)
        await FallingEdge(dut.clk_ref)
        dut.reset_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.clk_ref)
        for routine in (self.watch_state(), self.watch_windows(), self.watch_results()):
            cocotb.start_soon(routine)
        return self

    def now(self):
        return get_sim_time("fs")

    def state(self):
        return int(self.dut.control.state.value)

    async def watch_state(self):
        signal = self.dut.control.state
        self.history.append((self.now(), int(signal.value)))
        while True:
            await signal.value_change
            self.history.append((self.now(), int(signal.value)))

    async def watch_windows(self):
        signal = self.dut.monitor.request
        while True:
            await signal.value_change
            self.windows.append((self.now(), self.state()))

    async def watch_results(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.monitor.result)
            await ReadOnly()
            self.results.append((state_name(self.state()), int(dut.band.value), int(dut.preset.value),
                                 1024 if int(dut.monitor.result_long.value) else 256,
                                 int(dut.monitor.count.value), int(dut.monitor.missing.value)))

    async def wait_for(self, done, cycles):
        """Waits until done() holds, checked at every state change and
        every 64 reference cycles, for at most the given cycles."""
        deadline = self.now() + cycles * TREF
        while not done():
            if self.now() >= deadline:
                return False
            await First(self.dut.control.state.value_change, Timer(64 * TREF, "fs"))
        return True

    async def wait_states(self, names, cycles):
        codes = [STATES.index(name) for name in names]
        return await self.wait_for(lambda: self.state() in codes, cycles)

    async def cycles(self, count):
        await Timer(count * TREF, "fs")

    def entered(self, name, after=0):
        code = STATES.index(name)
        for time, state in self.history:
            if state == code and time >= after:
                return time
        return None

    async def calibrate(self, n, control=ENABLE | AUTO_CALIBRATE | RELOCK):
        if await self.bus.write(DIVIDE, n):
            raise AssertionError(f"DIVIDE = {n} was refused")
        await self.bus.write(CONTROL, control)

    async def status(self):
        return await self.bus.read(STATUS)
