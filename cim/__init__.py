"""Sizing and layout of the compute-in-memory column."""
