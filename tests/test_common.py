"""The ngspice runner's CPU ledger and the deck families it sums by."""
import pytest

from pll import common


def test_deck_family_drops_numbers():
    assert common.deck_family("ring_band4_end2_1") == "ring_band_end"
    assert common.deck_family("pump_at_553mv") == "pump_at"
    assert common.deck_family("kvbp_band4_588mv") == "kvbp_band"
    assert common.deck_family("settle") == "settle"


def test_ledger_sums_by_family_largest_first(monkeypatch):
    monkeypatch.setattr(common, "LEDGER", [("f", "ring_band1", 30.0), ("f", "pump_band1_n8", 90.0),
                                           ("f", "ring_band2", 60.0)])
    assert common.ledger_minutes() == {"ring_band": 1.5, "pump_band_n": 1.5}
    monkeypatch.setattr(common, "LEDGER", [("f", "a", 120.0), ("f", "b", 60.0)])
    assert list(common.ledger_minutes()) == ["a", "b"]
    monkeypatch.setattr(common, "LEDGER", [("f", "b", 60.0), ("f", "a", 120.0)])
    assert list(common.ledger_minutes()) == ["a", "b"]
    assert common.ledger_minutes(start=1) == {"a": 2.0}


BUSY = """* a resistor divider swept long enough to use some CPU
v1 a 0 1
r1 a b 1k
r2 b 0 1k
c1 b 0 1p
.control
tran 1p {stop}
echo DONE
.endc
.end
"""


def test_run_logs_its_own_cpu_time(tmp_path, monkeypatch):
    monkeypatch.setattr(common, "LEDGER", [])
    text, seconds = common.run_ngspice(BUSY.format(stop="300n"), tmp_path, "busy", 5)
    assert "DONE" in text
    assert seconds > 0.02
    assert common.LEDGER == [(str(tmp_path), "busy", seconds)]
    assert "CPU time of this run" in (tmp_path / "busy.log").read_text()


def test_failed_run_raises(tmp_path):
    with pytest.raises(common.BenchError):
        common.run_ngspice("* broken\nx1 a 0 nothere\n.control\ntran 1p 1n\n.endc\n.end\n", tmp_path, "broken", 5)


def test_run_past_its_limit_is_killed(tmp_path):
    with pytest.raises(common.BenchError, match="ran past"):
        common.run_ngspice(BUSY.format(stop="100m"), tmp_path, "long", 0.02)
