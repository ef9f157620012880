"""Trim constants: target and the unit-ratio parameters k and alpha (R6).

Provisional values read from the ac bench at tt (codes 0, 8, 15) until trim/characterise.py
writes this file from the netlist.
"""
TARGET_KOHM = 5.0
K = 0.8
ALPHA = 0.0
