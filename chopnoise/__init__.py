"""Chopper noise folding."""
