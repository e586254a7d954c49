"""Layout primitives and analog blocks for IHP SG13G2."""
