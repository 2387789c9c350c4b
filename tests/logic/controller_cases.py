# ======================================================================
# controller_cases.py : controller cases in Icarus with the loop model
# ======================================================================

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge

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


def window_errors(bench):
    """Windows whose length is not that of the state that opened them."""
    errors = []
    times = bench.windows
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
