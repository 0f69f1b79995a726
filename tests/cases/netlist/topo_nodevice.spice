* Test input for tests/netlist.test (written here): a subckt with no device.

.subckt tiny in out vdd vss
.ends tiny
