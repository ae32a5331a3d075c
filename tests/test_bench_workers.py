"""Worker count of the command benches."""

import pytest

from scoria.bench import BenchError, workers


def test_default_without_the_setting(monkeypatch):
    monkeypatch.delenv("SCORIA_BENCH_WORKERS", raising=False)
    assert workers(3) == 3


def test_setting_overrides_the_default(monkeypatch):
    monkeypatch.setenv("SCORIA_BENCH_WORKERS", "1")
    assert workers(3) == 1


@pytest.mark.parametrize("value", ["0", "two", "-1", ""])
def test_a_setting_that_is_no_count_fails(monkeypatch, value):
    monkeypatch.setenv("SCORIA_BENCH_WORKERS", value)
    with pytest.raises(BenchError, match="SCORIA_BENCH_WORKERS"):
        workers(2)
