import os

from basalt_arrival.spice import cache


def test_key_follows_nested_includes(tmp_path):
    inner = tmp_path / "inner.spice"
    outer = tmp_path / "outer.spice"
    inner.write_text("* inner\n.param a=1\n")
    outer.write_text(f"* outer\n.include {inner.name}\n")
    deck = f"* deck\n.include \"{outer}\"\n.end\n"
    first = cache.deck_key(deck)
    assert cache.deck_key(deck) == first

    inner.write_text("* inner\n.param a=2\n")
    stamp = inner.stat()
    os.utime(inner, ns=(stamp.st_atime_ns, stamp.st_mtime_ns + 1_000_000_000))
    assert cache.deck_key(deck) != first


def test_key_follows_deck_text():
    assert cache.deck_key("* a\n.end\n") != cache.deck_key("* b\n.end\n")
