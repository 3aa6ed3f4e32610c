# Characteriser
"""Liberty, Verilog and the cell table of scl-rampart from the project's own ngspice runs."""
