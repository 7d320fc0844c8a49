"""Sizing of gyrator-C ladder filters and their tuning master on SG13G2."""

__version__ = "0.1.0"
