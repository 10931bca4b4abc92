import numpy as np
from scipy.stats import norm

# COUPLING UNITS
# Code 0 fires C0 = 2 units and each code step adds Cu = 1 unit. This is the design's
# intent, not a reading of the netlist, so a trim slip shows up as a model error.
UNITS_CODE0 = 2
UNITS_PER_CODE = 1
CODES = (0, 1, 2, 3)

# A linear ramp spends 0.8 of its time between 10 % and 90 % of its swing.
RAMP_SHARE_10_90 = 0.8


def coupling_units(code):
    if code not in CODES:
        raise ValueError(f"no trim code {code}")
    return UNITS_CODE0 + code * UNITS_PER_CODE


def ramp_time(fall_10_90):
    return fall_10_90 / RAMP_SHARE_10_90


def c_fixed(c_total, c_unit, units_on_nvss):
    return c_total - units_on_nvss * c_unit


def r_cells(v_bitline, current):
    """Eight written cells in parallel, bitline to VSS."""
    return v_bitline / current


def r_nvss(v_nvss, current):
    """What NVSS sees: drivers in series with the cells."""
    return v_nvss / current


def k_div(v_bitline, v_nvss):
    return v_bitline / v_nvss


def tau(c_total, r_nvss_ohm):
    return c_total * r_nvss_ohm


def k_decay(tau_s, t_f):
    """Share of the coupled charge left on NVSS at the end of a linear fire ramp of T_F
    while it drains with time constant TAU."""
    if tau_s <= 0 or t_f <= 0:
        raise ValueError("tau and t_f must be positive")
    ratio = t_f / tau_s
    return float(-np.expm1(-ratio) / ratio)


def nvss_offset(v_nvss, v_fh, share, c_couple, c_total):
    """NVSS apart from the fire node's coupling, from V_NVSS read once the node has fallen by
    SHARE of V_FH onto C_COUPLE of the total C_TOTAL."""
    return v_nvss + share * v_fh * c_couple / c_total


def v_start_drained(v_start, held, tau_s):
    """NVSS at the start of the fall with the cells on it. The offset that the generator alone
    shows there is left by the clamp's release, and the cells drain it for HELD, the time from
    the release to the start of the fall."""
    if tau_s <= 0 or held < 0:
        raise ValueError("tau must be positive and the release must come before the top")
    return v_start * float(np.exp(-held / tau_s))


def v_nbl(v_fh, c_couple, c_total, k_div_ratio, k_decay_ratio, v_start=0.0):
    """Bitline level at the written cell. V_START is NVSS at the top of the fire node, just
    before the fall: a bitline not yet fully discharged leaves it a few millivolts high."""
    return k_div_ratio * (v_start - v_fh * c_couple / c_total * k_decay_ratio)


def worst_error(model, transistor):
    """Largest |model - transistor| over the keys of TRANSISTOR, and the key where it is."""
    if not transistor:
        raise ValueError("no transistor levels")
    missing = [key for key in transistor if key not in model]
    if missing:
        raise ValueError(f"no model level for {missing}")
    key = max(transistor, key=lambda k: abs(model[k] - transistor[k]))
    return abs(model[key] - transistor[key]), key


# WRITE-FAIL PROBABILITY

def write_margin(supply, wl_flip):
    return supply - wl_flip


def sigma_margin(sensitivities, sigmas):
    """Margin sigma from each device's sensitivity (margin per volt of threshold shift) and
    its effective threshold sigma, the devices taken as independent."""
    if set(sensitivities) != set(sigmas):
        raise ValueError("sensitivities and sigmas name different devices")
    return float(np.sqrt(sum((sensitivities[name] * sigmas[name]) ** 2 for name in sigmas)))


def p_fail(mu, sigma):
    """Probability that a write's margin is below zero, with the margin normal."""
    if sigma <= 0:
        raise ValueError("sigma must be positive")
    return float(norm.cdf(-mu / sigma))


def log10_p_fail(mu, sigma):
    """log10 of p_fail, exact where p_fail itself underflows."""
    if sigma <= 0:
        raise ValueError("sigma must be positive")
    return float(norm.logcdf(-mu / sigma) / np.log(10.0))


def interpolate_grid(x_axis, y_axis, values, x, y):
    """Bilinear interpolation in a table VALUES[i, j] at X_AXIS[i], Y_AXIS[j]; both axes
    rising. A point outside the table is an error, not an extrapolation."""
    x_axis, y_axis, values = np.asarray(x_axis), np.asarray(y_axis), np.asarray(values)
    if values.shape != (len(x_axis), len(y_axis)):
        raise ValueError("the table does not match its axes")
    if np.any(np.diff(x_axis) <= 0) or np.any(np.diff(y_axis) <= 0):
        raise ValueError("the axes must rise")
    tolerance = 1e-9
    if not (x_axis[0] - tolerance <= x <= x_axis[-1] + tolerance and y_axis[0] - tolerance <= y <= y_axis[-1] + tolerance):
        raise ValueError(f"({x:g}, {y:g}) is outside the table")
    i = int(np.clip(np.searchsorted(x_axis, x) - 1, 0, len(x_axis) - 2))
    j = int(np.clip(np.searchsorted(y_axis, y) - 1, 0, len(y_axis) - 2))
    u = (x - x_axis[i]) / (x_axis[i + 1] - x_axis[i])
    v = (y - y_axis[j]) / (y_axis[j + 1] - y_axis[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])
