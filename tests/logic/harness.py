import os
from dataclasses import replace
from pathlib import Path

import numpy as np
from cocotb.triggers import ReadOnly, Timer

from dorac import model, parameters_file
from dorac.plant import Plant

CASES = Path(__file__).resolve().parent.parent / "cases"
HALF_PS = 10_000
F_REF_HZ = 50e6
STOP_PS = 200_000
START_PS = model.START_CYCLES * 2 * HALF_PS

# The start count the logic must keep, and the wake deck's slowest ring start over the sign-off corners
# and the crossings (Logic, ring start), which may take no more than START_SHARE of it.
START_COUNT = 11
SLOWEST_START_S = 157.6e-9
START_SHARE = 0.8

FIELDS = (("en_bias", 1), ("en_reg", 1), ("en_ring", 1), ("en_ls", 1), ("en_cp", 1), ("preset", 1),
          ("dac_en", 1), ("code", 6), ("icp", 4), ("band", 3), ("m", 3), ("odd", 1), ("div_rstb", 1),
          ("arm", 1), ("strong", 1), ("en_sbuf", 1), ("coil_on", 1), ("state", 4), ("locked", 1),
          ("fail", 1), ("fast_lock", 1))

STATES = ("RESET", "POWER", "BAND", "DAC", "GAIN", "ICP", "CLOSE", "LOCKED", "STANDBY", "WAKE", "FAIL")

CONTROL, N_REGISTER, STATUS, BAND, DAC_CODE, PUMP_CODE, MODE, COUNT_LOW, COUNT_HIGH, GAIN_LOW, GAIN_HIGH = range(11)
ENABLE, STANDBY, WAKE, RETRY, CODE_OVERRIDE, MODE_OVERRIDE, FAST_LOCK = (1 << bit for bit in range(7))


def parameters(corner):
    return parameters_file.read(Path(os.environ.get("LOGIC_CASES", CASES)) / f"loop_parameters_{corner}.json")


def decode(value):
    fields = {}
    for name, width in FIELDS:
        fields[name] = value & ((1 << width) - 1)
        value >>= width
    fields["state"] = STATES[fields["state"]] if fields["state"] < len(STATES) else str(fields["state"])
    return fields


class Harness:
    """drives ref, fb, near and ref_lost from the plant and checks the sequencing rules on every edge"""

    def __init__(self, dut, p):
        self.dut = dut
        self.p = p
        self.plant = Plant(p)
        self.now_ps = 0
        self.reference_on = True
        self.shift_ps = 0
        self.outputs = None
        self.states = []
        self.errors = []
        self.pending = None
        self.clear_we = False
        self.clear_wake = False
        self.reading = False
        self.read_value = None
        self.sbuf_low_since = 0
        self.coil_moves = 0
        self.coil_changes = []
        self.release_ps = None
        self.arm_after_release_ps = None
        self.releases = []
        self.rises = {name: [] for name in ("en_ring", "en_sbuf", "strong")}
        self.ring_on_ps = None
        self.actions = []
        self.fast_changes = []

    def check(self, condition, message):
        if not condition:
            self.errors.append(f"{self.now_ps / 1e3:.1f} ns: {message}")

    async def start(self):
        dut = self.dut
        dut.reference.value = 0
        dut.rst_n.value = 0
        for name in ("fb", "near", "ref_lost", "wake", "we", "addr", "wdata"):
            getattr(dut, name).value = 0
        await Timer(HALF_PS, "ps")
        self.now_ps += HALF_PS
        await self.cycles(2)
        dut.rst_n.value = 1
        await self.cycles(2)

    async def half(self, rising):
        dut = self.dut
        edge = rising and self.reference_on
        if self.reference_on:
            dut.reference.value = int(rising)
        await ReadOnly()
        outputs = decode(int(dut.outputs.value))
        self.observe(outputs, rising and self.reference_on)
        if self.reading:
            self.read_value = int(dut.rdata.value)
            self.reading = False

        length_ps = HALF_PS + self.shift_ps
        self.shift_ps = 0
        start_ps = self.now_ps
        end = start_ps + length_ps
        events = self.plant.step(outputs, length_ps * 1e-12, edge)

        # plant events and the bench's own timed actions, in time order
        timed = [(round(time_s * 1e12), 1, name, value) for time_s, name, value in events]
        timed += [(at_ps, 0, action, None) for at_ps, action in self.actions if at_ps < end]
        self.actions = [(at_ps, action) for at_ps, action in self.actions if at_ps >= end]
        timed.sort(key=lambda item: item[:2])
        for at_ps, plant_event, name, value in timed:
            if plant_event:
                at_ps = min(max(at_ps, self.now_ps + 1), end - 1)
            if at_ps > self.now_ps:
                await Timer(at_ps - self.now_ps, "ps")
                self.now_ps = at_ps
            if not plant_event:
                name()
                continue
            getattr(dut, name).value = int(value)
            if name == "fb" and value and self.release_ps is not None and self.arm_after_release_ps is None:
                self.check(False, "first fb edge after the divider release came before arm")
                self.release_ps = None

        if not rising and (self.pending or self.clear_we or self.clear_wake):
            middle = start_ps + length_ps // 2
            if middle > self.now_ps:
                await Timer(middle - self.now_ps, "ps")
                self.now_ps = middle
            if self.clear_we:
                dut.we.value = 0
                self.clear_we = False
            if self.clear_wake:
                dut.wake.value = 0
                self.clear_wake = False
            if self.pending:
                self.pending()
                self.pending = None
        if end > self.now_ps:
            await Timer(end - self.now_ps, "ps")
            self.now_ps = end

    def observe(self, outputs, rising_edge):
        before = self.outputs
        self.outputs = outputs
        if not self.states or self.states[-1][1] != outputs["state"]:
            self.states.append((self.now_ps, outputs["state"]))
        if before is None:
            return
        if before["en_sbuf"] and not outputs["en_sbuf"]:
            self.sbuf_low_since = self.now_ps
        for name, times in self.rises.items():
            if not before[name] and outputs[name]:
                times.append(self.now_ps)
        if not before["en_ring"] and outputs["en_ring"]:
            self.ring_on_ps = self.now_ps
        if not outputs["en_ring"]:
            self.ring_on_ps = None

        # with the coils closed the buffer must not drive the grid while the ring starts
        if outputs["coil_on"] and (outputs["en_sbuf"] or outputs["strong"]):
            ring_on = None if self.ring_on_ps is None else (self.now_ps - self.ring_on_ps) / 1e3
            self.check(ring_on is not None and ring_on * 1e3 >= START_PS,
                       f"sector buffer or strong leg on with the coils closed, ring on for {ring_on} ns")
        if not before["en_sbuf"] and outputs["en_sbuf"] and outputs["coil_on"]:
            self.check(not outputs["strong"], "sector buffer started in resonant mode with the strong leg on")
        if (before["fast_lock"], before["icp"]) != (outputs["fast_lock"], outputs["icp"]):
            self.fast_changes.append((self.now_ps, outputs["fast_lock"], outputs["icp"], rising_edge))
        if before["coil_on"] != outputs["coil_on"]:
            self.coil_moves += 1
            self.coil_changes.append((self.now_ps, outputs["coil_on"], self.now_ps - self.sbuf_low_since))
            stopped = self.now_ps - self.sbuf_low_since
            self.check(not outputs["en_sbuf"] and not before["en_sbuf"] and stopped >= STOP_PS,
                       f"coil switch moved {stopped / 1e3:.0f} ns after the sector buffer stopped")
        if before["en_reg"] and not outputs["en_reg"] and outputs["state"] == "STANDBY":
            self.check(not outputs["coil_on"] and not outputs["en_sbuf"],
                       "regulator off before the coil switches opened")
        if not before["div_rstb"] and outputs["div_rstb"] and outputs["state"] == "CLOSE":
            self.check(rising_edge, "dividers released away from a rising ref edge")
            self.check(not outputs["arm"], "dividers released with arm high")
            self.release_ps = self.now_ps
            self.arm_after_release_ps = None
            self.releases.append(self.now_ps)
        if self.release_ps is not None and not before["arm"] and outputs["arm"]:
            self.arm_after_release_ps = self.now_ps
            self.release_ps = None

    async def cycles(self, count, until=None):
        """run count reference periods, or fewer when until(outputs) turns true at a rising edge"""
        for _ in range(count):
            await self.half(True)
            if until is not None and until(self.outputs):
                await self.half(False)
                return True
            await self.half(False)
        return False

    async def wait_state(self, name, limit):
        return await self.cycles(limit, lambda o: o["state"] == name)

    async def write(self, address, value):
        dut = self.dut

        def action():
            dut.addr.value = address
            dut.wdata.value = value
            dut.we.value = 1
            self.clear_we = True

        self.pending = action
        await self.cycles(2)

    async def read(self, address):
        dut = self.dut

        def action():
            dut.addr.value = address
            self.reading = True

        self.pending = action
        await self.cycles(1)
        await self.half(True)
        await self.half(False)
        return self.read_value

    async def pulse_wake(self):
        """a wake pulse of one reference period between two falling-edge times"""
        dut = self.dut

        def action():
            dut.wake.value = 1
            self.clear_wake = True

        self.pending = action
        await self.cycles(2)

    def wake_after_edge(self, delay_ps=1):
        """a wake pulse of one reference period starting delay_ps after the next rising edge; returns its time"""
        dut = self.dut
        at_ps = self.now_ps + delay_ps

        def rise():
            dut.wake.value = 1

        def fall():
            dut.wake.value = 0

        self.actions += [(at_ps, rise), (at_ps + 2 * HALF_PS, fall)]
        return at_ps

    def set_reset(self, level, delay_ps=HALF_PS // 2):
        """rst_n to level delay_ps into the next reference period, away from either edge"""
        dut = self.dut

        def action():
            dut.rst_n.value = level

        self.actions.append((self.now_ps + delay_ps, action))

    def visited(self, since_ps):
        return [name for time, name in self.states if time >= since_ps]

    def crossover_hz(self):
        """crossover of the model's linear loop at the codes the logic chose and the locked vctrl"""
        o = self.outputs
        n = self.plant.ratio
        p = replace(self.p, n=n)
        return model.crossover(p, o["band"], self.plant.vctrl, p.icp_per_code_a[o["icp"]])


def unreachable(p, share=0.6):
    """the same corner with every band too slow for 800 MHz at any DAC code"""
    top = max(float(np.max(p.tuning_hz)), float(model.ring_frequency(p, 0, max(p.dac_levels_v))))
    return replace(p, tuning_hz=p.tuning_hz * share * 800e6 / top)


def too_fast(p, share=1.25):
    """the same corner with every band too fast for 800 MHz at any DAC code"""
    slowest = min(float(np.min(p.tuning_hz)),
                  float(model.ring_frequency(p, model.BANDS - 1, min(p.dac_levels_v))))
    return replace(p, tuning_hz=p.tuning_hz * share * 800e6 / slowest)


def leaping(p, code=40, target_hz=800e6):
    """every band just under the target up to a DAC code and six times it from the next code on, so the
    DAC search ends at that code and the gain count leaves its range"""
    levels = p.dac_levels_v
    vctrl = (levels[0] - 0.05, levels[code], (levels[code] + levels[code + 1]) / 2, levels[-1] + 0.05)
    table = np.tile(np.array([0.80, 0.98, 6.0, 6.2]) * target_hz, (model.BANDS, 1))
    return replace(p, tuning_vctrl_v=np.array(vctrl), tuning_hz=table)
