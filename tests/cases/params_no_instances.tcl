# Test input: a block with no instances variable.
set block tia
