"""Measurement and bench scripts of the rotsar converter."""
