"""Measurements and bench helpers for the SemBurstLimiter macro."""
