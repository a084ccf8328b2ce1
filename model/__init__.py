from . import kernel, linear, noise
from .loop import Loop, Simulation, hold_run, lock_state, reference_edges, simulate
from .parameters import ModelError, Parameters, Table, load_parameters, parameters_from_dict

__all__ = ["Loop", "ModelError", "Parameters", "Simulation", "Table", "hold_run", "linear", "noise",
           "load_parameters", "lock_state", "parameters_from_dict", "reference_edges", "simulate"]
