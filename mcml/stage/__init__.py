"""The shared MCML stage generator (issue 9). series.py: two-level series-gated stacks."""
