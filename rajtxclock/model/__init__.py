from .plant import Plant, load_params

PARAMS_TT = __import__("pathlib").Path(__file__).with_name("fit_tt.json")
