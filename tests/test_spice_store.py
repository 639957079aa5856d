"""The store of finished ngspice runs: what its key reads, and that a damaged entry is run again."""

import pytest

from tenvara import spice

CELLS = """.include /kit/stdcells.spice
** sch_path: /somewhere/a.sch
.subckt inner a b
r1 a b 1k
.ends
.subckt outer a b
x1 a
+ b inner
.ends
.subckt unused a b
r1 a b 2k
.ends
"""
DECK = "title\n.include $ROOT/part.spice\nx1 n1 0 outer\n.end\n"
HEADER = "* tt\n.temp 27\n"


@pytest.fixture
def root(tmp_path):
    (tmp_path / "part.spice").write_text(".subckt part a\nr1 a 0 1k\n.ends\n")
    return tmp_path


def key(root, deck=DECK, header=HEADER, cells=CELLS):
    return spice.RunStore(root / "store", root).key(deck, header, cells)


def test_subcircuits_and_calls():
    blocks, outside = spice.subcircuits(CELLS)
    assert sorted(blocks) == ["inner", "outer", "unused"]
    assert outside == [".include /kit/stdcells.spice"]
    assert spice.instances(blocks["outer"].splitlines()) == {"inner"}


def test_key_follows_called_subcircuits_only(root):
    base = key(root)
    assert key(root, cells=CELLS.replace("r1 a b 1k", "r1 a b 3k")) != base  # inner, called through outer
    assert key(root, cells=CELLS.replace("r1 a b 2k", "r1 a b 5k")) == base  # unused, called by nothing
    assert key(root, cells=CELLS.replace("/somewhere/a.sch", "/elsewhere/a.sch")) == base  # a comment
    assert key(root, cells=CELLS.replace("stdcells.spice", "other.spice")) != base


def test_key_follows_deck_header_and_root_files(root):
    base = key(root)
    assert key(root, deck=DECK.replace("n1", "n2")) != base
    assert key(root, header=HEADER.replace("27", "125")) != base
    (root / "part.spice").write_text(".subckt part a\nr1 a 0 2k\n.ends\n")
    assert key(root) != base


def test_missing_root_file_fails(root):
    (root / "part.spice").unlink()
    with pytest.raises(FileNotFoundError):
        key(root)


def test_store_takes_a_stored_run_and_reruns_a_damaged_one(root, monkeypatch):
    made = []

    def fake_run(deck, folder, header_text, cells_text, store=None):
        spice.prepare(deck, folder, header_text, cells_text)
        (folder / "run.log").write_text(f"value = {len(made) + 1}\n")
        (folder / "data.txt").write_text("1 2\n")
        made.append(folder)
        return (folder / "run.log").read_text()

    monkeypatch.setattr(spice, "run", fake_run)
    store = spice.RunStore(root / "store", root)
    assert store.run(DECK, root / "a", HEADER, CELLS) == "value = 1\n"
    assert store.run(DECK, root / "b", HEADER, CELLS) == "value = 1\n"  # taken, not run
    assert (root / "b" / "data.txt").read_text() == "1 2\n" and (root / "b" / "deck.sp").exists()
    assert store.made == ["a"] and store.taken == ["b"]
    entry = next(path for path in (root / "store").iterdir() if not path.name.startswith("."))
    (entry / "files" / "run.log").write_text("value = 7\n")  # damaged: its hash no longer matches
    assert store.run(DECK, root / "c", HEADER, CELLS) == "value = 2\n"
    assert store.made == ["a", "c"]
    assert "1 simulated" not in store.summary() and "2 simulated, 1 taken" in store.summary()
    assert store.run(DECK, root / "d", HEADER, CELLS) == "value = 2\n"  # the damaged entry was replaced
    assert store.taken == ["b", "d"]


def test_block_end_with_or_without_its_name_is_the_same(root):
    assert key(root, cells=CELLS.replace(".ends\n.subckt outer", ".ends inner\n.subckt outer")) == key(root)
