# ------------------------------------------------------------------
# equations.py : PECFA buffer equations and step response
# ------------------------------------------------------------------
"""Large-signal equations of the PECFA buffer in unity gain.

The input error e = vin + vos - vout drives the output through the
class-AB characteristic d(e), which is gm * e for small errors, grows
faster than that as the quasi-floating gates boost the output devices,
and ends at the peak currents ir (sourcing) and i_f (sinking). A second
pole lags that current before it reaches the load, and a finite output
conductance sets the DC gain:

    drive    = sign(e) * max(gm |e|, d(|e|))      at most ir or i_f
    di/dt    = w2 * (drive - i)
    C dv/dt  = i - go * vout

with gm = 2 pi gbw C, go = gm / a0 and w2 = 2 pi p2. Small signal this is
a0 / ((1 + s/w1)(1 + s/w2)) with w1 = go / C, so gbw = a0 * f1. The loop
is taken at the level that a step ends on, because the measured loop gain
changes with the output level: a rising step settles with the loop at the
top of the range and a falling one with the loop at the bottom.
"""

from dataclasses import dataclass
import math

import numpy as np


@dataclass
class Loop:
    a0:      float     # DC loop gain, V/V
    gbw_hz:  float     # gain-bandwidth product a0 * f1
    p2_hz:   float     # second pole

    def check(self, name):
        for key in ("a0", "gbw_hz", "p2_hz"):
            value = getattr(self, key)
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{name} loop: {key} must be positive and finite")


@dataclass
class Drive:
    """Class-AB characteristic: load current against error magnitude."""
    error_v:   np.ndarray
    source_a:  np.ndarray     # sourcing, rising output
    sink_a:    np.ndarray     # sinking, falling output, as a magnitude

    def check(self):
        error = np.asarray(self.error_v)
        if error.ndim != 1 or len(error) < 2 or np.any(np.diff(error) <= 0) or error[0] < 0:
            raise ValueError("drive errors must rise from zero or above")
        for name in ("source_a", "sink_a"):
            current = np.asarray(getattr(self, name))
            if current.shape != error.shape or not np.all(np.isfinite(current)):
                raise ValueError(f"drive {name} does not match its errors")
            if np.any(np.diff(current) < 0) or current[-1] <= 0:
                raise ValueError(f"drive {name} must rise to a positive peak")

    @property
    def i_rise(self):
        return float(self.source_a[-1])

    @property
    def i_fall(self):
        return float(self.sink_a[-1])


@dataclass
class Parameters:
    rise:      Loop
    fall:      Loop
    drive:     Drive
    c_load_f:  float
    vos_v:     float = 0.0
    en_white:  float = 0.0     # input noise density, V/sqrt(Hz)
    f_corner:  float = 0.0     # flicker corner, Hz

    def check(self):
        self.rise.check("rise")
        self.fall.check("fall")
        self.drive.check()
        if not math.isfinite(self.c_load_f) or self.c_load_f <= 0:
            raise ValueError("load must be positive")
        for name in ("vos_v", "en_white", "f_corner"):
            if not math.isfinite(getattr(self, name)):
                raise ValueError(f"{name} is not finite")

    def slew(self, rising, load=None):
        load = self.c_load_f if load is None else load
        return (self.drive.i_rise if rising else self.drive.i_fall) / load

    def final_value(self, vin, rising):
        a0 = self.rise.a0 if rising else self.fall.a0
        return a0 / (1 + a0) * (vin + self.vos_v)

    def noise_density(self, freq):
        return self.en_white * np.sqrt(1 + self.f_corner / np.asarray(freq, dtype=float))


def step_response(params, v_start, v_end, t_edge, t_stop, load=None, dt=10e-12):
    """Output for input ramps from v_start to v_end over t_edge, from rest.

    v_start, v_end and load (which replaces the load capacitance, keeping
    the buffer's gm and currents) may be arrays of one shape or scalars;
    every case is integrated at once by fourth-order Runge-Kutta.
    """
    params.check()
    v_start, v_end, cap = np.broadcast_arrays(
        np.asarray(v_start, dtype=float), np.asarray(v_end, dtype=float),
        np.asarray(params.c_load_f if load is None else load, dtype=float))
    rising = v_end > v_start

    def pick(name):
        return np.where(rising, getattr(params.rise, name), getattr(params.fall, name))

    gm = 2 * math.pi * pick("gbw_hz") * params.c_load_f
    go = gm / pick("a0")
    w2 = 2 * math.pi * pick("p2_hz")
    table = params.drive

    def vin(t):
        share = min(max(t / t_edge, 0.0), 1.0) if t_edge > 0 else 1.0
        return v_start + (v_end - v_start) * share

    def derivative(t, vout, i):
        error = vin(t) + params.vos_v - vout
        size = np.abs(error)
        source = np.maximum(gm * size, np.interp(size, table.error_v, table.source_a))
        sink = np.maximum(gm * size, np.interp(size, table.error_v, table.sink_a))
        drive = np.where(error >= 0, np.minimum(source, table.i_rise),
                         -np.minimum(sink, table.i_fall))
        return (i - go * vout) / cap, w2 * (drive - i)

    steps = int(math.ceil(t_stop / dt))
    time = np.arange(steps + 1) * dt
    a0 = pick("a0")
    vout = a0 / (1 + a0) * (v_start + params.vos_v)
    i = go * vout
    out = np.empty((steps + 1,) + vout.shape)
    out[0] = vout
    for n in range(steps):
        t = time[n]
        k1v, k1i = derivative(t, vout, i)
        k2v, k2i = derivative(t + dt / 2, vout + dt / 2 * k1v, i + dt / 2 * k1i)
        k3v, k3i = derivative(t + dt / 2, vout + dt / 2 * k2v, i + dt / 2 * k2i)
        k4v, k4i = derivative(t + dt, vout + dt * k3v, i + dt * k3i)
        vout = vout + dt / 6 * (k1v + 2 * k2v + 2 * k3v + k4v)
        i = i + dt / 6 * (k1i + 2 * k2i + 2 * k3i + k4i)
        out[n + 1] = vout
    return time, out
