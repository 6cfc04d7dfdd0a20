"""Measurement and model code of the nerpipe converter."""
