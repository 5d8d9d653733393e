# Design failures

Each design failure met while building the lane, with its cause and fix. The newest come last
within each block.

## Lane bench
