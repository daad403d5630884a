"""Verification harness: one module per tool, each returning a result object."""
