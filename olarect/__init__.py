"""Olarect: sizing and layout of threshold-compensated (TCD, ISC) CMOS rectifiers."""
