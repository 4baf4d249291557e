# ============================================================================
# parameter_sets.py    loop model parameter sets for the tests
# ============================================================================

from pathlib import Path

import numpy as np

from model import params
from model.params import Params

TYPICAL = Path(__file__).resolve().parent / "cases" / "model_typ.toml"

F_REF = 125e6
GAIN  = 0.4e-3
ZERO  = 5e-12

# Hand-set loop near the typical corner
HAND_SET = dict(
    corner="typ", vdd=2.5, temperature=27.0, f_ref=F_REF,
    ref_noise_10khz_dbc=-140.0, ref_floor_dbc=-155.0,
    r1=14e3, c1=60e-12, c2=2.0e-12, r3=10e3, c3=0.5e-12,
    pump_level=1.25, zero_slope=0.0, departure_rms=5e-12,
    icp=0.44e-3, icp_boost=1.76e-3, pump_noise_density=2e-23, pump_on_time=1.5e-9,
    leakage=0.0, divider_delay=0.3e-9, lag_share=0.12, lag_tau=50e-9,
    pn_1mhz_dbc=-106.0, corner_1f3=2e5,
)


def typical():
    """The typical corner's parameter file, read again for every caller."""
    return params.load(TYPICAL)


def hand_set(gain=GAIN, zero=ZERO, points=41, **changes):
    """The hand-set loop, its pump a straight line of charge against error
    through zero, with any field replaced by keyword."""
    error = np.linspace(-2e-9, 2e-9, points)
    fields = dict(HAND_SET, pump_error=error, pump_charge=gain * (error - zero),
                  bands={20: (np.array([0.3, 2.2]), np.array([4.74e9, 4.86e9]))})
    fields.update(changes)
    return Params(**fields)
