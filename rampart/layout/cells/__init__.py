# Cell generators
"""One generator for each row cell, by cell name."""

from rampart.layout.cells import and2, bias, buf, dffr, dlat, end, fa, fill, or2, xor2

GENERATORS = {module.NAME: module.build for module in (and2, bias, buf, dffr, dlat, end, fa, fill, or2, xor2)}
