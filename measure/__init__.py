from .bands import band_points, rejection_db, ripple_db, value_at, worst_in_band
from .errors import BandError, MeasureError, SpiceDataError, TouchstoneError
from .largesignal import Compression, Stress, blocker_loss_db, input_p1db, mos_terminals, read_netlist, terminal_stress
from .noise import T0, noise_factor, noise_figure_db
from .sparameters import as_network, from_two_runs, s_from_two_runs
from .spicedata import read_wrdata
from .stability import delta, delta_magnitude, rollett_k, unconditionally_stable
from .tones import phasors
from .touchstone import read_s2p, write_s2p

__all__ = [
    "BandError",
    "Compression",
    "MeasureError",
    "SpiceDataError",
    "Stress",
    "T0",
    "TouchstoneError",
    "as_network",
    "band_points",
    "blocker_loss_db",
    "delta",
    "delta_magnitude",
    "from_two_runs",
    "input_p1db",
    "mos_terminals",
    "noise_factor",
    "noise_figure_db",
    "phasors",
    "read_netlist",
    "read_s2p",
    "read_wrdata",
    "rejection_db",
    "ripple_db",
    "rollett_k",
    "s_from_two_runs",
    "terminal_stress",
    "unconditionally_stable",
    "value_at",
    "worst_in_band",
    "write_s2p",
]
