"""Port logic schematics"""

# Hdl21 generator of each cell, by name
CELLS: dict = {}
