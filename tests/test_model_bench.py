"""Tests of the model bench's noise fit, its channel run's retries and the deck composition for command benches."""

import numpy as np
import pytest

from measure import ngspice
from measure.common import MeasureError
from model import bench
from model.bench import fit_noise

FREQUENCY = np.linspace(1, 20, 191)


# Noise fit

def test_white_and_flicker_are_recovered():
    white, flicker = fit_noise(FREQUENCY, 4e-25 + 1.2e-23 / FREQUENCY)
    assert white == pytest.approx(4e-25, rel=1e-6)
    assert flicker == pytest.approx(1.2e-23, rel=1e-6)


def test_pure_flicker_gives_no_white_part():
    white, flicker = fit_noise(FREQUENCY, 2e-23 / FREQUENCY * (1 + 0.01 * np.cos(FREQUENCY)))
    assert white == pytest.approx(0, abs=2e-26)
    assert flicker == pytest.approx(2e-23, rel=0.02)


def test_rising_psd_is_refused():
    with pytest.raises(MeasureError, match="rises"):
        fit_noise(FREQUENCY, 1e-25 * FREQUENCY)


@pytest.mark.parametrize("psd", [np.full(191, np.nan), -np.ones(191), np.ones(5)])
def test_garbled_psd_fails(psd):
    with pytest.raises(MeasureError):
        fit_noise(FREQUENCY, psd)


# Deck composition

DECK = """bench title
.include ip/bias.spice
.include ip/modulator.spice
.include benches/include/electrodes.spice
.param iin=55n cycles=33
.control
shell ln -sf $ROOT/build/logic/camdelta_logic camdelta_logic
.endc
"""


def test_compose_drops_listed_cells_and_sets_parameters(tmp_path):
    deck = tmp_path / "bench.spice"
    deck.write_text(DECK)
    text = ngspice.compose(deck, "/project", "/run/header.spice", "/run/cells.spice", ("bias",),
                           {"iin": "-30n", "cycles": 105}).splitlines()
    assert text[:3] == ["bench title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include ip/bias.spice" not in text and ".include /project/ip/bias.spice" not in text
    assert ".include /project/ip/modulator.spice" in text
    assert ".include /project/benches/include/electrodes.spice" in text
    assert ".param iin=-30n cycles=105" in text
    assert "shell ln -sf /project/build/logic/camdelta_logic camdelta_logic" in text


def test_compose_refuses_a_parameter_the_deck_lacks(tmp_path):
    deck = tmp_path / "bench.spice"
    deck.write_text(DECK)
    with pytest.raises(MeasureError, match="seed"):
        ngspice.compose(deck, "/project", "h", "n", (), {"seed": 3})


def test_compose_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        ngspice.compose(tmp_path / "none.spice", "/project", "h", "n", ())


def test_figures_take_the_last_value_and_skip_words():
    text = "gain_db = 87.5\nvod_early           =  7.2e-02\nswing = $&swing\ngain_db = 88\n"
    assert ngspice.figures(text) == {"gain_db": 88.0, "vod_early": 0.072}


# Block runs

ECHO_DECK = "block run\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"gain_db = 87.5\"\necho \"swing_pos_v = $&missing\"\n.endc\n.end\n"


def test_block_run_returns_its_figures(tmp_path):
    assert ngspice.run(ECHO_DECK, tmp_path, "block", ("gain_db",))["gain_db"] == 87.5


def test_block_run_without_a_needed_figure_fails(tmp_path):
    with pytest.raises(MeasureError, match="swing_pos_v"):
        ngspice.run(ECHO_DECK, tmp_path, "block", ("gain_db", "swing_pos_v"))


def test_block_run_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(MeasureError):
        ngspice.run("broken\nX1 a b nosuchcell\n.control\nop\nquit 1\n.endc\n.end\n", tmp_path, "broken", ())


def test_compose_replaces_the_option_line(tmp_path):
    deck = tmp_path / "bench.spice"
    deck.write_text(DECK.replace(".control", ".option method=gear reltol=1e-3\n.control"))
    text = ngspice.compose(deck, "/p", "h", "n", (), options=".option method=gear reltol=1e-4").splitlines()
    assert ".option method=gear reltol=1e-4" in text and ".option method=gear reltol=1e-3" not in text


def test_compose_refuses_options_for_a_deck_without_them(tmp_path):
    deck = tmp_path / "bench.spice"
    deck.write_text(DECK)
    with pytest.raises(MeasureError, match="option"):
        ngspice.compose(deck, "/p", "h", "n", (), options=".option reltol=1e-4")


# Channel run and its retries

class FakeChannel:
    """Stands in for ngspice: each run name either stops with a given log or completes."""

    def __init__(self, stops):
        self.stops = stops
        self.calls = []

    def compose(self, name, parameters=None, options=None):
        return f"{options} {parameters['maxstep']}"

    def run(self, text, folder, name, needs=()):
        self.calls.append((name, text))
        if name in self.stops:
            (folder / f"{name}.log").write_text(self.stops[name])
            raise MeasureError(f"{name}: ngspice failed (exit 1)")
        (folder / f"{name}.log").write_text("done\n")
        return {}


@pytest.fixture
def channel(monkeypatch):
    def make(stops, codes=tuple(range(105))):
        fake = FakeChannel(stops)
        monkeypatch.setattr(bench, "compose", fake.compose)
        monkeypatch.setattr(bench.ngspice, "run", fake.run)
        monkeypatch.setattr(bench, "check_logic_times", lambda log: None)
        monkeypatch.setattr(bench.transfer, "read_events", lambda path, names: (None, None))
        monkeypatch.setattr(bench.transfer, "decode_codes", lambda events: list(codes))
        return fake
    return make


STOP = "doAnalyses: TRAN:  Timestep too small; time = 0.00785313, timestep = 1.25e-18: cause unrecorded.\n"


def test_channel_that_completes_runs_once(channel, tmp_path):
    fake = channel({})
    codes = bench.transistor_codes(tmp_path)
    assert [name for name, _ in fake.calls] == ["channel"]
    assert list(codes) == list(range(104))


def test_channel_stop_is_run_again_with_the_next_settings(channel, tmp_path):
    fake = channel({"channel": STOP})
    bench.transistor_codes(tmp_path)
    assert [name for name, _ in fake.calls] == ["channel", "channel_abstol"]
    assert fake.calls[0][1] == f"{bench.CHANNEL_SETTINGS[0][1]} 1u"
    assert fake.calls[1][1] == f"{bench.CHANNEL_SETTINGS[1][1]} 1u"


def test_channel_that_stops_in_every_setting_fails(channel, tmp_path):
    fake = channel({name: STOP for name, _, _ in bench.CHANNEL_SETTINGS})
    with pytest.raises(MeasureError, match="channel_tight"):
        bench.transistor_codes(tmp_path)
    assert [name for name, _ in fake.calls] == ["channel", "channel_abstol", "channel_tight"]
    assert fake.calls[2][1].endswith(" 0.5u")


def test_channel_failure_other_than_a_stop_is_not_retried(channel, tmp_path):
    fake = channel({"channel": "Error: unknown subckt: integrator\n"})
    with pytest.raises(MeasureError):
        bench.transistor_codes(tmp_path)
    assert len(fake.calls) == 1


def test_channel_with_too_few_codes_fails(channel, tmp_path):
    channel({}, codes=range(103))
    with pytest.raises(bench.BenchError, match="103 codes"):
        bench.transistor_codes(tmp_path)
