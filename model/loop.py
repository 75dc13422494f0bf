import heapq

import numpy as np
from scipy.optimize import brentq

from .filter import Filter
from .params import TAPS, ModelError

KEEP = object()
BASE_MODULUS = 5
NODES, WEIGHTS = np.polynomial.legendre.leggauss(6)
PIECE = 1e-9
RAIL_SAMPLES = 16
ON_RAIL = 1e-9
TOLERANCE = 1e-15


class Loop:
    """The PLL edge by edge: detector, pump, filter, oscillator and divider."""

    def __init__(self, params, vctrl=0.0):
        self.params = params
        self.filter = Filter(params.r1, params.c1, params.c2, params.preset_tau)
        self.time = 0.0
        self.vctrl = float(vctrl)
        self.vzero = float(vctrl)
        self.en, self.hold, self.preset = 0, 1, None
        self.band, self.trim, self.n_sel = 0, 0, 0
        # every band's frequency scaled, as a die that has drifted since calibration
        self.band_scale = 1.0

        self._phase = 0.0
        self._modulus = BASE_MODULUS
        self._up = self._dn = self._resetting = False
        self._drive = (False, False)
        self._events = []
        self._sequence = 0
        self._generation = 0
        self._outputs = []

    # controls

    def apply(self, en=KEEP, hold=KEEP, preset=KEEP, band=KEEP, trim=KEEP, n_sel=KEEP):
        """Set the loop's inputs from now on. The divider takes a new modulus at its next terminal count."""
        checks = {"en": (en, 1), "hold": (hold, 1), "band": (band, 15), "trim": (trim, 15), "n_sel": (n_sel, 3)}
        for name, (value, top) in checks.items():
            if value is KEEP:
                continue
            if isinstance(value, bool):
                value = int(value)
            if not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
                raise ModelError(f"{name} must be an integer from 0 to {top}, not {value!r}")
            setattr(self, name, int(value))
        if preset is not KEEP:
            if preset is not None and preset not in TAPS:
                raise ModelError(f"preset must be None or one of {', '.join(TAPS)}, not {preset!r}")
            self.preset = preset
        if self.hold:
            self._up = self._dn = self._resetting = False
            self._drive = (False, False)
            self._generation += 1

    def frequency_hz(self):
        return self.band_scale * float(self.params.bands[self.band].frequency(self.vctrl))

    def monitor(self):
        """Outputs of the vctrl window monitor, (below its low tap, above its high tap)."""
        low, high = self.params.monitor
        return int(self.vctrl < low), int(self.vctrl > high)

    def modulus(self):
        return BASE_MODULUS + self.n_sel

    # time

    def run_until(self, t_end, ref_edges=()):
        """Advance to t_end; fref rising edges in (time, t_end] go in, fdiv rising edges in (time, t_end] come out."""
        t_end = float(t_end)
        if not t_end >= self.time:
            raise ModelError(f"t_end {t_end:.6e} s lies before the loop's time {self.time:.6e} s")
        edges = np.sort(np.asarray(ref_edges, float).ravel())
        # edges built by arange may overshoot t_end by a rounding error
        edges = np.where((edges > t_end) & (edges <= t_end + TOLERANCE), t_end, edges)
        if edges.size and (edges[0] <= self.time or edges[-1] > t_end):
            raise ModelError(f"ref_edges must lie in ({self.time:.6e}, {t_end:.6e}] s")
        ref_lag, _ = self._lags()
        for edge in edges:
            self._push(edge + ref_lag, "ref")

        while True:
            target = min(t_end, self._events[0][0]) if self._events else t_end
            if target > self.time:
                self._advance(target)
            while self._events and self._events[0][0] <= self.time:
                _, _, kind, generation = heapq.heappop(self._events)
                self._detector(kind, generation)
            if self.time >= t_end:
                break

        done = [edge for edge in self._outputs if edge <= t_end]
        self._outputs = [edge for edge in self._outputs if edge > t_end]
        return np.array(done)

    def _push(self, time, kind):
        self._sequence += 1
        heapq.heappush(self._events, (time, self._sequence, kind, self._generation))

    def _lags(self):
        """Delays of fref and fdiv into the detector, placing the lock at the pump's measured zero offset.

        The detector and pump modelled here give their own zero offset from idle current and
        up/down mismatch during the reset overlap. The difference to the measured zero offset, which
        already holds the detector's own asymmetry, is added as a delay on one input.
        """
        p = self.params
        up, dn = p.icp(self.trim, "up"), p.icp(self.trim, "dn")
        charge = (up - dn) * p.reset + p.idle * p.ref_period
        own = -charge / (dn if charge > 0 else up)
        skew = own - p.zero_offset
        return max(-skew, 0.0), p.divider_delay + max(skew, 0.0)

    # detector and pump

    def _detector(self, kind, generation):
        if kind.startswith("pump"):
            if generation == self._generation:
                self._drive = (kind[4] == "1", kind[5] == "1")
            return
        if kind == "reset":
            if generation == self._generation:
                self._up = self._dn = self._resetting = False
                self._deliver()
            return
        if self.hold or self._resetting:
            return
        if kind == "ref":
            self._up = True
        else:
            self._dn = True
        if self._up and self._dn:
            self._resetting = True
            self._push(self.time + self.params.reset, "reset")
        self._deliver()

    def _deliver(self):
        """The pump's output follows its switches after the measured charge delay."""
        if self.params.pump_delay == 0:
            self._drive = (self._up, self._dn)
        else:
            self._push(self.time + self.params.pump_delay, f"pump{int(self._up)}{int(self._dn)}")

    def pump_current(self):
        """Current into vctrl, positive up. Hold leaves the idle current at once, en low stops the pump."""
        if not self.en:
            return 0.0
        current = self.params.idle
        up, dn = self._drive
        if up:
            current += self.params.icp(self.trim, "up")
        if dn:
            current -= self.params.icp(self.trim, "dn")
        return current

    # filter and oscillator

    def _segment(self, horizon):
        current = self.pump_current()
        if self.preset is not None:
            gate = self.params.preset_gates[self.preset] if self.params.preset_gates else None
            tap = self.params.ladder[self.preset]
            return self.filter.preset(self.vctrl, self.vzero, current, tap, gate, horizon), False
        for rail in (0.0, self.params.vdda):
            push = current - (self.vctrl - self.vzero) / self.params.r1
            if abs(self.vctrl - rail) < ON_RAIL and (push < 0 if rail == 0.0 else push > 0):
                return self.filter.clamped(rail, self.vzero), False
        return self.filter.free(self.vctrl, self.vzero, current), True

    def _cycles(self, state, elapsed):
        """Oscillator cycles over the elapsed time, by Gauss-Legendre pieces of at most PIECE."""
        if elapsed <= 0:
            return 0.0
        pieces = max(1, int(np.ceil(elapsed / PIECE)))
        half = 0.5 * elapsed / pieces
        centres = half * (2 * np.arange(pieces) + 1)
        points = centres[:, None] + half * NODES[None, :]
        hertz = self.band_scale * self.params.bands[self.band].frequency(state(points)[0])
        return half * float(np.sum(hertz * WEIGHTS))

    def _advance(self, target):
        full = target - self.time
        state, free = self._segment(full)
        span, rail = full, None

        # a free filter may run into a rail, where the pump leaves compliance
        if free:
            times = np.linspace(0.0, span, RAIL_SAMPLES + 1)[1:]
            volts = state(times)[0]
            outside = np.nonzero((volts < 0.0) | (volts > self.params.vdda))[0]
            if outside.size:
                index = outside[0]
                rail = 0.0 if volts[index] < 0.0 else self.params.vdda
                start = times[index - 1] if index else 0.0
                # vctrl may start a rounding error past the rail, where there is no crossing to find
                if (state(start)[0] - rail) * (volts[index] - rail) > 0:
                    span = start
                else:
                    span = brentq(lambda x: state(x)[0] - rail, start, times[index], xtol=1e-18)

        remaining = self._modulus - self._phase
        cycles = self._cycles(state, span)
        crossed = cycles >= remaining
        if crossed:
            span = brentq(lambda x: self._cycles(state, x) - remaining, 0.0, span, xtol=1e-16, rtol=1e-14)
            cycles, rail = remaining, None

        vctrl, vzero = state(span)
        self.vctrl = float(vctrl) if rail is None else rail
        self.vzero = float(vzero)
        self.time = target if span >= full else self.time + span
        self._phase += cycles

        if crossed:
            self._phase = 0.0
            self._modulus = self.modulus()
            self._outputs.append(self.time + self.params.divider_delay)
            _, div_lag = self._lags()
            self._push(self.time + div_lag, "div")


def detector_offsets(ref_edges, div_edges, period):
    """fdiv minus fref at each fref edge that has an fdiv edge within half a period, NaN elsewhere."""
    ref_edges, div_edges = np.asarray(ref_edges, float), np.asarray(div_edges, float)
    if not div_edges.size:
        return np.full(ref_edges.shape, np.nan)
    index = np.searchsorted(div_edges, ref_edges)
    before = div_edges[np.clip(index - 1, 0, div_edges.size - 1)]
    after = div_edges[np.clip(index, 0, div_edges.size - 1)]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    offsets = nearest - ref_edges
    return np.where(np.abs(offsets) < period / 2, offsets, np.nan)


def settled_loop(params, band, trim, modulus, vctrl=None, cycles=100):
    """A loop started at its lock point with fref placed at its zero offset, run for cycles reference periods.

    Returns the loop and the time of its next fref edge.
    """
    from .analysis import lock_control

    period = params.ref_period
    vctrl = lock_control(params, band, modulus) if vctrl is None else vctrl
    loop = Loop(params, vctrl)
    loop.apply(en=1, hold=0, preset=None, band=band, trim=trim, n_sel=modulus - BASE_MODULUS)
    loop._modulus = modulus
    first = modulus / loop.frequency_hz() + params.divider_delay - params.zero_offset
    edges = first + period * np.arange(cycles)
    loop.run_until(edges[-1], edges)
    return loop, edges[-1] + period
