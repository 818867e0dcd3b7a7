"""Dual-rail SPGAL, CPO-SPGAL and SABL cells for IHP SG13G2."""
