from .compression import Compression, added_efficiency, compression_point, dbm, delivered_power, load_power
from .stability import K_CEILING, bounded_k, check_span, gain_at, mu_factor, rollett_k, stability_minima
from .waveform import (F0, R0, Step, check_settled, check_tone_settled, crossings, cycle_mean, cycle_means,
                       extreme_over, find_steps, fundamental, mean_over, peak_column, settle_time, settled_window,
                       whole_cycles)
from .wrdata import MeasureError, Table, read_figures, read_wrdata
