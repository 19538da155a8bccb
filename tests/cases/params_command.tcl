# Test input: a command the safe interpreter must refuse.
set block tia
set instances [exec true]
