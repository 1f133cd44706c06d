import pytest

from session import Session, run_batch
from waveform import WaveformError, load, sample

DECK = """step through an RC, 1 ns
vin in 0 pwl(0 0.1 10n 0.1 10.5n 0.2)
r1 in out 1k
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
.endc
.end
"""


@pytest.fixture
def session(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(DECK)
    opened = Session(str(deck), str(tmp_path), str(tmp_path / "rc.log"))
    yield opened
    opened.kill()


def final(path):
    wave = load(str(path), ["time", "out"])
    return float(sample(wave["time"], wave["out"], 19e-9))


def test_altered_source_runs_again(session, tmp_path):
    first, second = tmp_path / "first.txt", tmp_path / "second.txt"
    session.run(["tran 0.1n 20n", f"wrdata {first} v(out)"])
    session.run(["alter @vin[pwl] = [ 0 0.3 10n 0.3 10.5n 0.7 ]", "destroy all", "tran 0.1n 20n",
                 f"wrdata {second} v(out)"])
    session.close()
    assert final(first) == pytest.approx(0.2, abs=1e-3)
    assert final(second) == pytest.approx(0.7, abs=1e-3)
    assert "tran 0.1n 20n" in (tmp_path / "rc.log").read_text()


def test_error_in_a_batch_fails(session):
    with pytest.raises(WaveformError, match="TSTOP"):
        session.run(["tran 0.1n"])


def test_failed_command_fails(session):
    with pytest.raises(WaveformError):
        session.run(["source nokit.sp"])


def test_early_end_fails(session):
    with pytest.raises(WaveformError, match="ended before"):
        session.run(["quit"])


def test_deck_that_does_not_load_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\n.include nokit.spice\n.end\n")
    opened = Session(str(deck), str(tmp_path), str(tmp_path / "broken.log"))
    try:
        with pytest.raises(WaveformError):
            opened.run(["tran 0.1n 20n"])
    finally:
        opened.kill()


def test_missing_program_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot start"):
        Session("rc.sp", str(tmp_path), str(tmp_path / "rc.log"), program="nokit")


def test_wait_without_a_batch_fails(session):
    with pytest.raises(WaveformError, match="no batch"):
        session.wait()


BATCH = """step through an RC, batch
vin in 0 pwl(0 0.1 10n 0.1 10.5n 0.2)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 0.1n 20n
meas tran final find v(out) at=19n
.endc
.end
"""


def test_batch_runs_and_keeps_its_log(tmp_path):
    log = run_batch(BATCH, str(tmp_path), "rc")
    assert (tmp_path / "rc.sp").exists()
    assert "final" in open(log).read()


def test_batch_with_an_error_line_fails(tmp_path):
    with pytest.raises(WaveformError, match="TSTOP"):
        run_batch(BATCH.replace("tran 0.1n 20n", "tran 0.1n"), str(tmp_path), "rc")


def test_batch_that_does_not_load_fails(tmp_path):
    with pytest.raises(WaveformError):
        run_batch("broken\n.include nokit.spice\n.control\ntran 1n 2n\n.endc\n.end\n", str(tmp_path), "broken")


def test_batch_without_the_program_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot start"):
        run_batch(BATCH, str(tmp_path), "rc", program="nokit")
