"""Measurement code for the Lucimo modulator."""
