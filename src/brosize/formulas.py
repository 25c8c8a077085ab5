# ------------------------------------------------------------------------------
# formulas.py    closed-form sizing relations in sympy
# ------------------------------------------------------------------------------

import functools
import math

import sympy as sp

bits, span, cap, window = sp.symbols("N V_fs C_s t_track", positive=True)
pretrack, edges, vin = sp.symbols("t_pre t_edge v_in", nonnegative=True)
ron, ron_width, boot, parasitic, supply = sp.symbols("R_on R_W C_boot C_p V_dd", positive=True)
frequency, jitter, tau = sp.symbols("f_in sigma_t tau", positive=True)
width, length, cox, vgs, vth, share = sp.symbols("W L C_ox V_GS V_T alpha", positive=True)
amplitude, slope = sp.symbols("A a_1", real=True)

# Quantisation and settling
lsb = span / 2 ** bits
settle_error = lsb / 2
time_constants = sp.log(span / settle_error)
usable_track = window - pretrack - edges
tau_max = usable_track / time_constants
ron_bound = tau_max / cap
width_for_ron = ron_width / ron

# Bootstrap charge sharing, first order
boost_vgs = supply * boot / (boot + parasitic) - vin * parasitic / (boot + parasitic)
share_loss = parasitic / (boot + parasitic)

# Channel charge at turn-off on the sampling capacitor
channel_charge = width * length * cox * (vgs - vth)
injection_step = share * channel_charge / cap

# Aperture jitter
jitter_snr = -20 * sp.log(2 * sp.pi * frequency * jitter, 10)

# Second harmonic of the tracking error for Ron = R0 (1 + a1 (v - vc))
ron_hd2 = 20 * sp.log(2 * sp.pi * frequency * cap * ron * slope * amplitude / 2, 10)

# Exponential settling of a step
settle_residue = span * sp.exp(-sp.Symbol("t", positive=True) / tau)

FORMULAS = {
    "lsb": lsb,
    "settle_error": settle_error,
    "time_constants": time_constants,
    "usable_track": usable_track,
    "tau_max": tau_max,
    "ron_bound": ron_bound,
    "width_for_ron": width_for_ron,
    "boost_vgs": boost_vgs,
    "share_loss": share_loss,
    "channel_charge": channel_charge,
    "injection_step": injection_step,
    "jitter_snr": jitter_snr,
    "ron_hd2": ron_hd2,
    "settle_residue": settle_residue,
}


@functools.cache
def compiled(name):
    """The symbols of a formula in name order, and the formula as a function of them."""
    expression = FORMULAS[name]
    symbols = sorted(expression.free_symbols, key=lambda symbol: symbol.name)
    return symbols, sp.lambdify(symbols, expression, "math")


def evaluate(name, **values):
    """One formula at numeric values given by symbol name, as a float."""
    symbols, function = compiled(name)
    missing = [symbol.name for symbol in symbols if symbol.name not in values]
    if missing:
        raise ValueError(f"{name} needs {', '.join(missing)}")
    for symbol in symbols:
        value = values[symbol.name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name}: {symbol.name} must be a finite number, not {value!r}")
        if symbol.is_positive and value <= 0:
            raise ValueError(f"{name}: {symbol.name} must be positive, not {value!r}")
        if symbol.is_nonnegative and value < 0:
            raise ValueError(f"{name}: {symbol.name} must not be negative, not {value!r}")
    return float(function(*[values[symbol.name] for symbol in symbols]))


def text(name):
    return sp.sstr(FORMULAS[name])
