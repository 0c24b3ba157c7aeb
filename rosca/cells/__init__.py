"""Composed primitives."""
