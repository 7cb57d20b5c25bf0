"""Matched primitives."""
