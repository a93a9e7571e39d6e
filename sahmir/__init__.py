"""Typed layout primitives for IHP SG13G2 and the analog blocks built from them."""
