"""Measurement and model code for the gaspath 4-path down-converter."""
