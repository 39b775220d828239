import numpy as np
import pytest

from woomix import post

F_RF = (2.440e9, 2.441e9)
F_LO = 1.215e9
F_IF = (10e6, 11e6)
PIN_DBM = -45.0
VOCM = 0.9


def amplitude_of(dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def cubic_path(x, gain_db, iip3_dbm):
    """a1 x + a3 x^3 with the small-signal gain and input intercept asked, compressive."""
    a1 = 10 ** (gain_db / 20)
    a3 = -4 / 3 * a1 / amplitude_of(iip3_dbm) ** 2
    return a1 * x + a3 * x**3


def tone_file(folder, text=None):
    if text is None:
        text = f"frf = {F_RF[0]:.12e}\nfrf2 = {F_RF[1]:.12e}\nflo = {F_LO:.12e}\nvemf = {2 * amplitude_of(PIN_DBM):.12e}\n"
    (folder / "two_tone.tone").write_text(text)


def write_run(folder, iip3_i, iip3_q, gain_i=20.0, gain_q=18.0, tones=(True, True), stop=1.16e-6):
    t = np.arange(150e-9, stop + 1e-15, 10e-12)
    amplitude = amplitude_of(PIN_DBM)

    rf = sum(amplitude * np.cos(2 * np.pi * f * t) for f, on in zip(F_RF, tones) if on)
    x_i = sum(amplitude * np.cos(2 * np.pi * f * t) for f in F_IF)
    x_q = sum(amplitude * np.cos(2 * np.pi * f * t - np.pi / 2) for f in F_IF)
    if_i = cubic_path(x_i, gain_i, iip3_i)
    if_q = cubic_path(x_q, gain_q, iip3_q)

    columns = [t, rf, VOCM + if_i / 2, VOCM - if_i / 2, VOCM + if_q / 2, VOCM - if_q / 2]
    np.savetxt(
        folder / "two_tone.txt",
        np.column_stack(columns),
        fmt="%.10e",
        header="time v(rf) v(if_ip) v(if_in) v(if_qp) v(if_qn)",
        comments="",
    )
    tone_file(folder)


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("iip3_i, iip3_q", [(-8.0, -13.0), (-13.0, -8.0)])
def test_two_tone_of_cubic_paths(run, iip3_i, iip3_q, capsys):
    write_run(run, iip3_i, iip3_q)

    assert post.main(["two_tone", "--from", "155e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    figures = {name: float(value) for name, value in printed.items()}

    worst = min(iip3_i, iip3_q)
    assert figures["iip3_i_dbm"] == pytest.approx(iip3_i, abs=0.05)
    assert figures["iip3_q_dbm"] == pytest.approx(iip3_q, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(worst, abs=0.05)
    assert figures["im3_dbc"] == pytest.approx(2 * (PIN_DBM - worst), abs=0.1)
    assert figures["pin_dbm"] == pytest.approx(PIN_DBM, abs=0.05)
    assert figures["gain_i_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["gain_q_db"] == pytest.approx(18.0, abs=0.05)


def test_missing_record_fails(run):
    tone_file(run)
    with pytest.raises(post.PostError, match="no such file"):
        post.two_tone(155e-9)
    assert post.main(["two_tone", "--from", "155e-9"]) == 1


def test_garbled_tone_file_fails(run):
    tone_file(run, f"frf = {F_RF[0]:.12e}\nfrf2 = 2.44l000e9\nflo = {F_LO:.12e}\nvemf = 1e-2\n")
    with pytest.raises(post.PostError, match="unreadable value"):
        post.two_tone(155e-9)


def test_tone_file_without_second_tone_fails(run):
    tone_file(run, f"frf = {F_RF[0]:.12e}\nflo = {F_LO:.12e}\nvemf = 1e-2\n")
    with pytest.raises(post.PostError, match="no frf2"):
        post.two_tone(155e-9)


def test_absent_second_port_tone_fails(run):
    write_run(run, -8.0, -13.0, tones=(True, False))
    with pytest.raises(post.PostError, match="no RF tone at 2.441 GHz"):
        post.two_tone(155e-9)


def test_record_shorter_than_the_spacing_fails(run):
    write_run(run, -8.0, -13.0, stop=1.1e-6)
    with pytest.raises(post.PostError, match="no whole period"):
        post.two_tone(155e-9)

