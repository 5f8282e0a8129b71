"""The model's parameters at one corner, every one measured by a bench deck (model/fit.py) or read
from the netlist. Times in s, currents in A, voltages in V, frequencies in Hz."""
import json
from dataclasses import asdict, dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

F_REF = 50e6
T_REF = 1 / F_REF
RATIOS = {0: 16, 1: 20, 2: 24}          # p code -> N
UNITS = {16: 4, 20: 5, 24: 6}           # N -> pump units P (N = 4 P)


class ParamsError(ValueError):
    pass


@dataclass
class Params:
    corner: str
    vdd: float
    # ring: band -> (vctrl_v list, f_hz list), its measured tuning curve (ring deck, fed by pll_bias)
    ring: dict
    # pump: P -> currents (A) on icp_vctrl_v (pump deck, up and down over the control window)
    icp_vctrl_v: list
    icp_up_a: dict
    icp_dn_a: dict
    # detector: measured static transfer, phase error (s) -> net UP-minus-DN on-time (s), the slope and
    # offset fitted to its linear part, and the reset pulse (both on). The slope scales the plant's pulses,
    # and the linearised loop's gain where pfd_lock_gain holds no figure
    pfd_err_s: list
    pfd_net_s: list
    pfd_gain: float
    pfd_offset_s: float
    pfd_reset_s: float
    # filter: C1 || (R2 + C2) at the pump's node, R3 to the ring's node, C3 there (measured by AC)
    c1: float
    c2: float
    c3: float
    r2: float
    r3: float
    # divider's top input frequency; above it the divider miscounts (reads slow, R3)
    f_div_max_hz: float
    # start-up: bias settled after bias_en; ring frequency settled after byp's release; the preset
    # driver's Thevenin resistance to vdd/2 (fitted to the pump deck's preset settling) and the
    # measured settling itself
    t_bias_s: float
    t_ring_settle_s: float
    t_preset_s: float
    r_preset: float
    # the pump's window comparators: vlo below vlo_v, vhi above vhi_v (pump deck)
    vlo_v: float
    vhi_v: float
    # the ring's frequency during start-up relative to its settled value, against time from bias_en
    # (ring start-up deck, byp released at BYP_RELEASE_CYCLES): f(t) = f_settled * (1 + rel)
    startup_t_s: list = field(default_factory=list)
    startup_rel: list = field(default_factory=list)
    # the detector and pump's gain at lock: P -> the slope of the charge per reference cycle against
    # phase at the balance point (lock_gain deck), over the pump's DC current (mean of up and down) at
    # the vctrl where it was read. Empty where the fit did not measure it.
    pfd_lock_gain: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.ring = {int(b): (list(map(float, c[0])), list(map(float, c[1]))) for b, c in self.ring.items()}
        self.icp_up_a = {int(k): list(map(float, v)) for k, v in self.icp_up_a.items()}
        self.icp_dn_a = {int(k): list(map(float, v)) for k, v in self.icp_dn_a.items()}
        self.pfd_lock_gain = {int(k): float(v) for k, v in self.pfd_lock_gain.items()}
        self.check()
        self._curves = {}

    def check(self):
        if sorted(self.ring) != list(range(8)):
            raise ParamsError(f"{self.corner}: ring curves for bands {sorted(self.ring)}, not 0..7")
        for band, (v, f) in self.ring.items():
            if len(v) < 3 or len(v) != len(f) or np.any(np.diff(v) <= 0):
                raise ParamsError(f"{self.corner}: ring band {band}: bad curve {v} {f}")
            if np.any(np.asarray(f) <= 0):
                raise ParamsError(f"{self.corner}: ring band {band}: a frequency <= 0")
            # a falling curve gives a negative Kvco, and the loop's feedback changes sign
            falls = np.nonzero(np.diff(f) < 0)[0]
            if falls.size:
                k = int(falls[0])
                raise ParamsError(f"{self.corner}: ring band {band} falls from {f[k] / 1e9:.4f} GHz at {v[k]:.3f} V "
                                  f"to {f[k + 1] / 1e9:.4f} GHz at {v[k + 1]:.3f} V: Kvco must be positive")
        grid = np.asarray(self.icp_vctrl_v, float)
        if grid.size < 2 or np.any(np.diff(grid) <= 0) or not 0 < grid[0] < grid[-1] < self.vdd:
            raise ParamsError(f"{self.corner}: the pump's window {self.icp_vctrl_v} is not a rising grid inside 0 .. vdd")
        for p in (4, 5, 6):
            for name, table in (("up", self.icp_up_a), ("dn", self.icp_dn_a)):
                if p not in table or len(table[p]) != len(self.icp_vctrl_v):
                    raise ParamsError(f"{self.corner}: pump {name} current for P = {p} missing or of another length")
                if min(table[p]) <= 0:
                    raise ParamsError(f"{self.corner}: pump {name} current for P = {p} not positive")
        for name in ("c1", "c2", "c3", "r2", "r3", "f_div_max_hz", "r_preset", "pfd_gain"):
            if not getattr(self, name) > 0:
                raise ParamsError(f"{self.corner}: {name} = {getattr(self, name)} is not positive")
        for p, gain in self.pfd_lock_gain.items():
            if p not in (4, 5, 6) or not gain > 0:
                raise ParamsError(f"{self.corner}: lock gain {gain} at P = {p}")
        if len(self.startup_t_s) != len(self.startup_rel):
            raise ParamsError(f"{self.corner}: start-up record of unequal lengths")

    # ---- the measured curves as functions
    def curve(self, band):
        """Monotone interpolant f(vctrl) (Hz) of the band's measured points, held at the ends."""
        if band not in self._curves:
            v, f = self.ring[band]
            self._curves[band] = (PchipInterpolator(v, f, extrapolate=False), v[0], v[-1])
        return self._curves[band]

    def f_ring(self, band, vctrl):
        fun, lo, hi = self.curve(band)
        return float(fun(min(max(vctrl, lo), hi)))

    def kvco(self, band, vctrl):
        """Slope df/dvctrl (Hz/V) of the band's curve."""
        fun, lo, hi = self.curve(band)
        return float(fun.derivative()(min(max(vctrl, lo), hi)))

    def vctrl_for(self, band, f_hz):
        """vctrl (V) at which the band gives f_hz, or None when the band's curve does not reach it."""
        fun, lo, hi = self.curve(band)
        grid = np.linspace(lo, hi, 2001)
        f = fun(grid)
        if not f.min() <= f_hz <= f.max():
            return None
        k = int(np.nonzero(f >= f_hz)[0][0])
        if k == 0:
            return float(grid[0])
        return float(grid[k - 1] + (f_hz - f[k - 1]) * (grid[k] - grid[k - 1]) / (f[k] - f[k - 1]))

    def window(self):
        """The pump's compliance window (V): the ends of the grid its currents were measured on."""
        return self.icp_vctrl_v[0], self.icp_vctrl_v[-1]

    def icp(self, p_units, vctrl):
        """(up, down) pump currents (A) of P units at the pump's node voltage. Beyond the window the
        source nearer its rail leaves saturation: its current falls linearly to zero at that rail (up
        at vdd, down at 0 V) while the other keeps its value at the window's end."""
        low, high = self.window()
        x = min(max(vctrl, low), high)
        up = float(np.interp(x, self.icp_vctrl_v, self.icp_up_a[p_units]))
        dn = float(np.interp(x, self.icp_vctrl_v, self.icp_dn_a[p_units]))
        if vctrl > high:
            up *= max(self.vdd - vctrl, 0.0) / (self.vdd - high)
        if vctrl < low:
            dn *= max(vctrl, 0.0) / low
        return up, dn

    def startup_rel_at(self, t_from_bias):
        """Relative frequency error of the ring at this time from bias_en (0 after the record ends)."""
        if not self.startup_t_s or t_from_bias >= self.startup_t_s[-1]:
            return 0.0
        return float(np.interp(t_from_bias, self.startup_t_s, self.startup_rel))

    # ---- storage
    def to_json(self):
        data = asdict(self)
        data.pop("_curves", None)
        return json.dumps(data, indent=1, sort_keys=True)

    @classmethod
    def from_json(cls, text):
        data = json.loads(text)
        return cls(**data)
