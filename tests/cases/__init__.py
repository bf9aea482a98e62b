"""Test layouts drawn at test time."""
