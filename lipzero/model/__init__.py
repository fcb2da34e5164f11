"""Error model of the driver: the blocks' laws inside the -2 network."""
from .driver import Driver, output_law
from .figures import (EDGE, SETTLE_BAND, SETTLE_DWELL, SETTLE_LEVELS, bias_line, closed_loop,
                      dc_gain_db, input_noise_uvrms, loop_gain, noise_density, noise_gain, open_loop,
                      phase_margin, quiescent_output, settling, slew_rates, step_response, thd_dbc,
                      ugb_hz)
from .laws import CUTOFF_SHARPNESS
from .parameters import UNITS, ModelError, copy_parameters, load_parameters, save_parameters, validate
