"""Figures from the converter's benches."""
