# Cell generators
"""One generator for each row cell, by cell name."""

from rampart.layout.cells import bias, buf, end, fill

GENERATORS = {module.NAME: module.build for module in (bias, buf, end, fill)}
