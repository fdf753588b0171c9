"""Column periphery parameters"""

# Signed-off cells of the column periphery, by name
CELLS: dict = {}
