import stat

import pytest

from quelor import modelrun
from quelor.spicerun import BenchError


def test_figures_of_reads_every_line():
    figures = modelrun.figures_of("errors = 0\nbits = 1000000\n\nlock_us = 14.5\n", "run")
    assert figures == {"errors": 0, "bits": 1e6, "lock_us": 14.5}


@pytest.mark.parametrize("text", ["errors = 0\nlocked\n", "errors = x\n", "errors = 0\nerrors = 1\n",
                                  "case lock: pass\n"])
def test_figures_of_rejects_other_lines(text):
    with pytest.raises(BenchError):
        modelrun.figures_of(text, "run")


def test_number_text_keeps_whole_numbers():
    assert modelrun.number_text(1e6) == "1000000"
    assert modelrun.number_text(0.0) == "0"
    assert modelrun.number_text(2.5e-13) == "2.5e-13"


def fake_model(tmp_path, body):
    program = tmp_path / "quelor_model"
    program.write_text("#!/bin/sh\n" + body + "\n")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return program


def test_run_passes_arguments_and_checks_names(tmp_path):
    program = fake_model(tmp_path, 'echo "mode = 1"\necho "count = $#"')
    assert modelrun.run("codes", ["--params", tmp_path / "p.txt"], ["count"], program) == {"mode": 1, "count": 3}
    with pytest.raises(BenchError, match="printed no margin_mv"):
        modelrun.run("codes", [], ["margin_mv"], program)


def test_run_fails_on_exit_status_and_missing_program(tmp_path):
    program = fake_model(tmp_path, 'echo "errors = 0"\necho "bad parameter" >&2\nexit 2')
    with pytest.raises(BenchError, match="bad parameter"):
        modelrun.run("run", [], ["errors"], program)
    with pytest.raises(BenchError, match="not built"):
        modelrun.run("run", [], [], tmp_path / "none")
