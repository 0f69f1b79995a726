# Test input for tests/sizes.test: comments only, no device.

# nothing sized here
