"""Measurement, stimulus and production-trim code of the sadtrim DAC macro."""
