from .loop import Loop
from .params import ModelError, Params, Tuning, load_params

__all__ = ["Loop", "ModelError", "Params", "Tuning", "load_params"]
