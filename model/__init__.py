"""Verilog-A model of the carrierrail analog core and its bench."""
