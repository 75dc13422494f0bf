from hebe import sim

DECK = """* rc
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
r2 b c 1k
c2 c 0 1p
.tran 0.1n 20n
.control
set num_threads=1
run
write rc.raw v(c)
.endc
.end
"""


def test_deck_that_writes_its_own_vectors_keeps_only_those(tmp_path):
    _, vectors = sim.run(DECK, "rc", tmp_path)
    assert sorted(vectors) == ["time", "v(c)"]


def test_writes_own_names_the_raw_file():
    assert sim.writes_own(DECK, "rc.raw")
    assert not sim.writes_own(DECK, "other.raw")
    assert not sim.writes_own("* no control\n.end\n", "rc.raw")
