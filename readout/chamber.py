"""Chamber pulse shape."""
import numpy as np

# Shape a hit as benches/chamber.inc does
RAMP = 0.5e-9
TZERO = 1.5e-9
LENGTH = 1e-6
NORM = 1 - TZERO / RAMP * np.log((RAMP + TZERO) / TZERO) + np.log((LENGTH + TZERO) / (RAMP + TZERO))


def chamber_pulse(delay, charge):
    """Current of one chamber hit, delay seconds after it starts, as benches/chamber.inc draws it.

    The current runs on after its first LENGTH, which holds exactly the charge.
    """
    delay = np.asarray(delay, dtype=float)
    envelope = np.clip(delay / RAMP, 0, 1)
    return charge / NORM * envelope / (np.maximum(delay, 0) + TZERO)
