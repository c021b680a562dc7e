"""Analog primitives built from the SG13G2 templates."""
