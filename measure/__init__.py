"""Trokel measurements: envelopes, settling times, peak errors and THD from ngspice raw files.

Modules:
    rawfile   ngspice raw files (binary and ascii, real and complex, one or several plots)
    envelope  signed peak of a tone in each half period; its amplitude in each whole period
    settle    attack, release and wake-up time to within 2 dB of the final amplitude
    compress  settled peak error against the knee, output and replica headroom
    thd       total harmonic distortion from an FFT of whole periods

`python3 -m measure --help` runs them on a bench's raw file (see measure/__main__.py).
"""


class MeasureError(Exception):
    """A measurement that cannot give a figure: bad input, or a record that the measure refuses."""
