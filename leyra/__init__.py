"""Measurement code of leyra-span: the figures that its benches compute from ngspice's tables."""
