import main_job

FIGURES = "cl_db=7.0, il_db=6.0, iso_db=30.0, rev_db=-15.0, p_clk_mw=15.0, job_db={job}"


def log(tmp_path, band, verdict, job):
    path = tmp_path / f"band{band}.log"
    path.write_text(
        f"duplex tt band={band}.0 fpos=0.0: {FIGURES.format(job=job)}\n"
        f"row main_tt, {verdict} on the schematic: {job} dB (at least 0) at tt band={band}.0 fpos=0.0\n"
        f"row cl_low, missed on the schematic: 7.2 dB (at most 7) at tt band={band}.0 fpos=0.0\n")
    return path


def test_both_bands_met_is_a_pass(tmp_path, capsys):
    paths = [log(tmp_path, 0, "met", 0.1), log(tmp_path, 1, "met", 0.8)]
    assert main_job.main(paths) == 0
    assert "MAIN JOB MET" in capsys.readouterr().out


def test_one_band_missed_fails(tmp_path, capsys):
    paths = [log(tmp_path, 0, "missed", -0.2), log(tmp_path, 1, "met", 0.8)]
    assert main_job.main(paths) == 1
    assert "MAIN JOB MISSED" in capsys.readouterr().out


def test_a_run_that_did_not_finish_is_not_a_pass(tmp_path):
    broken = tmp_path / "band1.log"
    broken.write_text("ngspice failed\n")
    assert main_job.main([log(tmp_path, 0, "met", 0.1), broken]) == 2


def test_a_missing_band_is_not_a_pass(tmp_path):
    assert main_job.main([log(tmp_path, 0, "met", 0.1), log(tmp_path, 0, "met", 0.1)]) == 2
