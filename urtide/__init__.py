"""Urtide's own bench and measurement code (the ngspice runner, the figures)."""
