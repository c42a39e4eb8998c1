# Split model of the read path
from .split import (CODES, COLUMNS, ParameterError, Parameters, Parts, draw_parts, first_pass, load_parameters,
                    nominal_code, part_passes, passes, pick, split_mv)

__all__ = ["CODES", "COLUMNS", "ParameterError", "Parameters", "Parts", "draw_parts", "first_pass", "load_parameters",
           "nominal_code", "part_passes", "passes", "pick", "split_mv"]
