import stat

import pytest


@pytest.fixture
def fake_model(tmp_path):
    """A stand-in quelor_model: a shell script with the given body."""
    def make(body):
        program = tmp_path / "quelor_model"
        program.write_text("#!/bin/sh\n" + body + "\n")
        program.chmod(program.stat().st_mode | stat.S_IXUSR)
        return program
    return make
