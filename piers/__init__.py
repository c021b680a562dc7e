"""Laygo2 templates and grids for IHP SG13G2, and the blocks built from them."""
