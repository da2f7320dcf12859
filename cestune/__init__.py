"""Sizing, netlists and layout of a reconfigurable two-stage LNA on IHP SG13G2."""

__version__ = "0.1.0"
