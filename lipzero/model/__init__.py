"""Error model of the driver: the blocks' laws inside the gain network at one code."""
from .driver import Driver, output_law
from .figures import (EDGE, SETTLE_DWELL, SETTLE_SHARE, bias_line, closed_loop,
                      dc_gain_db, input_noise_uvrms, loop_gain, noise_density, noise_gain, open_loop,
                      phase_margin, quiescent_output, settle_levels, settling, slew_rates, step_response,
                      string_resistances, thd_dbc, ugb_hz)
from .laws import CUTOFF_SHARPNESS
from .parameters import (TAPS, UNITS, ModelError, copy_parameters, load_parameters, save_parameters,
                         selected_tap, validate)
