"""Thick-oxide layout primitives for SkyWater 130 nm and the AGC window comparator built from them."""
