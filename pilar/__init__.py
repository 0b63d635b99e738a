"""PILAR, a sizing tool for converters on IHP SG13G2."""
