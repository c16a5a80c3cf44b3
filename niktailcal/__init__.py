"""niktailcal measurement and model code."""
