import random

from cocotb.triggers import ReadOnly, Timer
from cocotb.simtime import get_sim_time

from model import Loop

OUTPUTS = ("band", "trim", "n_sel", "hold", "pre_lo", "pre_ml", "pre_mid", "pre_mh", "pre_hi", "en", "lock", "lol",
           "cal_fail", "drift")
PRESETS = {"pre_lo": "lo", "pre_ml": "ml", "pre_mid": "mid", "pre_mh": "mh", "pre_hi": "hi"}
CODES = ("band", "trim", "n_sel")
# codes of pll_ctrl's state_t
STATES = ("BIAS", "SEARCH", "ABOVE", "BRACKET_LO", "BRACKET_HI", "GAIN_MID", "GAIN_SIDE", "DIVIDE", "STORE", "HOLD",
          "LOAD", "ACQUIRE")
STATE = {name: code for code, name in enumerate(STATES)}


class Closed:
    """pll_ctrl closed around the loop model, one reference period at a time.

    The logic sees every fdiv edge one reference period after the model makes it. Edges come
    from the model only up to the period ahead, so this latency lets a test move them earlier
    as well as later, and a whole period leaves every count of the logic unchanged.
    """

    def __init__(self, dut, params, seed=1):
        self.dut = dut
        self.params = params
        self.loop = Loop(params, vctrl=0.0)
        self.period = round(1e12 / params.ref_frequency)
        self.latency = self.period
        self.origin = None
        self.cycle = 0
        self.pending = []
        self.last_rise = None
        self.reference = True
        self.offset_ps = 0.0
        self.jitter_ps = 0.0
        self.synthetic_period = None
        self.drop_edges = 0
        self.ref_seen, self.div_seen = [], []
        self.monitor_forced = None
        self.monitor = (0, 0)
        self.drift_expected = False
        self.visited = None
        self.random = random.Random(seed)
        self.failures = []
        self.unknowns = 0
        self.state = None
        self.previous = None
        self.released = None
        self.search_start = None

    def fail(self, text):
        if len(self.failures) < 20:
            self.dut._log.error(f"cycle {self.cycle}: {text}")
        self.failures.append(f"cycle {self.cycle}: {text}")

    def now(self):
        return get_sim_time("ps")

    # sampling and checks

    def sample(self):
        state, unknown = {}, []
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                unknown.append(f"{name}={value}")
                state[name] = None
            else:
                state[name] = int(value)
        return state, unknown

    def check(self, state, unknown):
        if unknown:
            self.unknowns += len(unknown)
            self.fail("unknown outputs " + ", ".join(unknown))
            return
        if self.released is not None and self.cycle > self.released + 2:
            if not state["en"]:
                self.fail("en low after reset release")
            if state["band"] and self.search_start is None:
                self.search_start = self.cycle
            if not state["hold"] and not self.internal("calibrated"):
                self.fail("hold low during calibration")
        if state["drift"] and not self.drift_expected:
            self.fail("drift set")
        presets = [name for name in PRESETS if state[name]]
        if len(presets) > 1:
            self.fail(f"presets {presets} asserted together")
        previous = self.previous
        if previous is not None and None not in previous.values():
            moved = [name for name in CODES if state[name] != previous[name]]
            if moved and not (state["hold"] and previous["hold"]):
                self.fail(f"{', '.join(moved)} changed with hold low")

    # model and stimulus

    def apply(self, state):
        if None in state.values():
            return
        preset = next((tap for name, tap in PRESETS.items() if state[name]), None)
        self.loop.apply(en=state["en"], hold=state["hold"], preset=preset, band=state["band"], trim=state["trim"],
                        n_sel=state["n_sel"])

    def fdiv_edges(self, rises, start, stop):
        """fdiv events in simulator time for the model's rising edges, or for the synthetic clock."""
        if self.synthetic_period is not None:
            rises = []
            edge = self.last_rise + self.synthetic_period
            while edge <= stop + self.latency:
                rises.append(edge)
                edge += self.synthetic_period
        else:
            rises = [self.origin + self.latency + round(rise * 1e12 + self.offset_ps
                                                        + self.random.gauss(0.0, self.jitter_ps))
                     for rise in rises]
        events = []
        if self.drop_edges and rises:
            dropped = min(self.drop_edges, len(rises))
            rises = rises[dropped:]
            self.drop_edges -= dropped
        for rise in rises:
            rise = max(rise, start + 1)
            if self.last_rise is not None and rise <= self.last_rise:
                continue
            # the next rise is not known yet, so the pulse ends at 0.4 of the last interval
            width = self.period // 2 if self.last_rise is None else min(2 * (rise - self.last_rise) // 5,
                                                                          self.period // 2)
            events += [(rise, 1), (rise + max(width, 1), 0)]
            self.last_rise = rise
        return events

    async def step(self):
        """One reference period: read the logic, apply to the model, advance it, play the edges."""
        start = self.origin + self.cycle * self.period
        stop = start + self.period
        state, unknown = self.sample()
        self.check(state, unknown)
        self.state, self.previous = state, state
        self.apply(state)

        model_stop = (self.cycle + 1) * self.period * 1e-12
        edges = [model_stop] if self.reference else []
        rises = self.loop.run_until(model_stop, ref_edges=edges)
        self.ref_seen.extend(edges)
        self.div_seen.extend(rises)
        events = [(time, "fdiv", value) for time, value in self.fdiv_edges(rises, start, stop)]
        if self.reference:
            events += [(start + self.period // 2, "fref", 0), (stop, "fref", 1)]
        monitor = self.loop.monitor() if self.monitor_forced is None else self.monitor_forced
        if monitor != self.monitor:
            events += [(start + self.period // 4, "vmon_low", monitor[0]),
                       (start + self.period // 4, "vmon_high", monitor[1])]
            self.monitor = monitor
        self.pending = sorted(self.pending + events, key=lambda event: (event[0], event[1] == "fref"))

        while self.pending and self.pending[0][0] <= stop:
            time, name, value = self.pending.pop(0)
            if time > self.now():
                await Timer(time - self.now(), "ps")
            getattr(self.dut, name).value = value
        if stop > self.now():
            await Timer(stop - self.now(), "ps")
        self.cycle += 1
        await ReadOnly()
        if self.visited is not None:
            self.visited.add((self.internal("state"), self.internal("rate_cal")))

    async def start(self, rate=0, reset_cycles=4):
        """Reset with the model off at vctrl = 0, then release rst_n halfway through a period."""
        dut = self.dut
        await Timer(1, "ns")
        dut.rst_n.value = 0
        dut.cfg_we.value = 0
        dut.cfg_rate.value = rate
        dut.fref.value = 0
        dut.fdiv.value = 0
        dut.vmon_low.value = 0
        dut.vmon_high.value = 0
        await Timer(1, "ns")
        self.origin = self.now()
        await ReadOnly()
        await self.run(reset_cycles)
        self.schedule(self.period // 2 + 1, "rst_n", 1)
        self.released = self.cycle

    async def preload(self, codes, failed=(), rate=3):
        """Reset, then load stored codes by the back door and enter hold, in place of a calibration.

        codes holds (band, trim) for each rate. The sequencer then loads rate as after calibration.
        """
        await self.start(rate=rate)
        await self.run(4)
        await Timer(1, "ps")
        dut = self.dut
        for index, (band, trim) in enumerate(codes):
            dut.band_store[index].value = band
            dut.trim_store[index].value = trim
        dut.fail_store.value = sum(1 << index for index in failed)
        dut.calibrated.value = 1
        dut.state.value = STATE["HOLD"]
        await ReadOnly()

    def schedule(self, offset, name, value):
        """Drive an input at offset ps into the current reference period."""
        self.pending.append((self.origin + self.cycle * self.period + offset, name, value))

    # helpers for the cases

    async def run(self, cycles):
        for _ in range(cycles):
            await self.step()

    async def until(self, predicate, limit):
        """Cycles until predicate(state) holds, or None after limit cycles."""
        for count in range(limit):
            await self.step()
            if self.state is not None and None not in self.state.values() and predicate(self.state):
                return count + 1
        return None

    async def write(self, rate):
        """One register write, cfg_we high across exactly one rising fref edge."""
        quarter = self.period // 4
        self.schedule(quarter, "cfg_rate", rate)
        self.schedule(quarter, "cfg_we", 1)
        self.schedule(self.period + quarter, "cfg_we", 0)
        await self.step()

    def internal(self, name):
        return int(getattr(self.dut, name).value)
