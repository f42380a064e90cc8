"""Measurement code of the SMASH modulator: code streams, spectra and weighted DC means."""
