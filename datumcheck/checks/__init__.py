from datumcheck.checks import grid, lef

CHECKS = {"grid": grid.run, "lef": lef.run}
