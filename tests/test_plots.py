import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc" / "plots"))

import plot_fold  # noqa: E402
import plot_model  # noqa: E402
import plot_noise  # noqa: E402
import plot_trip  # noqa: E402
from model.spice_io import SimulationError, run_command  # noqa: E402

FOLD_DELAY_LOG = """\
vtrip               =  5.002995e-01
vtrip = 0.5003
vpeak               =  5.003563e-01 at=  2.549515e-04
delay_low_ns = 2.88e+01
current_low_na = 8.0
delay_mid_ns = 2.07e+01
current_mid_na = 4.0e+01
delay_high_ns = 1.82e+01
current_high_na = 1.36e+02
"""

TRIP_LOG = """\
trip_0p02_mv = 2.9e-01
trip_0p10_mv = 3.15e-01
trip_0p25_mv = 3.21e-01
trip_0p40_mv = 3.07e-01
trip_0p48_mv = 3.31e-01
spread_mv = 0.041
trip_fold_mv = 0.3162
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def noise_log(skip=None):
    lines = []
    for index, (_, term) in enumerate(plot_noise.TERMS):
        for offset, (_, suffix) in enumerate(plot_noise.INPUTS):
            name = plot_noise.term_name(term, suffix)
            if name != skip:
                lines.append(f"{name} = {index + 0.5 * offset + 1:.4f}")
    return "\n".join(lines) + "\n"


# run arguments

def test_runs_keep_their_names_and_order(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    runs = plot_model.parse_runs([f"ss={tmp_path / 'b'}", f"tt={tmp_path / 'a'}"])
    assert runs == [("ss", tmp_path / "b"), ("tt", tmp_path / "a")]


@pytest.mark.parametrize("pair", ["tt", "=folder", "tt="])
def test_run_without_name_or_folder_fails(pair):
    with pytest.raises(SimulationError, match="NAME=FOLDER"):
        plot_model.parse_runs([pair])


def test_missing_folder_repeated_name_or_no_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="no folder"):
        plot_model.parse_runs([f"tt={tmp_path / 'absent'}"])
    with pytest.raises(SimulationError, match="twice"):
        plot_model.parse_runs([f"tt={tmp_path}", f"tt={tmp_path}"])
    with pytest.raises(SimulationError, match="no run"):
        plot_model.parse_runs([])


def test_log_figure_missing_names_the_file(tmp_path):
    path = write(tmp_path, "x.log", "a = 1\n")
    with pytest.raises(SimulationError, match="x.log"):
        plot_model.log_figures(path, ["a", "b"])
    with pytest.raises(SimulationError, match="no file"):
        plot_model.log_figures(tmp_path / "absent.log", ["a"])


# transfer and INL

def test_transfer_reads_input_and_count(tmp_path):
    path = write(tmp_path, "transfer.txt", "-1.6e-02 253\n-1.5e-02 253\n-1.4e-02 254\n")
    assert plot_model.read_transfer(path) == ([-0.016, -0.015, -0.014], [253, 253, 254])


@pytest.mark.parametrize("text", ["-1e-3 253\n-2e-3 254\n", "-2e-3 253\n-1e-3 253.5\n", "-2e-3 253 1\n",
                                  "-2e-3 25x\n-1e-3 253\n", "-2e-3 253\n", "-2e-3 253\n-1e-3 nan\n"])
def test_garbled_transfer_fails(tmp_path, text):
    with pytest.raises(SimulationError):
        plot_model.read_transfer(write(tmp_path, "transfer.txt", text))


def test_inl_reads_code_and_value(tmp_path):
    path = write(tmp_path, "inl.txt", "254 -0.88432\n255 0.25\n")
    assert plot_model.read_inl(path) == ([254, 255], [-0.88432, 0.25])


@pytest.mark.parametrize("text", ["255 0.1\n254 0.2\n", "254.5 0.1\n", "254\n", "", "254 inf\n"])
def test_garbled_inl_fails(tmp_path, text):
    with pytest.raises(SimulationError):
        plot_model.read_inl(write(tmp_path, "inl.txt", text))


# noise

def test_spectrum_reads_density(tmp_path):
    frequencies, density = plot_noise.read_spectrum(write(tmp_path, "n.txt", " 1.0 4e-12\n 10.0 4e-13\n"))
    assert list(frequencies) == [1.0, 10.0]
    assert list(density) == [4e-12, 4e-13]


@pytest.mark.parametrize("text", [" 2.0 4e-12\n 10.0 4e-13\n", " 1.0 4e-12\n 1.0 4e-13\n",
                                  " 1.0 0\n 10.0 4e-13\n", " 1.0 4e-12\n", " 1.0 nan?\n 10.0 1e-13\n",
                                  " 1.0 nan\n 10.0 1e-13\n"])
def test_garbled_spectrum_fails(tmp_path, text):
    with pytest.raises(SimulationError):
        plot_noise.read_spectrum(write(tmp_path, "n.txt", text))


def test_window_weights_a_flat_density():
    # a 1 ms window passes 4/pi^2 of the power at 500 Hz and nothing at 1 kHz
    frequencies = [1.0, 1e6]
    density = [1e-14, 1e-14]
    weighted = plot_noise.windowed_density(frequencies, density, [500.0, 1000.0])
    assert weighted[0] == pytest.approx(1e-14 * 4 / math.pi ** 2, rel=1e-6)
    assert weighted[1] < 1e-30


def test_window_density_is_straight_in_log_log():
    # 1/f from 1 to 100 Hz reads 1e-13 at 10 Hz, where the window passes sinc^2(0.01)
    weighted = plot_noise.windowed_density([1.0, 100.0], [1e-12, 1e-14], [10.0])
    assert weighted[0] == pytest.approx(1e-13 * (math.sin(0.01 * math.pi) / (0.01 * math.pi)) ** 2, rel=1e-6)


def test_window_grid_outside_the_spectrum_fails():
    with pytest.raises(SimulationError):
        plot_noise.windowed_density([1.0, 100.0], [1e-12, 1e-14], [0.5, 10.0])


def test_noise_terms_keep_term_and_input_apart(tmp_path):
    terms = plot_noise.noise_terms(write(tmp_path, "command.log", noise_log()))
    assert terms[("Gm stage", "0 V")] == 1.0
    assert terms[("Gm stage", "16 mV")] == 1.5
    assert terms[("kTC resets", "0 V")] == 2.0
    assert terms[("total", "16 mV")] == 5.5


def test_missing_or_garbled_noise_term_fails(tmp_path):
    with pytest.raises(SimulationError, match="noise_16mv_reset_uvrms"):
        plot_noise.noise_terms(write(tmp_path, "command.log", noise_log(skip="noise_16mv_reset_uvrms")))
    garbled = noise_log().replace("noise_uvrms = 5.0000", "noise_uvrms = nan")
    with pytest.raises(SimulationError, match="not a number"):
        plot_noise.noise_terms(write(tmp_path, "command.log", garbled))


# fold

def test_fold_points_rise_in_current(tmp_path):
    text = FOLD_DELAY_LOG.replace("current_low_na = 8.0", "current_low_na = 200.0")
    v_trip, points = plot_fold.fold_points(write(tmp_path, "fold_delay.log", text))
    assert v_trip == 0.5003
    assert points == [(pytest.approx(40e-9), pytest.approx(20.7e-9)), (pytest.approx(136e-9), pytest.approx(18.2e-9)),
                      (pytest.approx(200e-9), pytest.approx(28.8e-9))]


def test_fold_points_missing_or_negative_fail(tmp_path):
    with pytest.raises(SimulationError, match="delay_mid_ns"):
        plot_fold.fold_points(write(tmp_path, "a.log", FOLD_DELAY_LOG.replace("delay_mid_ns", "delay_mid")))
    with pytest.raises(SimulationError, match="not positive"):
        plot_fold.fold_points(write(tmp_path, "b.log", FOLD_DELAY_LOG.replace("= 1.82e+01", "= -1.82e+01")))


def test_integrating_capacitance_in_farad(tmp_path):
    path = write(tmp_path, "fold_0.log", "cap1_total_pf = 4.10181\ncap_total_pf = 4.2\n")
    assert plot_fold.integrating_capacitance(path) == pytest.approx(4.10181e-12)
    with pytest.raises(SimulationError):
        plot_fold.integrating_capacitance(write(tmp_path, "bad.log", "cap_total_pf = 4.2\n"))


def test_fold_loss_and_period_known_answers():
    # 136 nA for 22 ns against 4 pF at 0.5 V is 0.15% of the fold; 8 nA fills it in 250 us
    assert plot_fold.fold_loss(136e-9, 22e-9, 4e-12, 0.5) == pytest.approx(1.496e-3)
    assert plot_fold.fold_period(8e-9, 4e-12, 0.5) == pytest.approx(250e-6)
    assert plot_fold.fold_period(136e-9, 4e-12, 0.5) == pytest.approx(14.706e-6, rel=1e-4)


# residue trip

def test_trip_points_by_level(tmp_path):
    points, fold_trip = plot_trip.trip_points(write(tmp_path, "trip.log", TRIP_LOG))
    assert points == [(0.02, 0.29), (0.10, 0.315), (0.25, 0.321), (0.40, 0.307), (0.48, 0.331)]
    assert fold_trip == 0.3162


def test_trip_spread_in_both_orders():
    assert plot_trip.spread([(0.0, 0.29), (0.5, 0.331)]) == pytest.approx(0.041)
    assert plot_trip.spread([(0.0, 0.331), (0.5, 0.29)]) == pytest.approx(0.041)
    assert plot_trip.spread([(0.0, -0.1), (0.2, 0.3), (0.5, 0.1)]) == pytest.approx(0.4)


def test_trip_missing_level_fails(tmp_path):
    with pytest.raises(SimulationError, match="trip_0p25_mv"):
        plot_trip.trip_points(write(tmp_path, "trip.log", TRIP_LOG.replace("trip_0p25_mv = 3.21e-01\n", "")))


# whole scripts

def test_script_draws_from_a_complete_folder(tmp_path):
    run = tmp_path / "tt"
    run.mkdir()
    write(run, "trip.log", TRIP_LOG)
    plot_trip.main(["--run", f"tt={run}", "--out", str(tmp_path)])
    assert (tmp_path / "trip.png").stat().st_size > 1000


@pytest.mark.parametrize("script", [plot_model, plot_noise, plot_fold, plot_trip])
def test_script_with_a_missing_file_fails_and_draws_nothing(tmp_path, script):
    run = tmp_path / "tt"
    run.mkdir()
    write(run, "fold_delay.log", FOLD_DELAY_LOG)
    write(run, "command.log", noise_log())
    out = tmp_path / "plots"
    with pytest.raises(SystemExit) as stop:
        run_command(lambda: script.main(["--run", f"tt={run}", "--out", str(out)]))
    assert stop.value.code == 1
    assert not out.exists() or not list(out.iterdir())
