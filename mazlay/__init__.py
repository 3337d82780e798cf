"""Typed SKY130 analog layout primitives and the blocks built from them."""
