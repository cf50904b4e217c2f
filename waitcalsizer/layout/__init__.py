"""Layout primitives and cell generators, drawn with klayout.db."""
