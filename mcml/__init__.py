"""Lixel MCML cell labs for IHP SG13G2."""
