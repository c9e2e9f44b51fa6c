# ----------------------------------------------------------------------------
# test_slicefft.py  slice FFT figures against resistors and hand values
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from domgm import slicefft, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "slicefft"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

LO     = 900e6
RF     = 900.5e6
OFFSET = RF - LO
WINDOW = 2e-6

# bb0 and bb180 amplitudes differ, so a sum in place of the difference
# reads 6 dB low
BB0_AMPLITUDE   = 0.3
BB180_AMPLITUDE = 0.1

SPICE_TIMEOUT  = 60
SCRIPT_TIMEOUT = 60


def command_environment(**extra):
    return dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", **extra)


def run_script(arguments, **extra):
    result = subprocess.run([sys.executable, "-m", "domgm.slicefft", *arguments], cwd=ROOT,
                            env=command_environment(**extra), capture_output=True, text=True,
                            timeout=SCRIPT_TIMEOUT)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


# ---- resistor at the port in ngspice ---------------------------------------
# The 10 ps step is 1/111 of the RF period; linear interpolation then lowers
# the RF current by about 0.002 dB, which zt reads as gain.
PORT_DECK = """\
* resistor at the slice port
vrf    src   0     sin(0 1 {rf})
vlo    tone  src   sin(0 0.2 {lo})
rs     tone  a     50
vsense a     rf    0
rport  rf    0     {resistance}
vbb0   bb0   0     sin(0.6 {bb0} {offset})
vbb180 bb180 0     sin(0.6 {bb180} {offset})
.control
tran 10p 2.05u 0 10p
set wr_singlescale
set wr_vecnames
wrdata record.txt v(rf) i(vsense) v(bb0) v(bb180)
.endc
.end
"""


@pytest.mark.parametrize("resistance", [100.0, 20.0])
def test_resistor_reads_its_reflection(tmp_path, resistance):
    deck = PORT_DECK.format(rf=RF, lo=LO, offset=OFFSET, resistance=resistance,
                            bb0=BB0_AMPLITUDE, bb180=-BB180_AMPLITUDE)
    spice.run(tmp_path, "port", deck, "set num_threads=1\n", f"port with {resistance} ohm",
              SPICE_TIMEOUT)
    result, figures = run_script(["record.txt", "--lo", str(LO), "--rf", str(RF),
                                  "--window", str(WINDOW)], SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert set(figures) == {"s11_db", "zt_dbohm", "z_re", "z_im"}, result.stdout

    reflection = 20 * math.log10(abs(resistance - 50) / (resistance + 50))
    assert figures["s11_db"] == pytest.approx(reflection, abs=0.1)
    assert figures["z_re"] == pytest.approx(resistance, rel=1e-3)
    assert figures["z_im"] == pytest.approx(0, abs=1e-3 * resistance)

    # 1 V at RF into 50 ohm plus the resistor
    current = 1 / (50 + resistance)
    transimpedance = 20 * math.log10((BB0_AMPLITUDE + BB180_AMPLITUDE) / current)
    assert figures["zt_dbohm"] == pytest.approx(transimpedance, abs=0.01)


# ---- synthetic record ------------------------------------------------------
CURRENT_AMPLITUDE = 2e-3
IMPEDANCE         = complex(40, 15)


def synthetic(span=2.2e-6, per_period=128, seed=7):
    """A jittered time grid with known tones on every column."""
    rng = np.random.default_rng(seed)
    step = 1 / (RF * per_period)
    count = int(span / step * 1.05)
    time = np.concatenate([[0.0], np.cumsum(step * rng.uniform(0.8, 1.2, count))])
    time = time[time <= span]

    rf = 2 * np.pi * RF * time
    bb = 2 * np.pi * OFFSET * time + 0.8
    current = (CURRENT_AMPLITUDE * np.cos(rf + 0.3)
               + 0.5e-3 * np.cos(2 * np.pi * LO * time) + 1e-4)
    voltage = (abs(IMPEDANCE) * CURRENT_AMPLITUDE * np.cos(rf + 0.3 + np.angle(IMPEDANCE))
               + 0.2)
    ripple = 0.01 * np.cos(2 * np.pi * 4 * LO * time)
    bb0 = 0.6 + BB0_AMPLITUDE * np.cos(bb) + ripple
    bb180 = 0.6 - BB180_AMPLITUDE * np.cos(bb) + ripple
    return time, voltage, current, bb0, bb180


def test_transimpedance_matches_hand_value():
    figures = slicefft.measure(*synthetic(), lo=LO, rf=RF, window=WINDOW)
    difference = 20 * math.log10((BB0_AMPLITUDE + BB180_AMPLITUDE) / CURRENT_AMPLITUDE)
    swapped = 20 * math.log10((BB0_AMPLITUDE - BB180_AMPLITUDE) / CURRENT_AMPLITUDE)
    assert figures.zt_dbohm == pytest.approx(difference, abs=0.01)
    assert abs(figures.zt_dbohm - swapped) > 5


def test_port_impedance_matches_hand_value():
    figures = slicefft.measure(*synthetic(), lo=LO, rf=RF, window=WINDOW)
    reflection = 20 * math.log10(abs((IMPEDANCE - 50) / (IMPEDANCE + 50)))
    assert figures.s11_db == pytest.approx(reflection, abs=0.01)
    assert figures.impedance == pytest.approx(IMPEDANCE, rel=1e-3)


def test_repeated_times_are_merged(tmp_path):
    time, voltage, current, bb0, bb180 = synthetic()
    rows = np.column_stack([time, voltage, current, bb0, bb180])
    doubled = np.insert(rows, 1000, rows[1000], axis=0)
    path = tmp_path / "doubled.dat"
    header = " time v(rf) i(vsense) v(bb0) v(bb180)"
    np.savetxt(path, doubled, fmt="%.9e", header=header, comments="")
    single = tmp_path / "single.dat"
    np.savetxt(single, rows, fmt="%.9e", header=header, comments="")
    first = slicefft.analyse(path, lo=LO, rf=RF, window=WINDOW)
    second = slicefft.analyse(single, lo=LO, rf=RF, window=WINDOW)
    assert first.s11_db == pytest.approx(second.s11_db, abs=1e-6)


def test_low_side_tone_reads_the_same():
    time, voltage, current, bb0, bb180 = synthetic()
    figures = slicefft.measure(time, voltage, current, bb0, bb180, lo=RF + OFFSET, rf=RF,
                               window=WINDOW)
    assert figures.zt_dbohm == pytest.approx(20 * math.log10(0.4 / CURRENT_AMPLITUDE), abs=0.01)


def test_figure_lines_are_name_equals_number():
    figures = slicefft.measure(*synthetic(), lo=LO, rf=RF, window=WINDOW)
    lines = figures.lines()
    assert [line.split(" = ")[0] for line in lines] == ["s11_db", "zt_dbohm", "z_re", "z_im"]
    assert all(FIGURE.match(line) for line in lines)


# ---- window faults ---------------------------------------------------------
def test_record_of_too_few_periods_fails():
    record = synthetic(span=1.5e-6)
    with pytest.raises(slicefft.SliceError, match=r"0\.75 baseband periods.*not longer than "
                                                  r"the 2e-06 s window"):
        slicefft.measure(*record, lo=LO, rf=RF, window=WINDOW)


@pytest.mark.parametrize("window, tone", [
    (2.1e-6,        "RF"),
    (1000 / RF,     "baseband"),
    (WINDOW * (1 + 1e-5), "RF"),
])
def test_window_of_broken_periods_fails(window, tone):
    with pytest.raises(slicefft.SliceError, match=f"periods of the {tone} tone .* not a whole "
                                                  "number"):
        slicefft.measure(*synthetic(span=4.5e-6), lo=LO, rf=RF, window=window)


def test_coarse_record_fails():
    with pytest.raises(slicefft.SliceError, match=r"coarser than 1/16 of the RF period"):
        slicefft.measure(*synthetic(per_period=8), lo=LO, rf=RF, window=WINDOW)


def test_tone_on_the_lo_fails():
    with pytest.raises(slicefft.SliceError, match="no baseband tone"):
        slicefft.measure(*synthetic(), lo=RF, rf=RF, window=WINDOW)


# ---- file faults -----------------------------------------------------------
@pytest.mark.parametrize("name, message", [
    ("missing.txt",        r"no record .*missing\.txt"),
    ("empty.txt",          r"empty\.txt is empty"),
    ("header_only.txt",    r"a header but no data rows"),
    ("no_header.txt",      r"no header line of vector names"),
    ("no_singlescale.txt", r"names time more than once \(write it with set wr_singlescale\)"),
    ("frequency.txt",      r"starts with frequency, not time"),
    ("no_bb180.txt",       r"no column v\(bb180\); it holds time, v\(rf\), i\(vsense\), v\(bb0\)"),
    ("garbled.txt",        r"garbled: line 4 holds 'overflow', not a number"),
    ("short_row.txt",      r"garbled: line 3 has 4 fields, the header 5"),
    ("nan.txt",            r"holds nan in v\(rf\) at line 3"),
    ("time_goes_back.txt", r"time goes back at line 4"),
    ("short_record.txt",   r"spans 1e-06 s, 900\.5 RF and 0\.5 baseband periods, and is not "
                           r"longer than the 2e-06 s window"),
])
def test_bad_record_fails_with_its_reason(capsys, name, message):
    status = slicefft.main([str(CASES / name), "--lo", str(LO), "--rf", str(RF),
                            "--window", str(WINDOW)])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert re.search(message, captured.err.strip()), captured.err


def test_missing_column_option_is_named(capsys):
    status = slicefft.main([str(CASES / "garbled.txt"), "--lo", str(LO), "--rf", str(RF),
                            "--window", str(WINDOW), "--current", "i(vport)"])
    assert status == 1
    assert "no column i(vport)" in capsys.readouterr().err


def test_script_exits_nonzero_on_a_bad_record():
    result, figures = run_script(["empty.txt", "--lo", str(LO), "--rf", str(RF),
                                  "--window", str(WINDOW)], SIGNOFF_DIR=str(CASES))
    assert result.returncode == 1
    assert not figures
    assert result.stderr.strip() == f"slicefft: {CASES / 'empty.txt'} is empty"


# ---- record folder ---------------------------------------------------------
def test_record_is_found_under_the_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert slicefft.record_path("record.txt") == tmp_path / "record.txt"


def test_record_is_found_under_the_working_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert slicefft.record_path("record.txt") == Path("record.txt")
