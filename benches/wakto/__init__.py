"""Wakto's benches and loop model."""
