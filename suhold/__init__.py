"""Suhold: drivers for the Suhold standard cells on IHP SG13G2 (layout, checks, characterisation)."""
