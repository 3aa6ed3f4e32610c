# Cell generators
"""One generator for each row cell, by cell name."""

from rampart.layout.cells import buf, end, fill

GENERATORS = {module.NAME: module.build for module in (buf, end, fill)}
