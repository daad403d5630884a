"""A block placed and routed by OpenROAD-flow-scripts from the library's cells (issue 6)."""
