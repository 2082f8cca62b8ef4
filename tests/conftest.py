# =============================================================================
# conftest.py                Shared fixtures of the tests
# =============================================================================

import stat

import pytest


@pytest.fixture
def fake_ngspice(tmp_path):
    """A stand-in for ngspice: a shell script with the given body, by path."""
    def write(body):
        path = tmp_path / "fake-ngspice"
        path.write_text("#!/bin/sh\n" + body + "\n")
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
        return str(path)

    return write
