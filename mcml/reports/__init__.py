"""Reports generated from runs (never typed): corners tables, lab comparisons."""
