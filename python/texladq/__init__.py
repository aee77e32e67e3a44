"""Measurement code of the texladq modulator: spectra, filters, fits and bench bookkeeping."""
