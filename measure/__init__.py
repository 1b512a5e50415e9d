# ==============================================================================
# measure/__init__.py
# Figures from ngspice wrdata output
# ==============================================================================

import re


class MeasureError(Exception):
    """Input that cannot give a trustworthy figure."""


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def labelled_files(pairs):
    cases = {}
    for pair in pairs:
        label, separator, path = pair.partition("=")
        if not separator or not re.fullmatch(r"\w+", label) or not path:
            raise MeasureError(f"'{pair}' is not LABEL=FILE")
        if label in cases:
            raise MeasureError(f"label '{label}' given twice")
        cases[label] = path
    return cases
