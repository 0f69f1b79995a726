# Test input written here for tests/passive.test (corner-7): a limits file
# with a corner that pairs the tt MOS corner with res and cap high, which
# the locked specification does not do. The resistor table of res high is
# made at ss (sw_polycd +5.5 nm), so R at this corner must be refused; the
# MIM does not depend on the MOS corner and is served.
[[corner]]
name = "tt_high"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
