import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
specification = importlib.util.spec_from_file_location("channel_pulse", ROOT / "benches/channel_pulse.py")
channel_pulse = importlib.util.module_from_spec(specification)
specification.loader.exec_module(channel_pulse)

POINTS = channel_pulse.POINTS
STEP = channel_pulse.STEP
UNIT = channel_pulse.UNIT
START = channel_pulse.START
SWING = channel_pulse.SWING

GAIN = 0.4
DELAY = 300e-12
PEAK = 1.75e-9
TIME = np.arange(20481) * 1e-12
FREQUENCY = np.arange(1, POINTS // 2 + 1) / (POINTS * STEP)

# received pulse at PEAK + k UNIT, all unequal so that a swapped offset shows
CURSORS = {-2: 0.0, -1: 0.004, 0: 0.18, 1: 0.015, 2: 0.002, 3: 0.0}
CROSSTALK = {-2: 0.0, -1: 0.003, 0: -0.008, 0.4: 0.011, 1: 0.005, 2: -0.001, 3: 0.0}


def wrdata(path, names, rows):
    # the layout ngspice writes with wr_singlescale and wr_vecnames
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def polyline(knots, time=TIME, peak=PEAK):
    offsets = sorted(knots)
    return np.interp(time, [peak + k * UNIT for k in offsets], [knots[k] for k in offsets])


def channel(time=TIME):
    return GAIN * channel_pulse.source(time - DELAY)


def s21(frequency, gain=GAIN, delay=DELAY):
    return gain * np.exp(-2j * np.pi * frequency * delay)


def write_run(folder, bare=None, victim=None, crosstalk=None, time=TIME, response=s21,
              frequency=FREQUENCY, names=("time", "v(bare_rx)", "v(victim_rx)", "v(xtalk_rx)")):
    bare = channel(time) if bare is None else bare
    victim = polyline(CURSORS, time) if victim is None else victim
    crosstalk = polyline(CROSSTALK, time) if crosstalk is None else crosstalk
    wrdata(folder / "pulse.txt", names, np.column_stack([time, bare, victim, crosstalk]))

    dc = response(np.array([1.0]))
    wrdata(folder / "response_dc.txt", ["frequency", "v(bare_rx)", "v(bare_rx)"],
           np.column_stack([[1.0], dc.real, dc.imag]))
    ac = response(frequency)
    wrdata(folder / "response.txt", ["frequency", "v(bare_rx)", "v(bare_rx)"],
           np.column_stack([frequency, ac.real, ac.imag]))
    return folder


def rewrite(path, change):
    path.write_text(change(path.read_text()))


# helpers

def test_source_edges_and_area():
    assert channel_pulse.source(np.array([START, START + 30e-12, START + 60e-12])) == pytest.approx([0, 0.3, 0.6])
    assert channel_pulse.source(np.array([START + UNIT + 30e-12, START + UNIT + 60e-12])) == pytest.approx([0.3, 0])
    grid = np.arange(0, 4e-9, 1e-13)
    assert np.sum(channel_pulse.source(grid)) * 1e-13 == pytest.approx(SWING * UNIT, rel=1e-4)


def test_table_checks_columns_and_values(tmp_path):
    path = tmp_path / "table.txt"
    wrdata(path, ["time", "v(a)", "v(b)"], [[0, 1, -2], [1e-12, 3, 4]])
    assert channel_pulse.table(path, 3).tolist() == [[0, 1, -2], [1e-12, 3, 4]]
    with pytest.raises(ValueError):
        channel_pulse.table(path, 4)
    wrdata(path, ["time", "v(a)", "v(b)"], [[0, 1, -2], [1e-12, np.inf, 4]])
    with pytest.raises(ValueError):
        channel_pulse.table(path, 3)


def test_response_puts_dc_first_and_keeps_the_sign_of_the_phase(tmp_path):
    write_run(tmp_path, response=lambda f: 0.25 + 0.5j * f / 1e11)
    result = channel_pulse.response(tmp_path)
    assert len(result) == POINTS // 2 + 1
    assert result[0] == pytest.approx(0.25 + 0.5j / 1e11)
    assert result[1] == pytest.approx(0.25 + 0.5j * FREQUENCY[0] / 1e11)
    assert result[-1] == pytest.approx(0.25 + 0.5j)


def test_sample_interpolates_inside_the_run_only():
    time = np.array([0.0, 1e-9, 2e-9])
    wave = np.array([0.0, 0.2, -0.2])
    assert channel_pulse.sample(time, wave, 0.5e-9) == pytest.approx(0.1)
    assert channel_pulse.sample(time, wave, 1.75e-9) == pytest.approx(-0.1)
    for outside in (-1e-12, 2.001e-9):
        with pytest.raises(ValueError):
            channel_pulse.sample(time, wave, outside)


# known answers

def test_gain_and_delay_channel(tmp_path):
    write_run(tmp_path, victim=channel())
    result = channel_pulse.figures(tmp_path)
    assert result["fft_difference_pct"] < 1e-3
    assert result["h0_mv"] == pytest.approx(1e3 * GAIN * SWING, abs=1e-3)
    assert result["pulse_peak_ps"] == pytest.approx(1e12 * (DELAY + channel_pulse.EDGE), abs=1.5)
    for name in ("h1_mv", "h2_mv", "precursor_mv"):
        assert result[name] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("response, least", [
    (lambda f: s21(f, gain=2 * GAIN), 99),
    (lambda f: s21(f, gain=GAIN / 2), 49),
    (lambda f: np.conj(s21(f)), 90),
    (lambda f: s21(f, delay=DELAY + 60e-12), 50),
], ids=["double gain", "half gain", "conjugate phase", "late by one edge"])
def test_fft_difference_sees_a_wrong_response(tmp_path, response, least):
    write_run(tmp_path, response=response)
    assert channel_pulse.figures(tmp_path)["fft_difference_pct"] > least


def test_cursors_and_crosstalk(tmp_path):
    write_run(tmp_path)
    result = channel_pulse.figures(tmp_path)
    assert result["pulse_peak_ps"] == pytest.approx(1e12 * (PEAK - START), abs=1e-3)
    assert result["h0_mv"] == pytest.approx(180, abs=1e-4)
    assert result["h1_mv"] == pytest.approx(15, abs=1e-4)
    assert result["h2_mv"] == pytest.approx(2, abs=1e-4)
    assert result["precursor_mv"] == pytest.approx(4, abs=1e-4)
    assert result["crosstalk_cursor_mv"] == pytest.approx(-8, abs=1e-4)
    assert result["crosstalk_peak_mv"] == pytest.approx(11, abs=1e-4)
    assert result["crosstalk_worst_mv"] == pytest.approx(3 + 8 + 5 + 1, abs=1e-4)


def test_crosstalk_worst_over_the_ui_sums_every_bit_at_one_phase(tmp_path):
    # 200 ps after the cursor two bits add 4 and 5 mV, nothing at the cursor itself
    write_run(tmp_path, crosstalk=polyline({-1: 0.0, 0: 0.0, 0.32: 0.004, 0.64: 0.0, 1: 0.0,
                                            1.32: -0.005, 1.64: 0.0, 2: 0.0}))
    result = channel_pulse.figures(tmp_path)
    assert result["crosstalk_worst_mv"] == pytest.approx(0, abs=1e-4)
    assert result["crosstalk_worst_ui_mv"] == pytest.approx(9, abs=1e-4)


@pytest.mark.parametrize("early, late", [(0.006, -0.009), (-0.009, 0.006)],
                         ids=["larger after the cursor", "larger before the cursor"])
def test_crosstalk_worst_over_the_ui_is_the_larger_phase(tmp_path, early, late):
    write_run(tmp_path, crosstalk=polyline({-2: 0.0, -0.64: 0.0, -0.32: early, 0: 0.0, 0.32: late, 0.64: 0.0, 2: 0.0}))
    result = channel_pulse.figures(tmp_path)
    assert result["crosstalk_worst_ui_mv"] == pytest.approx(9, abs=1e-4)
    assert result["crosstalk_worst_mv"] == pytest.approx(0, abs=1e-4)


def test_baselines_are_removed(tmp_path):
    write_run(tmp_path, bare=channel() + 0.05, victim=polyline(CURSORS) + 0.02, crosstalk=polyline(CROSSTALK) - 0.03)
    result = channel_pulse.figures(tmp_path)
    assert result["fft_difference_pct"] < 1e-3
    assert result["h0_mv"] == pytest.approx(180, abs=1e-4)
    assert result["crosstalk_cursor_mv"] == pytest.approx(-8, abs=1e-4)
    assert result["crosstalk_worst_mv"] == pytest.approx(17, abs=1e-4)


# decision instant

def lobe(time=TIME, echoes=((0, 1.0),), height=0.18, rise=400e-12, fall=100e-12):
    """A triangle that rises for rise to its peak at PEAK and falls for fall, with scaled copies whole UIs later."""
    wave = np.zeros_like(time)
    for rank, scale in echoes:
        shifted = time - PEAK - rank * UNIT
        wave += scale * height * np.clip(np.minimum(1 + shifted / rise, 1 - shifted / fall), 0, None)
    return wave


def test_decision_instant_of_a_lobe_with_two_echoes(tmp_path):
    # With the tap at 0 the eye is open over the whole lobe, whose middle lies 150 ps before the peak,
    # where the lobe stands at 0.625 of its height m0. The tap r m0/2 then leaves it open above
    # r m0/(1 + r - r2) of the height, 0.108696, which crosses the lobe 356.52 ps before and
    # 89.13 ps after the peak.
    write_run(tmp_path, victim=lobe(echoes=((0, 1.0), (1, 0.2), (2, 0.05))))
    result = channel_pulse.figures(tmp_path)
    assert result["decision_offset_ps"] == pytest.approx(-133.70, abs=1.5)
    assert result["decision_h0_mv"] == pytest.approx(119.84, abs=0.7)
    assert result["decision_h1_mv"] == pytest.approx(23.97, abs=0.14)
    assert result["decision_h2_mv"] == pytest.approx(5.99, abs=0.04)
    assert result["h0_mv"] == pytest.approx(180, abs=1e-3)
    assert result["h1_mv"] == pytest.approx(36, abs=1e-3)


def test_decision_instant_of_a_lone_lobe_is_its_middle():
    offset, cursors = channel_pulse.decision_instant(TIME, lobe(rise=100e-12, fall=300e-12), PEAK)
    assert offset * 1e12 == pytest.approx(100, abs=1.5)
    assert cursors[0] == pytest.approx(0.12, abs=1e-3)
    assert cursors[1:] == pytest.approx([0, 0], abs=1e-9)


@pytest.mark.parametrize("echoes", [((0, 1.0), (2, 1.0)), ((0, 1.0), (-1, 1.0)), ((0, 1.0), (-1, 0.5), (1, 0.5), (2, 0.5))],
                         ids=["second post-cursor as tall", "precursor as tall", "precursor and second post-cursor at half"])
def test_decision_instant_of_a_closed_eye(echoes):
    with pytest.raises(ValueError):
        channel_pulse.decision_instant(TIME, lobe(echoes=echoes), PEAK)


@pytest.mark.parametrize("wave, time", [
    (np.zeros_like(TIME), TIME),
    (np.where(np.arange(len(TIME)) == 1400, np.nan, lobe()), TIME),
    (lobe(time=TIME[:3000]), TIME[:3000]),
    (lobe(time=TIME[1000:]), TIME[1000:]),
], ids=["flat", "one sample not a number", "ends before the second post-cursor", "starts after the precursor"])
def test_decision_instant_refuses_a_bad_record(wave, time):
    with pytest.raises(ValueError):
        channel_pulse.decision_instant(time, wave, PEAK)


# worst picks, larger value first and last

@pytest.mark.parametrize("echo", [-2.4, 2.4], ids=["smaller pulse before", "smaller pulse after"])
def test_peak_is_the_larger_pulse(tmp_path, echo):
    write_run(tmp_path, victim=polyline({**CURSORS, -3: 0.0, echo: 0.12, 3: 0.0, 3.5: 0.0}, peak=3e-9))
    result = channel_pulse.figures(tmp_path)
    assert result["pulse_peak_ps"] == pytest.approx(2000, abs=1e-3)
    assert result["h0_mv"] == pytest.approx(180, abs=1e-4)


@pytest.mark.parametrize("knots, peak", [
    ({-2: 0.0, -0.4: 0.006, 0: -0.009, 1: 0.0}, 9),
    ({-2: 0.0, -0.4: -0.009, 0: 0.006, 1: 0.0}, 9),
    ({-2: 0.0, -0.4: -0.006, 0: 0.009, 1: 0.0}, 9),
    ({-2: 0.0, -0.4: 0.009, 0: -0.006, 1: 0.0}, 9),
], ids=["negative last", "negative first", "positive last", "positive first"])
def test_crosstalk_peak_is_the_larger_magnitude(tmp_path, knots, peak):
    write_run(tmp_path, crosstalk=polyline(knots))
    assert channel_pulse.figures(tmp_path)["crosstalk_peak_mv"] == pytest.approx(peak, abs=1e-4)


# missing and garbled input

@pytest.mark.parametrize("name", ["pulse.txt", "response.txt", "response_dc.txt"])
def test_missing_file(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises((OSError, ValueError)):
        channel_pulse.figures(tmp_path)


@pytest.mark.parametrize("name, line", [
    ("pulse.txt", 10000), ("pulse.txt", 1), ("response.txt", 300), ("response_dc.txt", 1),
])
@pytest.mark.parametrize("word", ["nan", "inf", "4.2e-0x"])
def test_bad_number(tmp_path, name, line, word):
    write_run(tmp_path)

    def spoil(text):
        lines = text.splitlines()
        fields = lines[line].split()
        fields[-1] = word
        lines[line] = " ".join(fields)
        return "\n".join(lines) + "\n"

    rewrite(tmp_path / name, spoil)
    with pytest.raises(ValueError):
        channel_pulse.figures(tmp_path)


@pytest.mark.parametrize("name", ["pulse.txt", "response.txt", "response_dc.txt"])
def test_empty_or_cut_file(tmp_path, name):
    write_run(tmp_path)
    rewrite(tmp_path / name, lambda text: text.splitlines()[0] + "\n")
    with pytest.raises(ValueError):
        channel_pulse.figures(tmp_path)
    write_run(tmp_path)
    rewrite(tmp_path / name, lambda text: text.rstrip().rsplit(" ", 1)[0] + "\n")
    with pytest.raises(ValueError):
        channel_pulse.figures(tmp_path)


@pytest.mark.parametrize("frequency", [
    FREQUENCY * 1.001,
    FREQUENCY + FREQUENCY[0],
    FREQUENCY[:-1],
    np.append(FREQUENCY, FREQUENCY[-1] + FREQUENCY[0]),
], ids=["scaled", "one point late", "one point short", "one point more"])
def test_response_off_the_fft_grid(tmp_path, frequency):
    write_run(tmp_path, frequency=frequency)
    with pytest.raises(ValueError):
        channel_pulse.figures(tmp_path)


def test_two_dc_points(tmp_path):
    write_run(tmp_path)
    rewrite(tmp_path / "response_dc.txt", lambda text: text + text.splitlines()[1] + "\n")
    with pytest.raises(ValueError):
        channel_pulse.figures(tmp_path)


@pytest.mark.parametrize("time", [
    np.arange(10241) * 2e-12,
    np.arange(20001) * 1e-12,
], ids=["2 ps step", "stops at 20 ns"])
def test_transient_off_its_grid(tmp_path, time):
    write_run(tmp_path, time=time)
    with pytest.raises(ValueError):
        channel_pulse.figures(tmp_path)


@pytest.mark.parametrize("victim", [
    np.zeros_like(TIME),
    -polyline(CURSORS),
    np.interp(TIME, [0, 20.4e-9, 20.48e-9], [0, 0, 0.18]),
], ids=["flat", "inverted", "peak at the end"])
def test_no_received_pulse(tmp_path, victim):
    write_run(tmp_path, victim=victim)
    with pytest.raises(ValueError):
        channel_pulse.figures(tmp_path)


def test_columns_in_another_order(tmp_path):
    write_run(tmp_path, victim=polyline(CROSSTALK), crosstalk=polyline(CURSORS),
              names=("time", "v(bare_rx)", "v(xtalk_rx)", "v(victim_rx)"))
    try:
        result = channel_pulse.figures(tmp_path)
    except ValueError:
        return
    assert result["h0_mv"] == pytest.approx(180, abs=1e-4)


def test_time_runs_back(tmp_path):
    write_run(tmp_path, time=np.concatenate([TIME[:15000], TIME[13500:]]))
    with pytest.raises(ValueError):
        channel_pulse.figures(tmp_path)


# the bench's verdict on the FFT check

@pytest.mark.parametrize("scale, status", [(1.005, 0), (1.02, 1)], ids=["0.5 % off", "2 % off"])
def test_main_fails_beyond_the_fft_limit(tmp_path, monkeypatch, capsys, scale, status):
    write_run(tmp_path, response=lambda f: s21(f, gain=scale * GAIN))
    monkeypatch.setattr("sys.argv", ["channel_pulse.py", "--folder", str(tmp_path)])
    assert channel_pulse.main() == status
    assert "h1_mv = " in capsys.readouterr().out


def test_main_reads_the_signoff_run_folder(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setattr("sys.argv", ["channel_pulse.py"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert channel_pulse.main() == 0
    assert "h0_mv = 180" in capsys.readouterr().out
