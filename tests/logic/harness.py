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

FIELDS = (("en_bias", 1), ("en_reg", 1), ("en_ring", 1), ("en_ls", 1), ("en_cp", 1), ("preset", 1),
          ("dac_en", 1), ("code", 6), ("icp", 4), ("band", 3), ("m", 3), ("odd", 1), ("div_rstb", 1),
          ("arm", 1), ("strong", 1), ("en_sbuf", 1), ("coil_on", 1), ("state", 4), ("locked", 1),
          ("fail", 1))

STATES = ("RESET", "POWER", "BAND", "DAC", "GAIN", "ICP", "CLOSE", "LOCKED", "STANDBY", "WAKE", "FAIL")

CONTROL, N_REGISTER, STATUS, BAND, DAC_CODE, PUMP_CODE, MODE, COUNT_LOW, COUNT_HIGH, GAIN_LOW, GAIN_HIGH = range(11)
ENABLE, STANDBY, WAKE, RETRY, CODE_OVERRIDE, MODE_OVERRIDE = (1 << bit for bit in range(6))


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
        self.release_ps = None
        self.arm_after_release_ps = None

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
        events = self.plant.step(outputs, length_ps * 1e-12, edge)
        for time_s, name, value in events:
            at_ps = max(round(time_s * 1e12), self.now_ps + 1)
            if at_ps >= start_ps + length_ps:
                at_ps = start_ps + length_ps - 1
            if at_ps > self.now_ps:
                await Timer(at_ps - self.now_ps, "ps")
                self.now_ps = at_ps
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
        end = start_ps + length_ps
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
        if before["coil_on"] != outputs["coil_on"]:
            self.coil_moves += 1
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
