from pathlib import Path

from .fit import fit_at_corner
from .loop import step_response
from .plant import Plant, load_params

PARAMS_TT = Path(__file__).with_name("fit_tt.json")
