# Transient noise check tests

import pytest

from yarix import noise_check, records


@pytest.mark.parametrize("log", ["Error: no such vector v(outa)\n", "  fatal error in deck\n",
                                 "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"])
def test_a_failed_simulation_is_found(log):
    print("noise check: an ngspice error in the log must be found")
    assert noise_check.model_decks_failure("Circuit: check\n" + log + "Done\n") != ""


def test_a_clean_log_is_not_a_failure():
    assert noise_check.model_decks_failure("Circuit: check\npost 0 1.2e-3\nNote: Simulation executed\n") == ""


def test_a_run_folder_without_records_prints_no_figures(tmp_path, capsys):
    print("noise check: a model bench folder without its noise records must fail")
    with pytest.raises(records.RecordError):
        noise_check.main([str(tmp_path)])
    assert " = " not in capsys.readouterr().out
