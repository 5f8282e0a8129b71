"""Synthetic parameters with known answers for the model's tests (no simulation)."""
import math

from model.params import Params

KVCO = 400e6        # Hz/V, every band
STEP = 1.12         # band-to-band ratio at vdd/2
F0 = 0.62e9         # band 0 at vdd/2
ICP_UNIT = 40e-6


def band_curve(band, kvco=KVCO):
    v = [0.0, 0.3, 0.45, 0.675, 0.9, 1.125, 1.35, 1.5, 1.8]
    f0 = F0 * STEP ** band
    return v, [f0 + kvco * (x - 0.9) for x in v]


def params(**over):
    grid = [0.45 + 0.05 * k for k in range(19)]
    data = dict(corner="case", vdd=1.8, ring={b: band_curve(b) for b in range(8)}, icp_vctrl_v=grid,
                icp_up_a={p: [p * ICP_UNIT] * len(grid) for p in (4, 5, 6)},
                icp_dn_a={p: [p * ICP_UNIT] * len(grid) for p in (4, 5, 6)},
                pfd_err_s=[-10e-9, 0.0, 10e-9], pfd_net_s=[-10e-9, 0.0, 10e-9], pfd_gain=1.0, pfd_offset_s=0.0,
                pfd_reset_s=200e-12, c1=6e-12, c2=88e-12, c3=0.5e-12, r2=3.3e3, r3=16e3, f_div_max_hz=3e9,
                t_bias_s=0.0, t_ring_settle_s=0.0, t_preset_s=1.2e-6, r_preset=1100.0, vlo_v=0.5, vhi_v=1.3)
    data.update(over)
    return Params(**data)


def rc_closed_form(i, t, c1, c2, r2):
    """v1(t) of C1 || (R2 + C2) from 0 V driven by a constant current i."""
    ct = c1 + c2
    tau = r2 * c1 * c2 / ct
    return i * t / ct + i * r2 * (c2 / ct) ** 2 * (1 - math.exp(-t / tau))
