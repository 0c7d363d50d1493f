import math
from dataclasses import replace

from dorac import model

OUTPUTS = ("en_bias", "en_reg", "en_ring", "en_ls", "en_cp", "preset", "fast_lock", "dac_en", "code", "icp",
           "band", "m", "odd", "div_rstb", "arm", "strong", "en_sbuf", "coil_on")

SUBSTEP_S = 1e-9
FB_PULSE_S = 2e-9
SETTLED_V = 1e-7


def divide_ratio(m, odd):
    """N = 2M + odd, with M = 8 written as 0 on the three m bits"""
    return 2 * (m or 8) + odd


class Plant:
    """the loop around the logic, advanced between the logic's clock edges

    While the DAC presets the filter the ring runs at the frequency of the DAC level; otherwise the
    filter, regulator, ring phase, dividers and PFD follow the model edge by edge. step() returns the
    changes of fb, near and ref_lost as (time_s, name, value), in order.
    """

    def __init__(self, p):
        self.p = p
        self.curves = [model.frequency_curve(p, band) for band in range(model.BANDS)]
        self.outputs = dict.fromkeys(OUTPUTS, 0)
        self.time = 0.0
        self.state = [0.0, 0.0, 0.0]
        self.cycles_left = None
        self.arrivals = []
        self.pending = []
        self.up = self.down = False
        self.reset_at = None
        self.pulse_from = None
        self.ref_time = None
        self.fb_time = None
        self.near = False
        self.ref_lost = False
        self.comparisons = []
        self.transitions = {}

    # state read by the bench

    @property
    def running(self):
        o = self.outputs
        return bool(o["en_bias"] and o["en_reg"] and o["en_ring"])

    @property
    def frequency_hz(self):
        """grid frequency now"""
        if not self.running:
            return 0.0
        return self.curves[self.outputs["band"]](self.state[2] / self.p.regulator_gain_v_per_v)

    @property
    def vctrl(self):
        return self.state[1]

    @property
    def ratio(self):
        return divide_ratio(self.outputs["m"], self.outputs["odd"])

    # stepping

    def step(self, outputs, length_s, ref_edge):
        """advance length_s; a rising ref edge at the start meets the PFD before the outputs change"""
        start = self.time
        end = start + length_s
        events = []
        if ref_edge:
            self._ref_edge(start, events)
        self._apply(outputs, start, events)

        while self.time < end - 1e-15:
            self._advance(end, events)

        events += [e for e in self.pending if e[0] < end]
        self.pending = [e for e in self.pending if e[0] >= end]
        events.sort(key=lambda e: e[0])
        return events

    def _apply(self, outputs, time, events):
        was_fast = bool(self.outputs["fast_lock"])
        self.outputs = dict(outputs)
        if not self.outputs["arm"]:
            self.up = self.down = False
            self.reset_at = self.pulse_from = None
            self._set(events, time, "ref_lost", False)
            self._set(events, time, "near", False)
        if not self._counting():
            self.cycles_left = None
        elif self.cycles_left is None:
            self.cycles_left = 2 * (self.outputs["m"] or 8)
        if not self.running:
            self.state[2] = 0.0
        if self._presetting():
            level = self.p.dac_levels_v[self.outputs["code"]]
            self.state[0] = self.state[1] = level

        # the switch's charge while the dac presets the filter is lost to the dac
        fast = bool(self.outputs["fast_lock"])
        if fast != was_fast and not self._presetting():
            c1_step, vctrl_step = model.switched(self.p, not fast, self.state[1])
            self.state[0] += c1_step
            self.state[1] += vctrl_step

    def _presetting(self):
        return bool(self.outputs["preset"] and self.outputs["dac_en"])

    def _counting(self):
        o = self.outputs
        return self.running and bool(o["en_ls"] and o["en_sbuf"] and o["div_rstb"])

    def _current(self):
        p, o = self.p, self.outputs
        current = 0.0 if self._presetting() else p.pump_leakage_a
        if o["en_cp"] and o["arm"] and not self.ref_lost:
            mean = (p.pump_up_a + p.pump_down_a) / 2
            icp = p.icp_per_code_a[o["icp"]]
            current += self.up * icp * p.pump_up_a / mean - self.down * icp * p.pump_down_a / mean
        return current

    def _transition(self, step):
        fast = bool(self.outputs["fast_lock"])
        if fast and not self.p.fast_r_ohm:
            raise ValueError("the logic closed the fast-lock switch and the plant's parameters carry no fast_r_ohm")
        key = (fast, round(step * 1e15))
        if key not in self.transitions:
            p = replace(self.p, r_ohm=self.p.fast_r_ohm, fast_r_ohm=0.0) if fast else self.p
            self.transitions[key] = model.filter_transition(p, key[1] * 1e-15)
        return self.transitions[key]

    def _rate(self, vreg):
        if not self.running:
            return 0.0
        return self.curves[self.outputs["band"]](vreg / self.p.regulator_gain_v_per_v)

    def _advance(self, end, events):
        p = self.p
        gain = p.regulator_gain_v_per_v
        settled = abs(self.state[2] - gain * self.state[1]) < SETTLED_V
        quiet = self._presetting() and settled and not self.outputs["arm"]
        stop = end if quiet or not self.running and not self.outputs["arm"] else min(end, self.time + SUBSTEP_S)
        for candidate in (self.arrivals[0] if self.arrivals else None, self.reset_at):
            if candidate is not None and self.time < candidate < stop:
                stop = candidate
        step = stop - self.time

        if quiet:
            new_state = list(self.state)
        elif self.running:
            row = self._transition(step)
            current = self._current()
            new_state = [r[0] * self.state[0] + r[1] * self.state[1] + r[2] * self.state[2] + r[3] * current
                         for r in row]
        else:
            row = self._transition(step)
            current = self._current()
            new_state = [r[0] * self.state[0] + r[1] * self.state[1] + r[3] * current for r in row]
            new_state[2] = 0.0
        if self._presetting():
            new_state[0] = new_state[1] = self.state[1]

        # divider output crossings, the ring rate taken as linear across the step
        if self.cycles_left is not None:
            start_rate = self._rate(self.state[2])
            end_rate = self._rate(new_state[2])
            slope = (end_rate - start_rate) / step if step > 0 else 0.0
            advanced = step * (start_rate + end_rate) / 2
            while self.cycles_left <= advanced:
                need = self.cycles_left
                if abs(slope) * step > 1e-9 * start_rate and start_rate > 0:
                    into = (-start_rate + math.sqrt(max(start_rate**2 + 2 * slope * need, 0.0))) / slope
                elif start_rate > 0:
                    into = need / start_rate
                else:
                    into = step
                arrival = self.time + into + p.latency_s
                self.arrivals.append(arrival)
                fb_rate = max(start_rate + slope * into, 1.0) / self.ratio
                self.pending.append((arrival, "fb", True))
                self.pending.append((arrival + min(FB_PULSE_S, 0.5 / fb_rate), "fb", False))
                self.cycles_left += self.ratio
            self.cycles_left -= advanced

        self.time = stop
        self.state = new_state

        if self.reset_at is not None and self.reset_at <= self.time + 1e-15:
            self._reset(events)
        while self.arrivals and self.arrivals[0] <= self.time + 1e-15:
            self._fb_edge(self.arrivals.pop(0), events)
        if self.up != self.down and self.pulse_from is not None:
            if self.time - self.pulse_from > p.pfd_reset_s + p.near_window_s:
                self._set(events, self.time, "near", False)

    # PFD

    def _armed(self):
        return bool(self.outputs["arm"]) and not self.ref_lost

    def _ref_edge(self, time, events):
        if not self._armed() or self.reset_at is not None:
            return
        self.up = True
        self.ref_time = time
        self._pulse(time)

    def _fb_edge(self, time, events):
        if not self._armed():
            return
        if self.down and self.reset_at is None:
            self.up = self.down = False
            self.reset_at = self.pulse_from = None
            self._set(events, time, "ref_lost", True)
            self._set(events, time, "near", False)
            return
        if self.reset_at is not None:
            return
        self.down = True
        self.fb_time = time
        self._pulse(time)

    def _pulse(self, time):
        if self.up and self.down:
            self.reset_at = time + self.p.pfd_reset_s
        elif self.pulse_from is None:
            self.pulse_from = time

    def _reset(self, events):
        error = self.fb_time - self.ref_time
        self.comparisons.append((self.ref_time, error))
        self._set(events, self.reset_at, "near", abs(error) < self.p.near_window_s)
        self.up = self.down = False
        self.reset_at = self.pulse_from = None

    def _set(self, events, time, name, value):
        if getattr(self, name) != value:
            setattr(self, name, value)
            events.append((time, name, value))
