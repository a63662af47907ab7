"""Shared fixtures of the tests."""

import pytest


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    """A run folder as signoff sets it up for a post script, at typical."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path
