from datumcheck.checks import grid

CHECKS = {"grid": grid.run}
