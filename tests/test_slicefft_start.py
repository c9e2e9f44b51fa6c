# ----------------------------------------------------------------------------
# test_slicefft_start.py  slice records that start after t = 0
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from domgm import slicefft
from test_slicefft import (BB0_AMPLITUDE, BB180_AMPLITUDE, CURRENT_AMPLITUDE, IMPEDANCE, LO, RF,
                           WINDOW, synthetic)

# A transient saved from a start time gives a record whose first row is late.
START = 3e-6


def late(span):
    time, *columns = synthetic(span=span)
    return (time + START, *columns)


def test_late_record_reads_the_hand_values():
    figures = slicefft.measure(*late(2.2e-6), lo=LO, rf=RF, window=WINDOW)
    reflection = 20 * math.log10(abs((IMPEDANCE - 50) / (IMPEDANCE + 50)))
    transimpedance = 20 * math.log10((BB0_AMPLITUDE + BB180_AMPLITUDE) / CURRENT_AMPLITUDE)
    assert figures.s11_db == pytest.approx(reflection, abs=0.01)
    assert figures.impedance == pytest.approx(IMPEDANCE, rel=1e-3)
    assert figures.zt_dbohm == pytest.approx(transimpedance, abs=0.01)


@pytest.mark.parametrize("span", [1.5e-6, 1.999e-6])
def test_late_record_shorter_than_the_window_fails(span):
    with pytest.raises(slicefft.SliceError, match=r"spans .* and is not longer than the 2e-06 s window"):
        slicefft.measure(*late(span), lo=LO, rf=RF, window=WINDOW)


def test_late_record_just_longer_than_the_window_is_read():
    time, *columns = late(2.01e-6)
    assert time[-1] - time[0] > WINDOW
    figures = slicefft.measure(time, *columns, lo=LO, rf=RF, window=WINDOW)
    assert np.isfinite(figures.s11_db)
