from model.analysis import TONE_V, figures
from model.ladder import Ladder
from model.params import ParameterError, read_params

__version__ = "0.2.0"
__all__ = ["Ladder", "ParameterError", "model_figures", "read_params"]


def model_figures(path, tone_v=TONE_V):
    """The model's figures for one parameter file, as the model command prints them."""
    return figures(Ladder.from_params(read_params(path)), tone_v)
