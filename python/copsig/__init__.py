from .waveform import read_wrdata
from .edges import crossings, sample, phase_ends
from .bitstream import (
    strobe_bits,
    weighted_mean,
    mean_error_pct,
    NOMINAL_GAIN,
    wrong_decisions,
)
from .noise import ktc_variance, in_band, integrate_density, rss
from .spectrum import sndr
from .loop import ideal_loop
from .clock import Clock
from .netlist import read_netlist, unit_counts, loop_coefficient
from .offset import selections, charge_error, offset_pct, shared_step_errors, gain_error
from .model import compile_model, run_model, ModelError
from .wiring import read_wiring, wiring_figures, WiringError
