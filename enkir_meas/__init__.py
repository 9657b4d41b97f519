from .common import MeasurementError, worst
from .wrdata import load_wrdata
from .spectrum import thd_percent
from .step import settle_time
from .sweep import flatness, f3db
from .function import core_two_port, yin_steps, function_misses, residual_current
from .rows import read_rows, zin_reach
from .level import level_errors
from .power import wake_time, logic_leakage
from .window import Window, input_window
from .model import (core_hybrid_parameters, fit_branch, capacitance, model_admittance, yin_error,
                    check_parameters, save_parameters, load_parameters, model_netlist)

__all__ = [
    "MeasurementError",
    "load_wrdata",
    "thd_percent",
    "settle_time",
    "worst",
    "flatness",
    "f3db",
    "yin_steps",
    "function_misses",
    "residual_current",
    "core_two_port",
    "read_rows",
    "zin_reach",
    "level_errors",
    "wake_time",
    "logic_leakage",
    "Window",
    "input_window",
    "core_hybrid_parameters",
    "fit_branch",
    "capacitance",
    "model_admittance",
    "yin_error",
    "check_parameters",
    "save_parameters",
    "load_parameters",
    "model_netlist",
]
