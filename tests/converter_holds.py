"""The converter of the whole-IP decks, for test waveforms: it tracks OUT from 1.3 to 1.98 us of
every 2 us clock period and holds what it tracked until the next period's track."""
import numpy as np

PERIOD = 2e-6
TRACK = (1.3e-6, 1.98e-6)


def converter(time, out):
    """The converter's track and sample columns for OUT sampled at the given times."""
    phase = np.mod(time, PERIOD)
    track = np.where((phase > TRACK[0]) & (phase < TRACK[1]), 1.0, 0.0)
    last_hold = np.floor((time - TRACK[1]) / PERIOD) * PERIOD + TRACK[1]
    return track, np.interp(last_hold, time, out)
