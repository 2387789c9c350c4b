# ======================================================================
# controller_cases.py : controller cases in Icarus with the loop model
# ======================================================================

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer

from harness import (AUTO_CALIBRATE, BAND, BAND_OVERRIDE, BUSY, CONTROL, DIVIDE, ENABLE, FAILED_BIT, FREF,
                     LOCKED_BIT, LOSS_OF_LOCK, MONITOR, MONITOR_CONTROL, NO_CLOCK, PUMP, PUMP_OVERRIDE, RELOCK,
                     STATES, STATUS, TREF, Bench, load_curve, record)
from model import calibration

CURVE = load_curve()
WINDOW = {"SEARCH": 256, "GAIN": 1024, "WAIT_LOCK": 256, "LOCKED": 256}

# Cold start to lock takes under 6,000 reference cycles on the typical
# curve, so 20,000 leaves room for a relock.
LOCK_LIMIT = 20000


async def start_bench(dut):
    return await Bench(dut, CURVE).start()


def window_errors(bench, after=0):
    """Windows opened from the given time whose length is not that of the
    state that opened them."""
    errors = []
    times = [entry for entry in bench.windows if entry[0] >= after]
    index = 0
    while index + 1 < len(times):
        (start, state), (end, _) = times[index], times[index + 1]
        name = STATES[state]
        length = round((end - start) / TREF)
        if name in ("SEARCH", "GAIN"):
            if length != WINDOW[name]:
                errors.append(f"{name} window of {length} cycles")
            index += 2
        else:
            if name in WINDOW and length != WINDOW[name]:
                errors.append(f"{name} window of {length} cycles")
            index += 1
    return errors


async def lock(bench, n, control=ENABLE | AUTO_CALIBRATE | RELOCK):
    started = bench.now()
    await bench.calibrate(n, control)
    locked = await bench.wait_states(["LOCKED"], LOCK_LIMIT)
    status = await bench.status()
    assert locked, (f"N = {n}: no lock, state {STATES[bench.state()]}, status {status:#x}, "
                    f"windows {bench.results[-12:]}")
    return started


# ----------------------------------------------------------------------
# Lock at every N
# ----------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(n=list(range(16, 29)))
async def lock_every_n(dut, n):
    bench = await start_bench(dut)
    started = await lock(bench, n)
    bias = bench.entered("BIAS", started)
    close = bench.entered("CLOSE", started)
    locked = bench.entered("LOCKED", started)
    reached = {"band": int(dut.band.value), "preset": int(dut.preset.value), "pump_code": int(dut.icp.value),
               "cycles": round((close - bias) / TREF), "lock_cycles": round((locked - bias) / TREF),
               "counts": [list(entry) for entry in bench.results if entry[0] in ("SEARCH", "GAIN")]}
    record("reached", str(n), reached)
    dut._log.info("N = %d: band %d, preset %d, pump code %d, %d cycles to CLOSE, %d to lock", n,
                  reached["band"], reached["preset"], reached["pump_code"], reached["cycles"],
                  reached["lock_cycles"])

    # lock holds on a quiet loop
    await bench.cycles(4 * 256 + 32)
    status = await bench.status()
    errors = window_errors(bench)
    assert 4 * int(dut.p.value) + int(dut.s.value) == n, "p and s do not give N"
    assert status & LOCKED_BIT and not status & LOSS_OF_LOCK, f"lock lost on a quiet loop, status {status:#x}"
    assert not errors, "; ".join(errors)


# ----------------------------------------------------------------------
# Unreachable targets
# ----------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize((("scale", "n"), [(0.5, 28), (2.5, 16)]))
async def unreachable(dut, scale, n):
    bench = await start_bench(dut)
    bench.oscillator.scale = scale
    opened = []

    async def watch_hold():
        while True:
            await FallingEdge(dut.hold)
            opened.append(bench.now())

    cocotb.start_soon(watch_hold())
    started = bench.now()
    await bench.calibrate(n)
    await bench.wait_for(lambda: bench.now() > started + 1000 * TREF and bench.state() == STATES.index("HOLD")
                         and not int(dut.control.busy.value), LOCK_LIMIT)
    first = await bench.status()

    # A controller that tried again would reach CLOSE within one
    # calibration, under 6,500 cycles from BIAS at tt, so the flag and
    # the loop are read again 7,000 cycles later.
    await bench.cycles(7000)
    status = await bench.status()
    hold = int(dut.hold.value)
    record("unreachable", f"scale {scale}, N = {n}", bool(first & status & FAILED_BIT))
    assert first & FAILED_BIT, f"no calibration_failed, status {first:#x}"
    assert status & FAILED_BIT, f"calibration_failed cleared 7,000 cycles later, status {status:#x}"
    assert hold == 1 and not opened, f"the loop closed on an unreachable target at {opened[:1]} fs"
    assert STATES.index("CLOSE") not in [state for _, state in bench.history], "CLOSE was entered"


# ----------------------------------------------------------------------
# Silent divider
# ----------------------------------------------------------------------

@cocotb.test()
@cocotb.parametrize(stage=["SEARCH", "WAIT_LOCK", "LOCKED"])
async def no_clock(dut, stage):
    bench = await start_bench(dut)
    if stage == "SEARCH":
        bench.oscillator.dead = True
    await bench.calibrate(24, ENABLE | AUTO_CALIBRATE)
    reached = await bench.wait_states([stage], LOCK_LIMIT)
    assert reached, f"{stage} was never entered"
    bench.oscillator.dead = True
    bench.oscillator.poke()
    finished = await bench.wait_for(lambda: not int(dut.control.busy.value) and bench.state() == STATES.index("HOLD"),
                                    LOCK_LIMIT)
    status = await bench.status()
    assert finished, f"the controller hangs in {STATES[bench.state()]}, status {status:#x}"
    assert status & NO_CLOCK, f"no_clock not set, status {status:#x}"
    assert status & FAILED_BIT, f"calibration_failed not set, status {status:#x}"
    if stage == "LOCKED":
        assert status & LOSS_OF_LOCK, f"loss_of_lock not set, status {status:#x}"


# ----------------------------------------------------------------------
# Loss of lock
# ----------------------------------------------------------------------

@cocotb.test()
async def single_slip(dut):
    bench = await start_bench(dut)
    await lock(bench, 24)
    await bench.cycles(300)
    slipped = bench.now()
    bench.oscillator.slip = True
    lost = await bench.wait_for(lambda: bench.entered("HOLD", slipped) is not None, 2 * 256 + 40)
    relocked = await bench.wait_states(["LOCKED"], LOCK_LIMIT)
    status = await bench.status()
    await bench.bus.write(STATUS, LOSS_OF_LOCK)
    cleared = await bench.status()
    assert lost, "one slipped cycle did not start a relock within two windows"
    assert status & LOSS_OF_LOCK, f"loss_of_lock not set, status {status:#x}"
    assert relocked and status & LOCKED_BIT, f"no relock after the slip, status {status:#x}"
    assert not cleared & LOSS_OF_LOCK, "loss_of_lock does not clear on a write of 1"


@cocotb.test()
async def slow_slip(dut):
    bench = await start_bench(dut)
    await lock(bench, 28, ENABLE | AUTO_CALIBRATE)
    await bench.cycles(300)
    pinned = bench.now()
    bench.oscillator.pinned = round(TREF * 1.0007)
    lost = await bench.wait_for(lambda: bench.entered("WAIT_LOCK", pinned) is not None, 12 * 256)
    status = await bench.status()
    assert lost, "an oscillator 0.07% slow held lock for 12 windows"
    assert status & LOSS_OF_LOCK, f"loss_of_lock not set, status {status:#x}"


# ----------------------------------------------------------------------
# Register writes
# ----------------------------------------------------------------------

@cocotb.test()
async def bad_writes(dut):
    bench = await start_bench(dut)
    bus = bench.bus
    problems = []
    if await bus.write(DIVIDE, 20):
        problems.append("DIVIDE = 20 refused")
    for value in (0, 15, 29, 31, 0x114):
        if not await bus.write(DIVIDE, value):
            problems.append(f"DIVIDE = {value} accepted")
    if await bus.read(DIVIDE) != 20:
        problems.append("a refused DIVIDE write changed N")
    _, error = await bus.transfer(7)
    if not error:
        problems.append("a read of address 7 gave no error")
    if not await bus.write(7, 1):
        problems.append("a write to address 7 gave no error")
    await bus.write(BAND, 6)
    await bus.write(PUMP, 11)
    await bus.write(CONTROL, BAND_OVERRIDE | PUMP_OVERRIDE)
    if await bus.read(BAND) != 6 or await bus.read(PUMP) != 11:
        problems.append("overrides do not reach BAND and PUMP")
    if int(dut.band.value) != 6 or int(dut.icp.value) != 11:
        problems.append("overrides do not reach the outputs")
    if await bus.read(CONTROL) != BAND_OVERRIDE | PUMP_OVERRIDE:
        problems.append("CONTROL does not read back")
    if (await bus.read(STATUS) >> 8) & 7 != STATES.index("OFF"):
        problems.append("STATUS does not read OFF")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def divide_during_calibration(dut):
    from harness import measured_agrees

    bench = await start_bench(dut)
    await bench.calibrate(20)
    assert await bench.wait_states(["GAIN"], LOCK_LIMIT), "GAIN was never entered"
    await bench.cycles(200)
    written = bench.now()
    measured = len(bench.results)
    error = await bench.bus.write(DIVIDE, 26)
    await bench.wait_states(["LOCKED"], LOCK_LIMIT)
    status = await bench.status()
    restarted = bench.entered("SEARCH", written)
    windows = [entry for entry in bench.results[measured:] if entry[0] in ("SEARCH", "GAIN")]
    while windows and windows[0][0] != "SEARCH":
        windows.pop(0)
    reached = {"band": int(dut.band.value), "preset": int(dut.preset.value), "pump_code": int(dut.icp.value)}
    differences = measured_agrees(CURVE, 26, bench.oscillator.taps, reached, windows)
    assert not error, "DIVIDE = 26 refused during calibration"
    assert restarted is not None, "the write did not restart the search"
    assert status & LOCKED_BIT, f"no lock at the new N, status {status:#x}"
    assert not differences, "; ".join(differences)


# In lock fb rises with clk_ref, so a DIVIDE write lands on a load edge.
# From N = 23 to 24 four of the five bits of P and S change. They must
# change once, together, on a falling edge of clk_div, and at least
# 250 ps from every rising edge: five times the 50 ps window, and less
# than fb's high time of four input cycles at any N in lock.
EDGE_WINDOW = 50_000          # fs
CODE_CLEARANCE = 250_000      # fs


@cocotb.test()
async def divide_at_load_edge(dut):
    bench = await start_bench(dut)
    await lock(bench, 23)
    rises, falls, changes = [], [], []

    async def watch_clock():
        while True:
            await RisingEdge(dut.clk_div)
            rises.append(bench.now())
            await FallingEdge(dut.clk_div)
            falls.append(bench.now())

    async def watch_codes():
        while True:
            await First(dut.p.value_change, dut.s.value_change)
            await ReadOnly()
            changes.append((bench.now(), 4 * int(dut.p.value) + int(dut.s.value)))

    cocotb.start_soon(watch_clock())
    cocotb.start_soon(watch_codes())
    await bench.cycles(4)
    error = await bench.bus.write(DIVIDE, 24)
    written = bench.now()
    await bench.cycles(40)

    # the bus returns on the clk_ref edge that takes the write
    near = min(abs(rise - written) for rise in rises)
    record("divide_at_load_edge", "fb_to_write_fs", near)
    record("divide_at_load_edge", "changes", [[time, value] for time, value in changes])
    assert not error, "DIVIDE = 24 refused"
    assert near <= EDGE_WINDOW, f"the write landed {near / 1000:.1f} ps from a clk_div rising edge, not within 50 ps"
    assert [value for _, value in changes] == [24], f"P and S went through {changes}"
    time = changes[0][0]
    assert time in falls, f"P and S changed at {time} fs, not on a falling edge of clk_div"
    clearance = min(abs(time - rise) for rise in rises)
    record("divide_at_load_edge", "clearance_fs", clearance)
    assert clearance >= CODE_CLEARANCE, f"P and S changed {clearance / 1000:.1f} ps from a rising edge of clk_div"


# ----------------------------------------------------------------------
# Monitor against the curve
# ----------------------------------------------------------------------

@cocotb.test()
async def monitor_every_band(dut):
    bench = await start_bench(dut)
    bus = bench.bus
    middle = bench.oscillator.taps[3]
    errors = {}
    rounded_up = 0
    problems = []

    def expected_count(band, n):
        return 1024 * CURVE.frequency(band, middle) / (n * FREF)

    async def reading(label):
        value = await bus.read(MONITOR)
        if not value & 0x8000:
            problems.append(f"{label}: no valid reading")
            return None
        return value & 0xfff

    # single readings in every band at both ends of N
    for n in (16, 28):
        await bench.calibrate(n, ENABLE | BAND_OVERRIDE)
        await bench.wait_for(lambda: bool(int(dut.control.parked.value)), 1000)
        errors[str(n)] = {}
        for band in range(8):
            await bus.write(BAND, band)
            await bench.cycles(64)
            await bus.write(MONITOR_CONTROL, 1)
            await bench.cycles(1024 + 40)
            count = await reading(f"N = {n}, band {band}")
            if count is None:
                continue
            expected = expected_count(band, n)
            errors[str(n)][str(band)] = abs(count - expected) / expected * 100
            rounded_up += count > int(expected)
            dut._log.info("N = %d, band %d: count %d, curve %.3f", n, band, count, expected)
    record("monitor", "error_pct", errors)
    record("monitor", "rounded_up", rounded_up)

    # The oscillator's phase runs on across windows, so some of sixteen
    # counts must come out above the floor of the expected count.
    if not rounded_up:
        problems.append("every count is the floor of the expected count")

    # continuous readings follow a band change made part-way
    n = 28
    followed = []
    await bus.write(BAND, 2)
    await bus.write(MONITOR_CONTROL, 2)
    await bench.cycles(1024 + 40)
    await bus.write(MONITOR_CONTROL, 3)
    if await bus.read(MONITOR) & 0x8000:
        problems.append("a single request did not clear valid")
    await bench.cycles(1024 + 40)
    followed.append(await reading("continuous, band 2"))
    await bench.cycles(500)
    await bus.write(BAND, 5)
    for _ in range(3):
        await bench.cycles(1024)
        followed.append(await reading("continuous, band 5"))
    await bus.write(MONITOR_CONTROL, 0)
    status = await bench.status()
    record("monitor", "continuous", followed)
    for count, band in ((followed[0], 2), (followed[-1], 5)):
        if count is not None and abs(count - expected_count(band, n)) >= 1:
            problems.append(f"continuous reading {count} in band {band}, curve {expected_count(band, n):.3f}")
    if status & NO_CLOCK or status & BUSY:
        problems.append(f"status {status:#x} after the readings")
    assert not problems, "; ".join(problems)


# ----------------------------------------------------------------------
# Monitor shared by software and calibration
# ----------------------------------------------------------------------

def replay_codes(bench, n):
    expected = calibration.replay(CURVE, n, CURVE.vdd, reached=bench.oscillator.taps)
    return {key: expected[key] for key in ("band", "preset", "pump_code")}


def codes(dut):
    return {"band": int(dut.band.value), "preset": int(dut.preset.value), "pump_code": int(dut.icp.value)}


def override_n(bench):
    """The first N whose replay keeps preset 3, where GAIN is skipped
    with both overrides, at a pump code other than the reset code 8."""
    for n in range(16, 29):
        expected = replay_codes(bench, n)
        if expected["preset"] == 3 and expected["pump_code"] != 8:
            return n, expected
    raise AssertionError("no N of the replay keeps preset 3 at a pump code other than 8")


async def parked(bench, cycles=1000):
    return await bench.wait_for(lambda: bool(int(bench.dut.control.parked.value)), cycles)


async def held_lock(bench, after=0):
    await bench.cycles(4 * 256 + 32)
    status = await bench.status()
    errors = window_errors(bench, after)
    assert status & LOCKED_BIT and not status & LOSS_OF_LOCK, f"lock not held, status {status:#x}"
    assert not errors, "; ".join(errors)


@cocotb.test()
@cocotb.parametrize(sequence=["continuous", "single", "overrides"])
async def reading_before_calibration(dut, sequence):
    bench = await start_bench(dut)
    bus = bench.bus
    control = ENABLE | AUTO_CALIBRATE | RELOCK
    if sequence == "overrides":
        n, expected = override_n(bench)
        await bus.write(BAND, expected["band"])
        await bus.write(PUMP, expected["pump_code"])
        control |= BAND_OVERRIDE | PUMP_OVERRIDE
    else:
        n = 28 if sequence == "continuous" else 24
        expected = replay_codes(bench, n)
    await bus.write(MONITOR_CONTROL, 1 if sequence == "single" else 2)
    await bench.cycles(20)
    await lock(bench, n, control)
    reached = codes(dut)
    assert reached == expected, f"N = {n}: reached {reached}, replay {expected}"
    await held_lock(bench)


# ----------------------------------------------------------------------
# Slow divider clocks
# ----------------------------------------------------------------------

# clk_div at 40 MHz and at the foot of band 0 at N = 28 in each corner's
# band table (the osc bench's schematic sweep, wire_scale 1): 1.13, 1.73
# and 2.91 GHz at ss, tt and ff.
SLOW_CLOCKS = {"f40MHz": 40e6, "ss_band_0": 1.13e9 / 28, "tt_band_0": 1.73e9 / 28, "ff_band_0": 2.91e9 / 28}


@cocotb.test()
@cocotb.parametrize(clock=list(SLOW_CLOCKS))
async def slow_clock_reading(dut, clock):
    bench = await start_bench(dut)
    bus = bench.bus
    frequency = SLOW_CLOCKS[clock]
    bench.oscillator.pinned = round(1e15 / frequency)
    await bench.calibrate(28, ENABLE)
    assert await parked(bench), "the sequencer did not park in HOLD"
    await bus.write(MONITOR_CONTROL, 1)
    reported = RisingEdge(dut.monitor.result)
    assert await First(reported, Timer(2 * 1024 * TREF, "fs")) is reported, "the reading never reported"
    ended = bench.windows[-1][0]
    wait = (bench.now() - ended) / TREF
    await bench.cycles(8)
    value = await bus.read(MONITOR)
    status = await bench.status()
    expected = 1024 * frequency / FREF
    latest = calibration.report_wait(frequency)
    dut._log.info("%.2f MHz: count %d taken %.0f cycles after the window (latest %d)", frequency / 1e6,
                  value & 0xfff, wait, latest)
    assert 15.5 <= wait <= latest + 0.5, f"{frequency / 1e6:.2f} MHz: count taken {wait:.1f} cycles after the window, " \
                                          f"16 to {latest} expected"
    assert value & 0x8000, f"{frequency / 1e6:.2f} MHz: no valid reading, status {status:#x}"
    assert not status & NO_CLOCK, f"{frequency / 1e6:.2f} MHz: no_clock on a running clock, MONITOR {value:#x}"
    assert abs((value & 0xfff) - expected) <= 1, f"{frequency / 1e6:.2f} MHz: count {value & 0xfff}, {expected:.2f} expected"


# ----------------------------------------------------------------------
# Readings cut short or queued
# ----------------------------------------------------------------------

async def wait_reading(bench, cycles):
    """MONITOR once its single request is answered, read every 64 cycles."""
    bus = bench.bus
    deadline = bench.now() + cycles * TREF
    while bench.now() < deadline:
        if not await bus.read(MONITOR_CONTROL) & 1:
            return await bus.read(MONITOR)
        await bench.cycles(64)
    return None


@cocotb.test()
async def aborted_reading(dut):
    bench = await start_bench(dut)
    bus = bench.bus
    await bench.calibrate(28, ENABLE | BAND_OVERRIDE)
    assert await parked(bench), "the sequencer did not park in HOLD"
    await bus.write(MONITOR_CONTROL, 1)
    await bench.cycles(200)
    await bus.write(DIVIDE, 24)
    value = await wait_reading(bench, 4 * 1024)
    frequency = calibration.frequency(CURVE, 4, bench.oscillator.taps[3])
    expected = 1024 * frequency / (24 * FREF)
    assert value is not None, "the single request was never answered"
    assert value & 0x8000, f"MONITOR {value:#x}: single cleared with valid low"
    assert abs((value & 0xfff) - expected) <= 1, f"count {value & 0xfff} at N = 24, {expected:.2f} expected"


@cocotb.test()
async def queued_reading(dut):
    bench = await start_bench(dut)
    await bench.calibrate(24)
    assert await bench.wait_states(["SEARCH"], LOCK_LIMIT), "SEARCH was never entered"
    await bench.bus.write(MONITOR_CONTROL, 1)
    assert await bench.wait_states(["LOCKED"], LOCK_LIMIT), "no lock"
    value = await wait_reading(bench, 5 * 256 + 64)
    assert value is not None, "a single request made in SEARCH was still pending four windows into LOCKED"
    assert value == 0x8000 | 1024, f"MONITOR {value:#x}, four exact lock windows expected"


# ----------------------------------------------------------------------
# Register details
# ----------------------------------------------------------------------

@cocotb.test()
async def loss_set_beats_clear(dut):
    bench = await start_bench(dut)
    bus = bench.bus

    async def pulse_with_clear(clear):
        # the lock detector's pulse, in the cycle that takes the write
        await FallingEdge(dut.clk_ref)
        dut.bus_select.value = int(clear)
        dut.bus_write.value = 1
        dut.bus_address.value = STATUS
        dut.bus_write_data.value = LOSS_OF_LOCK
        await FallingEdge(dut.clk_ref)
        dut.bus_enable.value = int(clear)
        dut.lock.lock_lost.value = 1
        await RisingEdge(dut.clk_ref)
        await FallingEdge(dut.clk_ref)
        bus.idle()

    await pulse_with_clear(False)
    alone = await bench.status()
    await pulse_with_clear(True)
    together = await bench.status()
    await bus.write(STATUS, LOSS_OF_LOCK)
    cleared = await bench.status()
    assert alone & LOSS_OF_LOCK, f"a lock_lost pulse did not set loss_of_lock, status {alone:#x}"
    assert together & LOSS_OF_LOCK, f"a clear in the cycle of a lock_lost pulse won, status {together:#x}"
    assert not cleared & LOSS_OF_LOCK, f"loss_of_lock does not clear, status {cleared:#x}"


@cocotb.test()
async def refused_writes(dut):
    bench = await start_bench(dut)
    bus = bench.bus
    await bus.write(BAND, 6)
    await bus.write(PUMP, 11)
    await bus.write(CONTROL, BAND_OVERRIDE | PUMP_OVERRIDE | AUTO_CALIBRATE)

    async def snapshot():
        return [await bus.read(address) for address in range(7)] + [int(dut.band.value), int(dut.icp.value)]

    before = await snapshot()
    problems = []
    for address, value in ((BAND, 8), (BAND, 15), (BAND, 0x102), (PUMP, 16), (MONITOR, 0x8123), (MONITOR, 0)):
        if not await bus.write(address, value):
            problems.append(f"a write of {value:#x} to address {address} gave no error")
    after = await snapshot()
    if after != before:
        problems.append(f"refused writes changed state: {before} before, {after} after")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def pump_override_cleared(dut):
    bench = await start_bench(dut)
    bus = bench.bus
    control = ENABLE | AUTO_CALIBRATE | RELOCK

    # a passing override, then the calibrated code again
    await lock(bench, 24)
    calibrated = int(dut.icp.value)
    trial = (calibrated + 5) % 16
    await bus.write(PUMP, trial)
    await bus.write(CONTROL, control | PUMP_OVERRIDE)
    await bench.cycles(2)
    overridden = int(dut.icp.value)
    await bus.write(CONTROL, control)
    await bench.cycles(2)
    restored = int(dut.icp.value)
    assert overridden == trial and restored == calibrated, \
        f"codes {calibrated}, {overridden}, {restored} through a passing override"

    # locked under both overrides, the override's code stays
    n, expected = override_n(bench)
    await bus.write(BAND, expected["band"])
    await bus.write(PUMP, expected["pump_code"])
    await bus.write(CONTROL, control | BAND_OVERRIDE | PUMP_OVERRIDE)
    written = bench.now()
    await bus.write(DIVIDE, n)
    assert await bench.wait_for(lambda: bench.entered("LOCKED", written) is not None, LOCK_LIMIT), \
        f"N = {n}: no lock with both overrides"
    await bus.write(CONTROL, control | BAND_OVERRIDE)
    await bench.cycles(2)
    kept = int(dut.icp.value)
    assert kept == expected["pump_code"], \
        f"N = {n}: pump code {kept} after clearing pump_override, {expected['pump_code']} in use before"
    await held_lock(bench, bench.entered("CLOSE", written))


@cocotb.test()
@cocotb.parametrize(stage=["SEARCH", "GAIN"])
async def failure_parks(dut, stage):
    bench = await start_bench(dut)
    control = ENABLE | AUTO_CALIBRATE
    if stage == "SEARCH":
        bench.oscillator.scale = 0.5
    else:
        # band 3 tops out near 5 GHz on the typical curve, short of 7 GHz
        await bench.bus.write(BAND, 3)
        control |= BAND_OVERRIDE
    await bench.calibrate(28, control)
    finished = await bench.wait_for(lambda: bool(int(dut.control.parked.value)), LOCK_LIMIT)
    status = await bench.status()
    visited = {STATES[state] for _, state in bench.history}
    expected = {"band": 4 if stage == "SEARCH" else 3, "preset": 3}
    reached = {"band": int(dut.band.value), "preset": int(dut.preset.value)}
    assert finished and status & FAILED_BIT, f"no failed calibration, status {status:#x}"
    assert stage in visited and "CLOSE" not in visited, f"states {sorted(visited)}"
    assert reached == expected, f"parked at {reached} after a failed {stage}, {expected} expected"
