"""Measurement package for the framebias benches."""
