"""Measurements, trim search and datasheet tables of cairn-vref."""
