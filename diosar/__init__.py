"""Measurements of the diosar benches."""
