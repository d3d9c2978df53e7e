"""cadmus-split frequency plan (Architecture, Frequency plan), the same numbers as benches/freqplan.inc."""

BAND_CENTRE = {0: 440e6, 1: 910e6}
BAND_HALF = {0: 40e6, 1: 50e6}
F_IF = 20e6
TX_OFFSET = 10e6


def band_edges(band):
    return BAND_CENTRE[band] - BAND_HALF[band], BAND_CENTRE[band] + BAND_HALF[band]


def f0(band, fpos=0.0):
    return BAND_CENTRE[band] + BAND_HALF[band] * fpos


def fm(band, fpos=0.0):
    return f0(band, fpos) - F_IF


def fclk(band, fpos=0.0):
    return 2 * fm(band, fpos)


def ftx(band, fpos=0.0):
    """TX as the duplex bench places it, one bin above f0 + fM."""
    return f0(band, fpos) + fm(band, fpos) + TX_OFFSET
