import pathlib

import pytest

from quelor import frontend, modelrun, provenance
from quelor.provenance import ProvenanceError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ss_cold", "ff")

# digest of the tree that sources() builds
KNOWN_DIGEST = "2292b7104718b10e68831c22a855c13b852541547d255fa9fe521973d241b374"


RUN_SCRIPTS = [
    "benches/model.py", "python/quelor/clockruns.py", "python/quelor/coderuns.py", "python/quelor/frontend.py",
    "python/quelor/modelrun.py", "python/quelor/picode.py", "python/quelor/slicerruns.py",
    "python/quelor/spacingruns.py", "python/quelor/spicerun.py", "python/quelor/stimulus.py",
    "python/quelor/supplyruns.py"]


def sources(root):
    files = {
        "cells/bias.spice": "* bias\n.subckt bias a b\n.ends bias\n",
        "cells/tia.spice": "* tia\n.subckt tia in out\n.ends tia\n",
        "benches/package.spice": "* package\n",
        "benches/rate2g.spice": ".param bit_rate=2e9\n",
        "benches/rate3g2.spice": ".param bit_rate=3.2e9\n",
        "layout/tia.py": 'print("tia")\n',
    }
    files.update({name: f"load_ff = 62e-15  # {name}\n" for name in RUN_SCRIPTS})
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def parameter_items():
    items = {key: 1.0 for key in frontend.ORDER}
    items.update(corner="tt", dac_mv=[0.5] * frontend.CODES, slicer_offset_mv=[0.0] * 4,
                 instant_rise_ps=[1.0] * 64, instant_fall_ps=[1.0] * 64)
    return items


# committed sets against the present tree

@pytest.mark.parametrize("folder", ["params", "params32"])
def test_committed_parameter_sets_match_present_sources(folder):
    sets = sorted((ROOT / "model" / folder).glob("*.txt"))
    assert sorted(path.stem for path in sets) == sorted(CORNERS)
    reasons = []
    for path in sets:
        try:
            reason = provenance.staleness(path, ROOT)
        except ProvenanceError as error:
            reason = str(error)
        if reason:
            reasons.append(reason)
    assert not reasons, f"stale parameter sets ({provenance.SETS[folder]}):\n" + "\n".join(reasons)


# the hash itself

def test_source_paths_are_sorted_and_complete(tmp_path):
    sources(tmp_path)
    (tmp_path / "cells" / "notes.txt").write_text("not a netlist\n")
    assert provenance.source_paths(tmp_path) == sorted([
        "benches/package.spice", "benches/rate2g.spice", "benches/rate3g2.spice", "cells/bias.spice",
        "cells/tia.spice", "layout/tia.py", *RUN_SCRIPTS])


def test_repository_sources_include_every_cell():
    names = provenance.source_paths(ROOT)
    assert names == sorted(names)
    assert "cells/tia.spice" in names and "cells/lane.spice" in names
    assert "layout/tia.py" in names and "benches/package.spice" in names
    assert "benches/rate2g.spice" in names and "benches/rate3g2.spice" in names
    assert "cells/pi32.spice" in names
    assert set(RUN_SCRIPTS) <= set(names)
    assert all((ROOT / name).is_file() for name in names)


def test_digest_known_answer(tmp_path):
    assert provenance.digest(sources(tmp_path)) == KNOWN_DIGEST


def test_one_changed_byte_changes_the_digest(tmp_path):
    root = sources(tmp_path)
    path = root / "cells" / "tia.spice"
    path.write_text(path.read_text().replace("out", "oUt"))
    assert provenance.digest(root) != KNOWN_DIGEST


# the front-end deck's 62 fF slicer load, changed by one byte in each script in turn
@pytest.mark.parametrize("name", RUN_SCRIPTS)
def test_one_changed_byte_in_a_run_script_changes_the_digest(tmp_path, name):
    root = sources(tmp_path)
    path = root / name
    path.write_text(path.read_text().replace("62e-15", "63e-15"))
    assert provenance.digest(root) != KNOWN_DIGEST


def test_renamed_file_changes_the_digest(tmp_path):
    root = sources(tmp_path)
    (root / "cells" / "bias.spice").rename(root / "cells" / "bias2.spice")
    assert provenance.digest(root) != KNOWN_DIGEST


def test_bytes_moved_between_files_change_the_digest(tmp_path):
    root = sources(tmp_path)
    (root / "cells" / "bias.spice").write_text("* bias\n.subckt bias a b\n.ends bias\n* tia\n")
    (root / "cells" / "tia.spice").write_text(".subckt tia in out\n.ends tia\n")
    assert provenance.digest(root) != KNOWN_DIGEST


@pytest.mark.parametrize("name", ["layout/tia.py", "benches/package.spice", "python/quelor/spicerun.py"])
def test_missing_source_fails(tmp_path, name):
    root = sources(tmp_path)
    (root / name).unlink()
    with pytest.raises(ProvenanceError, match=name):
        provenance.digest(root)


def test_tree_without_netlists_fails(tmp_path):
    root = sources(tmp_path)
    for path in (root / "cells").glob("*.spice"):
        path.unlink()
    with pytest.raises(ProvenanceError, match="no netlists"):
        provenance.digest(root)


# the recorded line

def test_recorded_reads_the_header_line():
    text = f"# generated\n{provenance.LABEL} {KNOWN_DIGEST}\ncorner tt\n"
    assert provenance.recorded(text) == KNOWN_DIGEST


@pytest.mark.parametrize("text", [
    "# generated\ncorner tt\n",
    f"# generated\n{provenance.LABEL}\ncorner tt\n",
    f"# generated\n{provenance.LABEL} {KNOWN_DIGEST[:-1]}\ncorner tt\n",
    f"# generated\n{provenance.LABEL} {KNOWN_DIGEST.upper()}\ncorner tt\n",
    f"# generated\n{provenance.LABEL} {KNOWN_DIGEST} extra\ncorner tt\n",
    f"{provenance.LABEL} {KNOWN_DIGEST}\n{provenance.LABEL} {KNOWN_DIGEST}\n",
    "",
])
def test_recorded_rejects_missing_garbled_or_repeated_lines(text):
    with pytest.raises(ProvenanceError):
        provenance.recorded(text)


def test_staleness_of_fresh_and_stale_sets(tmp_path):
    root = sources(tmp_path / "tree")
    fresh = tmp_path / "fresh.txt"
    fresh.write_text(f"# generated\n{provenance.header(root)}\ncorner tt\n")
    assert provenance.staleness(fresh, root) is None

    (root / "layout" / "tia.py").write_text('print("tia, moved")\n')
    reason = provenance.staleness(fresh, root)
    assert reason and KNOWN_DIGEST[:12] in reason and "make params" in reason
    quarter = tmp_path / "params32" / "tt.txt"
    quarter.parent.mkdir()
    quarter.write_text(fresh.read_text())
    assert "run make params32" in provenance.staleness(quarter, root)

    with pytest.raises(ProvenanceError, match="missing"):
        provenance.staleness(tmp_path / "none.txt", root)
    bare = tmp_path / "bare.txt"
    bare.write_text("# generated\ncorner tt\n")
    with pytest.raises(ProvenanceError, match="records no"):
        provenance.staleness(bare, root)


# writer and model reader

def test_written_set_carries_the_header_on_its_second_line(tmp_path, monkeypatch):
    root = sources(tmp_path / "tree")
    monkeypatch.setattr(provenance, "ROOT", root)
    path = modelrun.write_parameters(parameter_items(), [tmp_path / "p.txt"])
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by benches/model.py at corner tt")
    assert lines[1] == f"{provenance.LABEL} {KNOWN_DIGEST}"
    assert provenance.staleness(path, root) is None


def test_writer_fails_on_a_missing_source(tmp_path, monkeypatch):
    root = sources(tmp_path / "tree")
    (root / "benches" / "package.spice").unlink()
    monkeypatch.setattr(provenance, "ROOT", root)
    with pytest.raises(ProvenanceError, match="package.spice"):
        modelrun.write_parameters(parameter_items(), [tmp_path / "p.txt"])
    assert not (tmp_path / "p.txt").exists()


def test_model_reads_a_set_with_the_header(tmp_path):
    root = sources(tmp_path / "tree")
    committed = (ROOT / "model" / "params" / "tt.txt").read_text().splitlines(keepends=True)
    body = "".join(line for line in committed[1:] if not line.startswith(provenance.LABEL))
    path = tmp_path / "tt.txt"
    path.write_text(f"{committed[0]}{provenance.header(root)}\n{body}")
    figures = modelrun.run("eye", ["--params", path, "--hold", "dac=62,pi=10,trim0=31,trim1=33", "--bits", 64],
                           ["eye_mv"])
    assert figures["eye_mv"] > 0
