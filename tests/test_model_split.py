"""The link model's modules: every name that kascaderx.model held before its split into
equations (model_eq), block measurements (model_meas) and plots (model_plots) is still read from
kascaderx.model, and is the very object of the module that holds it."""
import pytest

from kascaderx import model, model_eq, model_meas, model_plots

EQ = ("UI_PS", "PERIOD_PS", "RJ_PS", "Q_1E12", "LOCK_TOL_UI", "LOCK_HOLD_US", "LOCK_BOUND_MIN_US",
      "WORD_PS", "T_CK0_PS", "PHASE_GRID_PS", "TAIL_UI", "ModelError", "SYM_UI", "TAIL_CHECK_UI",
      "MAIN_UI", "TAIL_MISFIT_MV", "Responses", "MAIN_GAIN_RANGE", "main_gain", "MEMORY_FLOOR_MV",
      "MEMORY_TAU_MAX_PS", "step_memory", "SETTLED_TOL", "ALIAS_TOL", "SPECTRUM_LEFT",
      "fe_convolve", "LinearTail", "cursors", "pd_eye", "pd_eye_vs_phase", "worst_levels",
      "edge_eye_vs_phase", "prbs_eye_vs_phase", "data_centre_ps", "open_span", "pick_code",
      "voltage_budget", "bathtub_opening", "bathtub", "timing_margin_ui", "noise_opening_ps",
      "timing_margin_noise_ui", "sampling_instant_ps", "tau_of_phase", "bbpd_vote", "cdr_update",
      "run_cdr", "lock_time_us", "calibrate", "code_eyes", "tail_figures", "beyond_prbs7",
      "PI_TABLES", "PI_ODD_TABLES", "SKEW_TABLE", "lane_tables", "lane_data_dc", "noise_margins",
      "die_budget")
MEAS = ("ROOT", "CDR_DEFAULTS", "CDR_NAMES", "read_cdr_defaults", "CODES", "DIE_PI", "BLOCKS",
        "BenchError", "block_function", "measure_and_model")
PLOTS = ("training_run", "plots", "plot_bathtub_noise")
# what stays in model.py: the link and the runs on the behavioural lane it makes
LINK = ("link", "cdr_settle", "lock_lane", "lock_runs", "lock_at_skew", "LOCK_STARTS",
        "LOCK_WORDS", "LOCK_SEED", "LOCK_KEYS", "SKEW_RESET", "main")


@pytest.mark.parametrize("mod,names", [(model_eq, EQ), (model_meas, MEAS), (model_plots, PLOTS)])
def test_names_read_from_model_are_the_modules_own(mod, names):
    for n in names:
        assert getattr(model, n) is getattr(mod, n), n


def test_the_link_stays_in_model():
    for n in LINK:
        assert hasattr(model, n), n
    assert model.link.__module__ == "kascaderx.model"
    assert model.measure_and_model.__module__ == "kascaderx.model_meas"
    assert model.pd_eye.__module__ == "kascaderx.model_eq"
    # the equations hold no ngspice run and no plot
    for n in ("measure_and_model", "block_function", "plots", "link"):
        assert not hasattr(model_eq, n), n



def test_every_equation_cites_what_it_follows():
    import inspect
    eqs = [(n, v) for n, v in vars(model_eq).items()
           if (inspect.isfunction(v) or inspect.isclass(v)) and v.__module__ == model_eq.__name__
           and not n.startswith("_") and n != "ModelError"]
    assert len(eqs) > 30
    for n, v in eqs:
        lines = [ln.strip() for ln in (v.__doc__ or "").splitlines()]
        assert sum(ln.startswith("Follows: ") for ln in lines) == 1, n
