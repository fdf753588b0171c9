"""Port logic parameters"""

# Signed-off cells of the port logic, by name
CELLS: dict = {}
