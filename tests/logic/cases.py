from dataclasses import replace

import cocotb

from harness import (BAND, CODE_OVERRIDE, CONTROL, COUNT_HIGH, COUNT_LOW, DAC_CODE, ENABLE, F_REF_HZ, FAST_LOCK,
                     HALF_PS, MODE, MODE_OVERRIDE, N_REGISTER, PUMP_CODE, RETRY, SLOWEST_START_S, STANDBY, START_COUNT,
                     START_PS, START_SHARE, STATUS, STOP_PS, WAKE, Harness, leaping, parameters, too_fast, unreachable)
from dorac import model

SEARCH_CYCLES = 9000
LOCK_CYCLES = 3000
CLOSE_ATTEMPTS = 3
FAIL_CYCLES = CLOSE_ATTEMPTS * SEARCH_CYCLES
HELD_CYCLES = 300
BANDWIDTH_HZ = (1.5e6, 3.0e6)
VCTRL_WINDOW_V = (0.80, 1.30)
HELD_SHARE = 0.02
SEARCH_STATES = {"POWER", "BAND", "DAC", "GAIN", "ICP"}
RELOCK_ERROR_S = 100e-12
RELOCK_S = 2e-6


async def cold_start(dut, p, n, limit=SEARCH_CYCLES):
    h = Harness(dut, p)
    await h.start()
    await h.write(N_REGISTER, n)
    await h.write(CONTROL, ENABLE)
    locked = await h.wait_state("LOCKED", limit)
    return h, locked


def expect_lock(h, n, locked):
    o = h.outputs
    h.check(locked, f"N={n}: not locked, state {o['state']}, band {o['band']}, code {o['code']}")
    h.check(not o["fail"], f"N={n}: FAIL raised")
    if not locked:
        return
    target = n * F_REF_HZ
    h.check(abs(h.plant.frequency_hz / target - 1) < 0.01,
            f"N={n}: locked at {h.plant.frequency_hz / 1e6:.2f} MHz")
    h.check(o["m"] == (n // 2) % 8 and o["odd"] == n % 2, f"N={n}: m {o['m']} odd {o['odd']}")
    h.check(o["coil_on"] == (n >= 12) and o["strong"] == (n < 12),
            f"N={n}: coil_on {o['coil_on']} strong {o['strong']} in lock")
    h.check(0 < o["code"] < 63, f"N={n}: DAC code {o['code']} at an end")
    h.check(VCTRL_WINDOW_V[0] <= h.plant.vctrl <= VCTRL_WINDOW_V[1],
            f"N={n}: locked at vctrl {h.plant.vctrl:.3f} V in band {o['band']}")
    bandwidth, margin = h.crossover_hz()
    h.dut._log.info(f"N={n}: band {o['band']} code {o['code']} icp {o['icp']} vctrl {h.plant.vctrl:.3f} V "
                    f"crossover {bandwidth / 1e6:.2f} MHz margin {margin:.1f} deg")
    h.check(BANDWIDTH_HZ[0] <= bandwidth <= BANDWIDTH_HZ[1],
            f"N={n}: crossover {bandwidth / 1e6:.2f} MHz with pump code {o['icp']}")


def finish(h):
    o = h.outputs
    h.dut._log.info(f"band {o['band']} code {o['code']} icp {o['icp']} state {o['state']}, "
                    f"states {' '.join(name for _, name in h.states[-12:])}")
    assert not h.errors, "; ".join(h.errors[:6])


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], n=list(range(8, 17)))
async def cold_start_at_every_n(dut, corner, n):
    h, locked = await cold_start(dut, parameters(corner), n)
    expect_lock(h, n, locked)
    if locked:
        await h.cycles(HELD_CYCLES)
        h.check(h.outputs["state"] == "LOCKED", f"N={n}: lock lost after {HELD_CYCLES} cycles")
        count = await h.read(COUNT_LOW) + 256 * await h.read(COUNT_HIGH)
        h.check(count == 256, f"N={n}: last count {count}")
    finish(h)


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"])
async def standby_and_wake(dut, corner):
    h, locked = await cold_start(dut, parameters(corner), 16)
    expect_lock(h, 16, locked)
    codes = {key: h.outputs[key] for key in ("band", "code", "icp")}

    await h.write(CONTROL, ENABLE | STANDBY)
    entered = await h.wait_state("STANDBY", 10)
    h.check(entered, "standby not entered")
    moves = h.coil_moves
    await h.cycles(40)
    o = h.outputs
    h.check(not (o["en_cp"] or o["en_sbuf"] or o["coil_on"] or o["en_reg"] or o["en_ring"] or o["arm"]),
            f"standby outputs {o}")
    h.check(h.coil_moves == moves + 1, "coil switches did not open once in standby")
    h.check(h.plant.frequency_hz == 0, "ring still running in standby")
    h.check({key: o[key] for key in codes} == codes, "codes changed in standby")

    woke = h.now_ps
    await h.pulse_wake()
    locked = await h.wait_state("LOCKED", LOCK_CYCLES)
    h.check(locked, "no relock after wake")

    # relock from the wake pulse to the last comparison more than 100 ps off
    errors = [(time, error) for time, error in h.plant.comparisons if time > woke * 1e-12]
    late = [time for time, error in errors if abs(error) > RELOCK_ERROR_S]
    relock = (late[-1] if late else errors[0][0]) - woke * 1e-12
    h.dut._log.info(f"relock {relock * 1e6:.2f} us from the wake pulse")
    h.check(errors and relock <= RELOCK_S, f"relock took {relock * 1e6:.2f} us")
    visited = set(h.visited(woke))
    h.check(not visited & SEARCH_STATES, f"searched after wake: {sorted(visited)}")
    h.check({key: h.outputs[key] for key in codes} == codes, "codes changed by the wake")
    expect_lock(h, 16, locked)
    finish(h)


def fast_sequence(h, since_ps, icp_code):
    """the fast-lock changes after since_ps: asserted with the fast code on the release edge, exactly
    FAST_CYCLES reference cycles long, then the normal code with the switch open"""
    releases = [time for time in h.releases if time > since_ps]
    h.check(len(releases) == 1, f"{len(releases)} divider releases")
    if not releases:
        return
    changes = [change for change in h.fast_changes if change[0] >= releases[0]]
    fast = model.fast_code(icp_code)
    h.check([change[1:] for change in changes] == [(1, fast, True), (0, icp_code, True)],
            f"fast-lock changes {changes} with pump code {icp_code}")
    if len(releases) == 1 and len(changes) == 2:
        h.check(changes[0][0] == releases[0], "fast lock not asserted on the release edge")
        cycles = (changes[1][0] - changes[0][0]) / (2 * HALF_PS)
        h.check(cycles == model.FAST_CYCLES, f"fast lock held for {cycles} cycles")


@cocotb.test()
@cocotb.parametrize(n=[10, 16])
async def fast_lock_after_each_release(dut, n):
    p = parameters("tt")
    h = Harness(dut, p)
    await h.start()
    await h.write(N_REGISTER, n)
    started = h.now_ps
    await h.write(CONTROL, ENABLE | FAST_LOCK)
    locked = await h.wait_state("LOCKED", SEARCH_CYCLES)
    expect_lock(h, n, locked)
    icp_code = await h.read(PUMP_CODE)
    fast_sequence(h, started, icp_code)

    # a wake with the mode on, then one with it off
    await h.write(CONTROL, ENABLE | FAST_LOCK | STANDBY)
    h.check(await h.wait_state("STANDBY", 10), "standby not entered")
    await h.cycles(40)
    woke = h.now_ps
    await h.pulse_wake()
    locked = await h.wait_state("LOCKED", LOCK_CYCLES)
    h.check(locked, "no relock after wake with the fast lock")
    fast_sequence(h, woke, icp_code)
    errors = [(time, error) for time, error in h.plant.comparisons if time > woke * 1e-12]
    late = [time for time, error in errors if abs(error) > RELOCK_ERROR_S]
    relock = (late[-1] if late else errors[0][0]) - woke * 1e-12
    h.dut._log.info(f"N={n}: relock {relock * 1e6:.2f} us from the wake pulse with the fast lock")
    h.check(relock <= RELOCK_S, f"relock took {relock * 1e6:.2f} us with the fast lock")

    await h.write(CONTROL, ENABLE | STANDBY)
    h.check(await h.wait_state("STANDBY", 10), "standby not entered")
    control = await h.read(CONTROL)
    h.check(not control & FAST_LOCK, f"control reads {control:#04x} after a write without the fast lock")
    await h.cycles(40)
    woke = h.now_ps
    await h.pulse_wake()
    h.check(await h.wait_state("LOCKED", LOCK_CYCLES), "no relock after wake without the fast lock")
    changes = [change for change in h.fast_changes if change[0] > woke]
    h.check(not changes, f"fast lock changed with the mode off: {changes}")
    expect_lock(h, n, True)
    finish(h)


@cocotb.test()
async def search_that_cannot_succeed(dut):
    h, locked = await cold_start(dut, unreachable(parameters("tt")), 16)
    h.check(not locked, "locked on a ring that cannot reach 800 MHz")
    h.check(h.outputs["state"] == "FAIL" and h.outputs["fail"], f"state {h.outputs['state']}, FAIL not raised")
    codes = {key: h.outputs[key] for key in ("band", "code", "icp")}
    await h.cycles(100)
    h.check({key: h.outputs[key] for key in codes} == codes, "codes changed in FAIL")
    status = await h.read(STATUS)
    h.check(status & 0x20, f"status {status:#04x} without the fail flag")

    retried = h.now_ps
    await h.write(CONTROL, ENABLE | RETRY)
    failed = await h.wait_state("FAIL", SEARCH_CYCLES)
    h.check(failed and "BAND" in h.visited(retried), "retry did not search again and fail")
    finish(h)


@cocotb.test()
async def reference_lost_in_standby_with_wake_pulse(dut):
    h, locked = await cold_start(dut, parameters("tt"), 12)
    expect_lock(h, 12, locked)
    await h.write(CONTROL, ENABLE | STANDBY)
    await h.wait_state("STANDBY", 10)
    await h.cycles(40)

    # a stop and return with no wake leaves the logic in standby
    h.reference_on = False
    await h.cycles(50)
    h.reference_on = True
    await h.cycles(50)
    h.check(h.outputs["state"] == "STANDBY", f"left standby on the reference's return: {h.outputs['state']}")

    h.reference_on = False
    await h.cycles(20)
    stopped = h.now_ps
    await h.pulse_wake()
    await h.cycles(50)
    h.check(h.outputs["state"] == "STANDBY" and not h.visited(stopped)[1:], "state moved without a reference")
    h.reference_on = True
    locked = await h.wait_state("LOCKED", LOCK_CYCLES)
    h.check(locked, "wake pulse lost while the reference was stopped")
    visited = set(h.visited(stopped))
    h.check("WAKE" in visited and not visited & SEARCH_STATES, f"after the return: {sorted(visited)}")
    finish(h)


@cocotb.test()
async def reference_lost_while_locked(dut):
    h, locked = await cold_start(dut, parameters("tt"), 16)
    expect_lock(h, 16, locked)
    before = h.plant.frequency_hz

    # the DN pulse before ref_lost lands on C2 first, so the held frequency is read once it has spread
    h.reference_on = False
    await h.cycles(20)
    worst = 0.0
    for _ in range(80):
        await h.cycles(1)
        worst = max(worst, abs(h.plant.frequency_hz / before - 1))
    h.dut._log.info(f"frequency held within {100 * worst:.3f} % for 1.6 us without the reference")
    h.check(h.plant.ref_lost, "ref_lost not set by the PFD")
    h.check(worst < HELD_SHARE, f"frequency moved {100 * worst:.2f} % without the reference")
    h.check(h.outputs["state"] == "LOCKED", "state moved without a reference")

    returned = h.now_ps
    h.reference_on = True
    await h.cycles(4)
    locked = await h.wait_state("LOCKED", SEARCH_CYCLES)
    h.check(locked, "no relock after the reference returned")
    visited = h.visited(returned)
    h.check("DAC" in visited and "BAND" not in visited, f"after the return: {visited}")
    expect_lock(h, 16, locked)
    finish(h)


@cocotb.test()
async def loss_of_lock(dut):
    h, locked = await cold_start(dut, parameters("tt"), 16)
    expect_lock(h, 16, locked)
    stepped = h.now_ps
    h.shift_ps = 8_000
    lost = await h.cycles(20, lambda o: o["state"] != "LOCKED")
    h.check(lost, "a reference step of 8 ns did not end the lock")
    locked = await h.wait_state("LOCKED", SEARCH_CYCLES)
    visited = h.visited(stepped)
    h.check("DAC" in visited and "BAND" not in visited, f"after the step: {visited}")
    expect_lock(h, 16, locked)
    finish(h)


@cocotb.test()
async def refused_n(dut):
    h, locked = await cold_start(dut, parameters("tt"), 16)
    expect_lock(h, 16, locked)
    for n in (7, 17, 0, 31):
        await h.write(N_REGISTER, n)
        await h.cycles(10)
        status = await h.read(STATUS)
        value = await h.read(N_REGISTER)
        h.check(status & 0x40 and value == 16, f"N={n}: status {status:#04x}, N reads {value}")
        h.check(h.outputs["state"] == "LOCKED", f"N={n}: lock dropped by a refused N")
    await h.write(N_REGISTER, 16)
    status = await h.read(STATUS)
    h.check(not status & 0x40, "error flag kept after a valid N")
    finish(h)


@cocotb.test()
async def new_n_while_locked(dut):
    h, locked = await cold_start(dut, parameters("tt"), 16)
    expect_lock(h, 16, locked)
    moves = h.coil_moves
    written = h.now_ps
    await h.write(N_REGISTER, 10)
    locked = await h.wait_state("LOCKED", SEARCH_CYCLES)
    h.check("BAND" in h.visited(written), "no new search after a new N")
    h.check(h.coil_moves == moves + 1, "coil switches did not move once for bypass mode")
    expect_lock(h, 10, locked)
    finish(h)


@cocotb.test()
async def new_n_in_standby(dut):
    h, locked = await cold_start(dut, parameters("tt"), 12)
    expect_lock(h, 12, locked)
    await h.write(CONTROL, ENABLE | STANDBY)
    await h.wait_state("STANDBY", 10)
    await h.cycles(40)
    await h.write(N_REGISTER, 15)
    await h.cycles(20)
    h.check(h.outputs["state"] == "STANDBY", "a new N ended standby")
    status = await h.read(STATUS)
    h.check(not status & 0x80, "stored codes still valid after a new N")
    woke = h.now_ps
    await h.pulse_wake()
    locked = await h.wait_state("LOCKED", SEARCH_CYCLES)
    h.check("BAND" in h.visited(woke), "the wake after a new N did not search")
    expect_lock(h, 15, locked)
    finish(h)


@cocotb.test()
async def close_times_out(dut):
    p = replace(parameters("tt"), near_window_s=0.0)
    h, locked = await cold_start(dut, p, 16, limit=SEARCH_CYCLES)
    h.check(not locked, "locked with near never asserted")
    closed = next((time for time, name in h.states if name == "CLOSE"), None)
    h.check(closed is not None, "CLOSE never reached")
    if closed is not None:
        after = h.visited(closed)
        h.check(after[:2] == ["CLOSE", "BAND"], f"after CLOSE: {after[:4]}")

    # near never high: FAIL after the last attempt
    failed = await h.wait_state("FAIL", FAIL_CYCLES)
    attempts = [name for _, name in h.states].count("CLOSE")
    h.check(failed and h.outputs["fail"], f"no FAIL with near never high, state {h.outputs['state']}")
    h.check(attempts == CLOSE_ATTEMPTS, f"FAIL after {attempts} attempts in CLOSE")
    h.check(not h.outputs["arm"] and h.outputs["preset"], "loop left closed in FAIL")
    status = await h.read(STATUS)
    h.check(status & 0x20 and not status & 0x80, f"status {status:#04x} in FAIL")
    finish(h)


@cocotb.test()
async def register_access(dut):
    p = parameters("tt")
    h = Harness(dut, p)
    await h.start()
    resets = {CONTROL: FAST_LOCK, N_REGISTER: 16, STATUS: 0x00, BAND: 4, DAC_CODE: 32, PUMP_CODE: 8, MODE: 0x00}
    for address, value in resets.items():
        read = await h.read(address)
        h.check(read == value, f"register {address} reads {read:#04x} after reset, expected {value:#04x}")

    n = 14
    band, code, icp = model.calibrate(replace(p, n=n))
    for address, value in ((N_REGISTER, n), (BAND, band), (DAC_CODE, code), (PUMP_CODE, icp)):
        await h.write(address, value)
        read = await h.read(address)
        h.check(read == value, f"register {address} reads {read} after writing {value}")
    await h.write(MODE, 0x04)
    h.check(await h.read(MODE) & 0x04, "mode register bit 2 not written")
    await h.write(MODE, 0x00)

    # bypass mode forced at an N of resonant mode
    started = h.now_ps
    await h.write(CONTROL, ENABLE | CODE_OVERRIDE | MODE_OVERRIDE)
    locked = await h.wait_state("LOCKED", LOCK_CYCLES)
    visited = set(h.visited(started))
    h.check(locked and not visited & {"BAND", "DAC", "GAIN"}, f"override start visited {sorted(visited)}")
    h.check((h.outputs["band"], h.outputs["code"], h.outputs["icp"]) == (band, code, icp), "written codes moved")
    h.check(not h.outputs["coil_on"] and h.outputs["strong"], "mode override to bypass not followed")
    await h.cycles(HELD_CYCLES)
    count = await h.read(COUNT_LOW) + 256 * await h.read(COUNT_HIGH)
    status = await h.read(STATUS)
    h.check(count == 256, f"count reads {count} in lock")
    h.check(status & 0x1F == 0x17, f"status {status:#04x} in lock")

    # disabling stops the sector through the standby sequence
    await h.write(CONTROL, 0)
    stopped = await h.wait_state("RESET", 40)
    o = h.outputs
    h.check(stopped and "STANDBY" in h.visited(started), "disable did not pass through standby to RESET")
    h.check(not any(o[key] for key in ("en_bias", "en_reg", "en_ring", "en_cp", "en_sbuf", "coil_on", "arm")),
            "blocks left on after disable")
    finish(h)


async def lock_and_standby(dut, p, n):
    h, locked = await cold_start(dut, p, n)
    expect_lock(h, n, locked)
    await h.write(CONTROL, ENABLE | STANDBY)
    entered = await h.wait_state("STANDBY", 10)
    h.check(entered, "standby not entered")
    await h.cycles(40)
    return h


def expect_standby(h, since):
    o = h.outputs
    h.check(o["state"] == "STANDBY", f"state {o['state']} in place of STANDBY")
    h.check(not any(o[key] for key in ("en_cp", "en_sbuf", "coil_on", "en_reg", "en_ring", "arm", "div_rstb")),
            f"standby outputs {o}")
    h.check(h.plant.frequency_hz == 0, "ring still running in standby")
    opened = [stopped for time, on, stopped in h.coil_changes if time >= since and not on]
    h.check(all(stopped >= STOP_PS for stopped in opened), f"coils opened {opened} ps after the buffer stopped")


@cocotb.test()
@cocotb.parametrize(delay=[0, 1, 2, 3])
async def wake_after_the_standby_write(dut, delay):
    """the wake pin rises delay cycles after the standby write, while STANDBY is entered"""
    h, locked = await cold_start(dut, parameters("tt"), 16)
    expect_lock(h, 16, locked)
    written = h.now_ps
    moves = h.coil_moves

    def write():
        h.dut.addr.value = CONTROL
        h.dut.wdata.value = ENABLE | STANDBY
        h.dut.we.value = 1
        h.clear_we = True
        if delay == 0:
            h.dut.wake.value = 1
            h.clear_wake = True

    h.pending = write
    await h.cycles(1)
    if delay:
        await h.cycles(delay - 1)
        await h.pulse_wake()
    await h.wait_state("STANDBY", 10)
    locked = await h.wait_state("LOCKED", LOCK_CYCLES)
    visited = h.visited(written)
    h.check(locked and visited == ["STANDBY", "WAKE", "CLOSE", "LOCKED"], f"after the standby write: {visited}")
    h.check(h.coil_moves == moves + 2, f"coil switches moved {h.coil_moves - moves} times, not twice")
    h.check(any(time > written for time in h.rises["en_ring"]), "the ring was never stopped")
    expect_lock(h, 16, locked)
    finish(h)


async def wake_from_standby(h):
    """standby, 40 cycles in it, then a wake pulse; (time of the wake, whether LOCKED was reached)"""
    await h.write(CONTROL, ENABLE | STANDBY)
    await h.wait_state("STANDBY", 10)
    await h.cycles(40)
    woke = h.now_ps
    await h.pulse_wake()
    return woke, await h.wait_state("LOCKED", LOCK_CYCLES)


async def standby_kept_then_wake(h):
    """a standby written now stays in STANDBY for 200 cycles, and a wake pulse then relocks with the codes kept"""
    written = h.now_ps
    await h.write(CONTROL, ENABLE | STANDBY)
    await h.cycles(200)
    h.check(h.visited(written) == ["STANDBY"], f"after the standby write: {h.visited(written)}")
    expect_standby(h, written)

    woke = h.now_ps
    await h.pulse_wake()
    locked = await h.wait_state("LOCKED", LOCK_CYCLES)
    h.check(locked and h.visited(woke) == ["WAKE", "CLOSE", "LOCKED"], f"after the wake: {h.visited(woke)}")
    finish(h)


@cocotb.test()
async def wake_written_while_locked(dut):
    h, locked = await cold_start(dut, parameters("tt"), 16)
    expect_lock(h, 16, locked)
    await h.write(CONTROL, ENABLE | WAKE)
    await h.cycles(20)
    control = await h.read(CONTROL)
    h.check(not control & WAKE, f"control {control:#04x} keeps a wake request while locked")

    await standby_kept_then_wake(h)


@cocotb.test()
async def wake_pin_pulsed_while_locked(dut):
    """a wake on the pin while locked is not kept for a standby written 20 cycles later"""
    h, locked = await cold_start(dut, parameters("tt"), 16)
    expect_lock(h, 16, locked)
    await h.pulse_wake()
    await h.cycles(20)

    await standby_kept_then_wake(h)


@cocotb.test()
async def standby_in_fail(dut):
    h, locked = await cold_start(dut, unreachable(parameters("tt")), 16)
    h.check(not locked and h.outputs["state"] == "FAIL", f"state {h.outputs['state']} in place of FAIL")
    h.check(h.outputs["coil_on"] and h.outputs["en_sbuf"], "FAIL reached with the sector stopped")
    moves = h.coil_moves
    written = h.now_ps
    await h.write(CONTROL, ENABLE | STANDBY)
    await h.cycles(40)
    h.check(h.visited(written) == ["STANDBY"], f"after the standby write: {h.visited(written)}")
    expect_standby(h, written)
    h.check(h.coil_moves == moves + 1, "coil switches did not open once")

    # FAIL leaves no valid codes, so the wake searches again
    woke = h.now_ps
    await h.pulse_wake()
    failed = await h.wait_state("FAIL", SEARCH_CYCLES)
    visited = h.visited(woke)
    h.check(failed and visited[:2] == ["POWER", "BAND"], f"after the wake: {visited}")
    finish(h)


@cocotb.test()
async def retry_written_early(dut):
    h = Harness(dut, unreachable(parameters("tt")))
    await h.start()
    await h.write(N_REGISTER, 16)
    await h.write(CONTROL, ENABLE)
    await h.cycles(600)
    h.check(h.outputs["state"] in SEARCH_STATES, f"state {h.outputs['state']} when the retry is written")
    await h.write(CONTROL, ENABLE | RETRY)
    failed = await h.wait_state("FAIL", SEARCH_CYCLES)
    h.check(failed, f"state {h.outputs['state']} in place of FAIL")
    entered = h.now_ps
    await h.cycles(300)
    h.check(h.outputs["state"] == "FAIL" and not h.visited(entered), f"after FAIL: {h.visited(entered)}")
    control = await h.read(CONTROL)
    h.check(not control & RETRY, f"control {control:#04x} keeps the early retry")
    finish(h)


@cocotb.test()
async def search_with_every_band_too_fast(dut):
    h, locked = await cold_start(dut, too_fast(parameters("tt")), 16)
    o = h.outputs
    h.check(not locked, "locked on a ring that cannot run as slow as 800 MHz")
    h.check(o["state"] == "FAIL" and o["fail"], f"state {o['state']}, FAIL not raised")
    h.check((o["band"], o["code"]) == (7, 0), f"FAIL in band {o['band']} at code {o['code']}, not band 7 at code 0")
    finish(h)


@cocotb.test()
async def gain_read_that_fails(dut):
    h, locked = await cold_start(dut, leaping(parameters("tt")), 16)
    o = h.outputs
    visited = [name for _, name in h.states]
    h.check(not locked and o["state"] == "FAIL" and o["fail"], f"state {o['state']} in place of FAIL")
    h.check("GAIN" in visited and "ICP" not in visited, f"states {visited}")
    h.check(o["code"] == 40, f"DAC code {o['code']} in FAIL, not the searched 40")
    finish(h)


@cocotb.test()
async def reset_after_disable(dut):
    """a running sector is stopped by the disable before rst_n is applied"""
    h, locked = await cold_start(dut, parameters("tt"), 16)
    expect_lock(h, 16, locked)
    disabled = h.now_ps
    await h.write(CONTROL, 0)
    stopped = await h.wait_state("RESET", 40)
    h.check(stopped, f"state {h.outputs['state']} after the disable")
    changes = [(on, stopped) for time, on, stopped in h.coil_changes if time >= disabled]
    h.check(len(changes) == 1 and not changes[0][0] and changes[0][1] >= STOP_PS,
            f"coil switch changes after the disable (level, ps after the buffer stopped): {changes}")
    await h.cycles(10)
    h.check(not h.outputs["en_sbuf"] and not h.outputs["coil_on"], "sector still running before the reset")

    # asserted with the reference stopped, so it must act without a clock
    h.reference_on = False
    await h.cycles(2)
    h.set_reset(0)
    await h.cycles(2)
    o = h.outputs
    h.check((o["band"], o["code"], o["icp"], o["state"]) == (4, 32, 8, "RESET"),
            f"reset without the reference left band {o['band']} code {o['code']} icp {o['icp']} state {o['state']}")
    h.reference_on = True
    await h.cycles(4)
    h.set_reset(1)
    await h.cycles(4)

    await h.write(CONTROL, ENABLE)
    locked = await h.wait_state("LOCKED", SEARCH_CYCLES)
    expect_lock(h, 16, locked)
    finish(h)


def same_edge(times, since):
    """first rise of each output after since"""
    return {name: next((time for time in rises if time >= since), None) for name, rises in times.items()}


@cocotb.test()
@cocotb.parametrize(n=[10, 16])
async def ring_start_order(dut, n):
    """en_ring, en_sbuf and strong at the cold start and at the wake"""
    resonant = n >= model.RESONANT_MIN_N
    for corner in ("tt", "ss", "ff"):
        delay = parameters(corner).wake_delay_s
        dut._log.info(f"{corner}: wake bench start delay {delay * 1e9:.1f} ns against {START_PS / 1e3:.0f} ns")
        assert delay * 1e12 <= START_SHARE * START_PS, (f"the ring starts {delay * 1e9:.1f} ns after its enable "
                                                        f"at {corner}, past {START_SHARE:.0%} of the start count")

    h, locked = await cold_start(dut, parameters("tt"), n)
    expect_lock(h, n, locked)
    first = same_edge(h.rises, 0)
    if resonant:
        h.check(first["en_sbuf"] - first["en_ring"] >= START_PS and first["strong"] > first["en_sbuf"],
                f"cold start rises {first}")
    else:
        h.check(first["en_ring"] == first["en_sbuf"] == first["strong"], f"cold start rises {first}")

    woke, locked = await wake_from_standby(h)
    rises = same_edge(h.rises, woke)
    if resonant:
        h.check(rises["en_sbuf"] - rises["en_ring"] == START_PS and rises["strong"] is None,
                f"wake rises {rises}")
    else:
        h.check(rises["en_ring"] == rises["en_sbuf"] and h.outputs["strong"], f"wake rises {rises}")
    expect_lock(h, n, locked)
    finish(h)


@cocotb.test()
async def ring_start_count(dut):
    """resonant mode: en_sbuf rises exactly the start count after en_ring at a wake, and no earlier at a POWER
    start from reset or from standby; the count is the slowest ring start with its margin"""
    assert model.START_CYCLES == START_COUNT, f"start count {model.START_CYCLES} cycles, {START_COUNT} expected"
    assert SLOWEST_START_S * 1e12 <= START_SHARE * START_PS, (f"a ring start of {SLOWEST_START_S * 1e9:.1f} ns takes "
                                                              f"more than {START_SHARE:.0%} of the start count")

    h, locked = await cold_start(dut, parameters("ss"), 16)
    expect_lock(h, 16, locked)
    rises = same_edge(h.rises, 0)
    h.check(rises["en_sbuf"] - rises["en_ring"] >= START_PS, f"POWER from reset rises {rises}")

    # a wake with the codes kept
    woke, locked = await wake_from_standby(h)
    rises = same_edge(h.rises, woke)
    h.check(rises["en_sbuf"] - rises["en_ring"] == START_PS, f"WAKE rises {rises}")
    expect_lock(h, 16, locked)

    # N written in standby clears the codes, so the wake runs POWER
    await h.write(CONTROL, ENABLE | STANDBY)
    await h.wait_state("STANDBY", 10)
    await h.cycles(40)
    await h.write(N_REGISTER, 16)
    woke = h.now_ps
    await h.pulse_wake()
    locked = await h.wait_state("LOCKED", SEARCH_CYCLES)
    h.check(any(name == "POWER" for time, name in h.states if time >= woke), "no POWER after the wake")
    rises = same_edge(h.rises, woke)
    h.check(rises["en_sbuf"] - rises["en_ring"] >= START_PS, f"POWER from standby rises {rises}")
    expect_lock(h, 16, locked)
    finish(h)


@cocotb.test()
@cocotb.parametrize(n=[10, 16])
async def wake_release_matches_the_model(dut, n):
    p = parameters("tt")
    h = await lock_and_standby(dut, p, n)
    pin = h.wake_after_edge(1)
    locked = await h.wait_state("LOCKED", LOCK_CYCLES)
    release = next((time for time in h.releases if time > pin), None)
    expected = round(model.wake_close_s(replace(p, n=n)) * 1e12)
    h.check(release is not None, "no divider release after the wake")
    if release is not None:
        h.dut._log.info(f"N={n}: release {(release - pin) / 1e3:.3f} ns after the wake pin, "
                        f"model {expected / 1e3:.3f} ns for a pin just after a reference edge")
        h.check(release - pin + 1 == expected, f"release {release - pin} ps after the pin, model {expected} ps")
        h.check(release - pin <= 300_000, f"release {(release - pin) / 1e3:.0f} ns after the wake pin")
    expect_lock(h, n, locked)
    finish(h)
