"""Sequencer through the stock OpenROAD flow."""
