"""ringwell strike sensor: sizing, measurement and model code."""
