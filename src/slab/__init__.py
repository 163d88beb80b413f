"""slab: graded mixed-signal lab course on IHP SG13G2 (DEM DAC and 4-bit SAR quantizer)."""
__version__ = "0.1.0"
