"""Error, offset, power and loop budgets."""
