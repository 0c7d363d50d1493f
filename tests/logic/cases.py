from dataclasses import replace

import cocotb

from harness import (BAND, CODE_OVERRIDE, CONTROL, COUNT_HIGH, COUNT_LOW, DAC_CODE, ENABLE, F_REF_HZ, MODE,
                     MODE_OVERRIDE, N_REGISTER, PUMP_CODE, RETRY, STANDBY, STATUS, Harness, parameters, unreachable)
from dorac import model

SEARCH_CYCLES = 9000
LOCK_CYCLES = 3000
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
    finish(h)


@cocotb.test()
async def register_access(dut):
    p = parameters("tt")
    h = Harness(dut, p)
    await h.start()
    resets = {CONTROL: 0x00, N_REGISTER: 16, STATUS: 0x00, BAND: 4, DAC_CODE: 32, PUMP_CODE: 8, MODE: 0x00}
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
