# ==============================================================================
# measure/__init__.py
# Figures from ngspice wrdata output
# ==============================================================================

class MeasureError(Exception):
    """Input that cannot give a trustworthy figure."""


def print_figure(name, value):
    print(f"{name} = {value:.6g}")
