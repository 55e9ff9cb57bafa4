# ============================================================================
# test_mismatch.py : fixed-seed threshold mismatch
# ============================================================================

import re

import numpy as np
import pytest

from rxlane import mismatch
from rxlane.mismatch import MismatchError

SMALL = """* two cells
.subckt pair a b vdd vss params: cw=0.15f
Rl   vdd  a    {200*rscale}   $ load
N1   a    b    s    vss  nmos_lvt nfin=64 ASEJ=8.64e-14   $ 64 fins
N2   b    a    s    vss  nmos_lvt
+    nfin=4 m=4
Cw_s s    vss  {cw}
.ends pair
.subckt other x vss
N3   x    x    vss  vss  nmos_lvt nfin=1
.ends other
"""


def values(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def many(nfin, count, m=None):
    size = "nfin=%d" % nfin + ("" if m is None else " m=%d" % m)
    body = "\n".join("N%d d%d g s vss nmos_lvt %s" % (i, i, size) for i in range(count))
    return ".subckt big g s vss\n%s\n.ends big\n" % body


# ----------------------------------------------------------------------------
# Sigma scaling
# ----------------------------------------------------------------------------

def test_sixty_four_fins_give_3p75_mv():
    _, draws = mismatch.apply(many(64, 4000), seed=3)
    sample = np.std([draw.value for draw in draws], ddof=1)
    assert sample == pytest.approx(3.75e-3, rel=0.06)
    assert all(draw.sigma == pytest.approx(3.75e-3) for draw in draws)


def test_fingers_count_with_fins():
    _, one = mismatch.apply(many(1, 4000), seed=4)
    _, fingered = mismatch.apply(many(4, 4000, m=4), seed=5)
    assert np.std([draw.value for draw in one], ddof=1) == pytest.approx(30e-3, rel=0.06)
    assert np.std([draw.value for draw in fingered], ddof=1) == pytest.approx(7.5e-3, rel=0.06)


def test_sigma_follows_each_device():
    _, draws = mismatch.apply(SMALL, seed=1)
    assert [draw.device for draw in draws] == ["N1", "N2", "N3"]
    assert [draw.sigma for draw in draws] == pytest.approx([3.75e-3, 7.5e-3, 30e-3])
    assert [draw.subckt for draw in draws] == ["pair", "pair", "other"]


# ----------------------------------------------------------------------------
# Netlist edits
# ----------------------------------------------------------------------------

def test_value_lands_before_comment_and_after_continuation():
    text, draws = mismatch.apply(SMALL, seed=1)
    lines = text.splitlines()
    assert re.search(r"ASEJ=8.64e-14 delvtrand=\S+\s+\$ 64 fins$", lines[3])
    assert lines[4].rstrip().endswith("nmos_lvt")
    assert re.fullmatch(r"\+\s+nfin=4 m=4 delvtrand=\S+", lines[5])
    assert values(text) == pytest.approx([draw.value for draw in draws], rel=1e-6)
    assert lines[2] == SMALL.splitlines()[2]


def test_cells_limit_the_draws():
    text, draws = mismatch.apply(SMALL, seed=1, cells=["other"])
    assert [draw.device for draw in draws] == ["N3"]
    assert len(values(text)) == 1


def test_unknown_cell_fails():
    with pytest.raises(MismatchError, match="no subcircuit"):
        mismatch.apply(SMALL, seed=1, cells=["pair", "vga"])


def test_record_lists_every_draw(tmp_path):
    _, draws = mismatch.apply(SMALL, seed=9)
    path = tmp_path / "draws.txt"
    mismatch.write_record(path, draws, 9)
    rows = [row.split() for row in path.read_text().splitlines() if not row.startswith("#")]
    assert [row[2] for row in rows] == ["N1", "N2", "N3"]
    assert [float(row[6]) for row in rows] == pytest.approx([d.value for d in draws], rel=1e-6)
    assert "seed 9" in path.read_text()


# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

def test_same_seed_same_draws():
    first, _ = mismatch.apply(SMALL, seed=7)
    second, _ = mismatch.apply(SMALL, seed=7)
    assert first == second


def test_different_seeds_differ():
    first = values(mismatch.apply(SMALL, seed=7)[0])
    second = values(mismatch.apply(SMALL, seed=8)[0])
    assert all(a != b for a, b in zip(first, second))


@pytest.mark.parametrize("seed", [-1, 1.5, "3"])
def test_bad_seed_fails(seed):
    with pytest.raises(MismatchError):
        mismatch.apply(SMALL, seed=seed)


# ----------------------------------------------------------------------------
# Sizes from subcircuit parameters
# ----------------------------------------------------------------------------

SIZED = """.subckt cmp a vss
+ params: cw=0.15f mi=19 mt=7 $ sizes of one instance
Nt   t    a    vss  vss  nmos_lvt nfin={mt}
Ns   a    a    t    vss  nmos_lvt nfin=8 m={mi}
.ends cmp
.subckt plain a vss params: mi=8
Ns   a    a    vss  vss  nmos_lvt nfin=8 m={mi}
.ends plain
"""


def test_sizes_take_the_subcircuit_defaults():
    _, draws = mismatch.apply(SIZED, seed=2)
    assert [(draw.nfin, draw.m) for draw in draws] == [(7, 1), (8, 19), (8, 8)]
    assert [draw.sigma for draw in draws] == pytest.approx(
        [30e-3 / np.sqrt(7), 30e-3 / np.sqrt(152), 3.75e-3])


def test_size_defaults_end_with_their_subcircuit():
    text = SIZED + ".subckt next a vss\nN1 a a vss vss nmos_lvt nfin={mi}\n.ends next\n"
    with pytest.raises(MismatchError, match="names no parameter"):
        mismatch.apply(text, seed=2)


def test_size_parameter_must_default_to_a_number():
    text = ".subckt c a vss params: mi={2*k}\nN1 a a vss vss nmos_lvt nfin=8 m={mi}\n.ends c\n"
    with pytest.raises(MismatchError, match="not a plain number"):
        mismatch.apply(text, seed=2)


# ----------------------------------------------------------------------------
# Bad netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("line, message", [
    ("N1 a b s vss nmos_lvt", "no nfin"),
    ("N1 a b s vss nmos_lvt ASEJ=1e-15", "no nfin"),
    ("N1 a b s nmos_lvt nfin=4", "drain, gate"),
    ("N1 a b s vss nmos_lvt nfin=four", "not a plain number"),
    ("N1 a b s vss nmos_lvt nfin={n}", "names no parameter"),
    ("N1 a b s vss nmos_lvt nfin={2*n}", "not a plain number"),
    ("N1 a b s vss nmos_lvt nfin=0", "positive"),
    ("N1 a b s vss nmos_lvt nfin=4 m=-2", "positive"),
    ("N1 a b s vss nmos_lvt nfin=4 nfin=8", "twice"),
    ("N1 a b s vss nmos_lvt nfin=4 delvtrand=1e-3", "already set"),
    ("N1 a b s vss nmos_lvt nfin=4 stray", "node follows a parameter"),
    ("N1 a b s vss nmos_lvt nfin=4 2x=3", "garbled parameter"),
    ("N1 a b s vss nmos_lvt nfin=4 =3", "not a plain number"),
])
def test_bad_device_fails(line, message):
    text = ".subckt bad a b s vss\n%s\n.ends bad\n" % line
    with pytest.raises(MismatchError, match=message):
        mismatch.apply(text, seed=1)


def test_unclosed_subckt_fails():
    with pytest.raises(MismatchError, match="never closed"):
        mismatch.apply(".subckt open a vss\nN1 a a vss vss nmos_lvt nfin=2\n", seed=1)


def test_netlist_without_devices_fails():
    with pytest.raises(MismatchError, match="no device"):
        mismatch.apply(".subckt r a b\nR1 a b 1k\n.ends r\n", seed=1)
