"""Measurements, trim search and plots of the SPRIG high-voltage generator."""
