# Test input written here for tests/passive.test (corner-8): a corner with
# a res corner that the kit does not have.
[[corner]]
name = "odd"
process = "tt"
temp = 27
res = "extreme"
