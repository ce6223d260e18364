from runsar import runner


def test_inline():
    io = (runner.ROOT / "benches" / "sar_io.inc").read_text()
    text = runner.inline("title\n.include $ROOT/benches/sar_io.inc\n.include cells.spice\n.end\n")
    assert "$ROOT" not in text
    assert text.startswith("title\n" + io.split('["$ROOT', 1)[0])
    assert 'sim_args=["runsar_sar.vvp"]' in text
    assert ".subckt runsar_sar_io" in text
    assert text.endswith("\n.include cells.spice\n.end\n")
