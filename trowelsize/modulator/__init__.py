"""Behavioural model of the CRFB delta-sigma modulator."""
