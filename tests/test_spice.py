import pytest

from odspreadbench import spice

DECK = """* divider
r1 a 0 1k
v1 a 0 {volts}
.control
op
let current = -i(v1)
print current
{extra}
.endc
.end
"""


def test_parse_output_reads_measure_and_print_lines():
    text = "df                  =  4.680924e-11 targ=  1.7e-10 trig=  1.25e-10\ncurrent = 1.000000e-03\nNote: x = y\n"
    assert spice.parse_output(text) == {"df": 4.680924e-11, "current": 1e-3}


def test_run_measures_and_caches(tmp_path):
    job = spice.Job("divider", DECK.format(volts=1, extra=""), (), ("current",))
    first = spice.run([job], tmp_path, workers=1, quiet=True)
    assert first[0]["current"] == pytest.approx(1e-3)
    cached = list((tmp_path / "build" / "cache").rglob("*.json"))
    assert len(cached) == 1
    assert spice.run([job], tmp_path, workers=1, quiet=True) == first


def test_cache_key_follows_included_files(tmp_path):
    (tmp_path / "model.sp").write_text("* one\n")
    job = spice.Job("divider", DECK.format(volts=1, extra=""), ("model.sp",), ("current",))
    before = spice.job_key(job, tmp_path)
    (tmp_path / "model.sp").write_text("* two\n")
    assert spice.job_key(job, tmp_path) != before


def test_missing_included_file_fails(tmp_path):
    job = spice.Job("divider", DECK.format(volts=1, extra=""), ("absent.sp",), ("current",))
    with pytest.raises(spice.SpiceError, match="absent.sp"):
        spice.run([job], tmp_path, workers=1, quiet=True)


def test_failed_measurement_names_the_job(tmp_path):
    extra = "tran 1n 10n\nmeas tran never trig v(a) val=5 rise=1 targ v(a) val=6 rise=1"
    job = spice.Job("cell X arc A point 3 seed 7", DECK.format(volts=1, extra=extra), (), ("current", "never"))
    with pytest.raises(spice.SpiceError, match="cell X arc A point 3 seed 7: measurement never"):
        spice.run([job], tmp_path, workers=1, quiet=True)
    assert not list((tmp_path / "build" / "cache").rglob("*.json"))


def test_garbled_deck_fails(tmp_path):
    job = spice.Job("garbled", "* garbled\nq1 a b\n.control\nop\nprint v(a)\n.endc\n.end\n", (), ("v(a)",))
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.run([job], tmp_path, workers=1, quiet=True)
