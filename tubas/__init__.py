"""TUBAS: the Translinear Unity-Buffer Auto-Sizer."""
