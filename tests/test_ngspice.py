import re

from wisp_rail.spice.ngspice import SPICEINIT, batch, prepare, simulator

DECK = "* divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.control\nop\necho \"b = $&v(b)\"\n.endc\n.end\n"


def test_prepare_leaves_only_the_deck_and_one_thread(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "old.txt").write_text("from an earlier run")
    prepare(folder, DECK)
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "deck.sp"]
    assert "set num_threads=1" in (folder / ".spiceinit").read_text() == SPICEINIT
    assert (folder / "deck.sp").read_text() == DECK


def test_batch_returns_the_log_and_exit_code(tmp_path):
    prepare(tmp_path / "run", DECK)
    text, returncode = batch(tmp_path / "run")
    assert returncode == 0
    assert float(re.search(r"^b = (\S+)", text, re.M).group(1)) == 1.2
    assert (tmp_path / "run" / "ngspice.log").read_text(errors="replace") == text


def test_batch_without_a_deck_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    text, returncode = batch(tmp_path / "empty")
    assert returncode != 0
    assert "deck.sp" in text


def test_simulator_names_its_release():
    assert re.fullmatch(r"ngspice-\S+", simulator())
