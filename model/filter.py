import numpy as np
from scipy.integrate import solve_ivp


class Filter:
    """R1 in series with C1 from vctrl to ground, C2 across, driven by a constant current.

    The preset gate is a resistance preset_tau / (C1 + C2) from the node between R1 and C1 to its
    tap, so vctrl follows that node through R1, unless a measured gate is given to preset.
    """

    def __init__(self, r1, c1, c2, preset_tau):
        self.r1, self.c1, self.c2 = r1, c1, c2
        self.total = c1 + c2
        self.tau = r1 * c1 * c2 / self.total
        self.r_preset = preset_tau / self.total

        conductance = 1.0 / r1 + 1.0 / self.r_preset
        self._a_preset = np.array([[-1.0 / (r1 * c2), 1.0 / (r1 * c2)],
                                   [1.0 / (r1 * c1), -conductance / c1]])
        self._rates, self._modes = np.linalg.eig(self._a_preset)
        self._modes_inverse = np.linalg.inv(self._modes)

    def free(self, vctrl, vzero, current):
        """(vctrl, vzero) against elapsed time with the pump current alone.

        The mean voltage weighted by capacitance ramps with the current, and the voltage across R1
        relaxes to current x R1 x C1 / (C1 + C2) with the time constant R1 x C1 x C2 / (C1 + C2).
        """
        mean = (self.c1 * vzero + self.c2 * vctrl) / self.total
        across = vctrl - vzero
        final = current * self.r1 * self.c1 / self.total

        def state(elapsed):
            elapsed = np.asarray(elapsed, float)
            m = mean + current * elapsed / self.total
            d = final + (across - final) * np.exp(-elapsed / self.tau)
            return m + d * self.c1 / self.total, m - d * self.c2 / self.total

        return state

    def preset(self, vctrl, vzero, current, tap, gate=None, horizon=None):
        """(vctrl, vzero) against elapsed time with the preset gate on and the pump current.

        A measured gate (params.Gate) is integrated numerically up to horizon, and the state is
        only defined from 0 to horizon.
        """
        if gate is not None:
            return self._gated(vctrl, vzero, current, tap, gate, horizon)
        drive = np.array([current / self.c2, tap / (self.r_preset * self.c1)])
        final = -np.linalg.solve(self._a_preset, drive)
        weights = self._modes_inverse @ (np.array([vctrl, vzero]) - final)

        def state(elapsed):
            elapsed = np.asarray(elapsed, float)
            decay = np.exp(np.multiply.outer(elapsed, self._rates)) * weights
            result = final + decay @ self._modes.T
            return result[..., 0], result[..., 1]

        return state

    def _gated(self, vctrl, vzero, current, tap, gate, horizon):
        if horizon is None or not horizon >= 0:
            raise ValueError("a measured preset gate needs a horizon of zero or more")
        start = np.array([vctrl, vzero], float)
        if horizon == 0:
            solution = None
        else:
            def rates(_, x):
                through = (x[0] - x[1]) / self.r1
                return [(current - through) / self.c2, (through - gate.current(x[1] - tap)) / self.c1]

            solution = solve_ivp(rates, (0.0, horizon), start, method="RK45", rtol=1e-9, atol=1e-10,
                                 dense_output=True).sol

        def state(elapsed):
            elapsed = np.clip(np.asarray(elapsed, float), 0.0, horizon)
            if solution is None:
                return np.full_like(elapsed, start[0]), np.full_like(elapsed, start[1])
            values = solution(elapsed.ravel()).reshape((2,) + elapsed.shape)
            return values[0], values[1]

        return state

    def clamped(self, rail, vzero):
        """vctrl held on a rail by a pump out of compliance, C1 discharging through R1."""
        def state(elapsed):
            elapsed = np.asarray(elapsed, float)
            return np.full_like(elapsed, rail), rail + (vzero - rail) * np.exp(-elapsed / (self.r1 * self.c1))

        return state
