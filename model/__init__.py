from . import kernel, linear
from .loop import Loop, Simulation, hold_run, lock_state, reference_edges, simulate
from .parameters import ModelError, Parameters, Table, load_parameters, parameters_from_dict

__all__ = ["Loop", "ModelError", "Parameters", "Simulation", "Table", "hold_run", "linear",
           "load_parameters", "lock_state", "parameters_from_dict", "reference_edges", "simulate"]
