class ParameterError(ValueError):
    """A parameter set that the generator refuses, naming the parameter."""

    def __init__(self, cell, parameter, message):
        super().__init__(f"{cell}: parameter {parameter}: {message}")
        self.parameter = parameter
        self.message = message


def on_grid(cell, parameter, value_um, grid_nm):
    nanometres = value_um * 1000
    whole = round(nanometres)
    if abs(nanometres - whole) > 1e-6 or whole % grid_nm:
        raise ParameterError(cell, parameter, f"{value_um} um is off the {grid_nm} nm grid")
    return int(whole)
