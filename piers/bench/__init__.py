"""Bench commands that signoff runs on extracted netlists."""
