# ============================================================================
# test_core_benches.py   iref_core bench figures and checks on a stand-in
# ============================================================================

import math
import re
import tomllib

import pytest

from conftest import ROOT, bench_ratios, run_bench

DC = "core_dc.sp"
TEMP = "core_temp.sp"
LINE = "core_line.sp"
NOISE = "core_noise.sp"
STARTUP = "core_startup.sp"
BENCHES = [DC, TEMP, LINE, NOISE, STARTUP]

# nominal stand-in, with unequal outputs so that a swap shows, and small
# slopes in temperature so that the sign of each TC is defined
CORE = {
    "n_i0": 104e-9, "n_tc": 1e-4, "n_line": 0.0, "n_noise": 3e-12, "n_start": 20e-6,
    "p_i0": 97e-9, "p_tc": -1e-4, "p_line": 0.0, "p_noise": 2e-12, "p_start": 20e-6,
    "sup_i": 300e-9, "a_su_i": 2e-9, "b_su_i": 3e-9, "tran_dev": 0.0,
    "ex1_t": 0.0, "ex1_w": 0.0, "ex1_h": 0.0, "ex2_t": 0.0, "ex2_w": 0.0, "ex2_h": 0.0,
    "a_n": 1.4, "a_n_tc": 0.0, "a_n_end": 1.4, "a_g5": 1.0, "a_g5_tc": 0.0, "a_g5_end": 1.0, "a_ratio": 5.0,
    "b_n": 1.4, "b_n_tc": 0.0, "b_n_end": 1.4, "b_g5": 1.0, "b_g5_tc": 0.0, "b_g5_end": 1.0, "b_ratio": 8.0,
}

# the figures of each bench, and the gates that void all of them
FIGURES = {
    DC: ["iout_n_na", "iout_p_na", "isupply_ua", "startup_a_na", "startup_b_na", "startup_na"],
    TEMP: ["tc_n_ppm", "tc_p_ppm"],
    LINE: ["line_n_pct_v", "line_p_pct_v"],
    NOISE: ["inoise_n_na", "inoise_p_na"],
    STARTUP: ["tsettle_n_us", "tsettle_p_us"],
}
LOOP_GATES = {DC: ("gate_a", "gate_b"), TEMP: ("gate_a", "gate_b"), LINE: ("gate_a_v", "gate_b_v"),
              NOISE: ("gate_a", "gate_b"), STARTUP: ("gate_a", "gate_b")}


def core_run(tmp_path, bench, temp=27, cells=("standin_iref_core",), deck_text=None, **overrides):
    """Run a core bench on the stand-in at temp, as signoff's .temp sets it."""
    lines = (deck_text or (ROOT / "benches" / bench).read_text()).splitlines()
    if temp is not None:
        lines.insert(1, f".temp {temp}")
    return run_bench(tmp_path, bench, cells=cells, deck_text="\n".join(lines), **dict(CORE, **overrides))


def refused(run, measure):
    return run.status == 0 and re.search(rf"^\s*meas (dc|tran) {measure} .* failed!$", run.log, re.M)


def holds(run, bench, loop):
    """True when the loop's gate passed and every figure printed, False when
    the gate refused the loop and voided every figure."""
    gate = LOOP_GATES[bench][loop == "b"]
    printed = [name in run.figures for name in FIGURES[bench]]
    if all(printed):
        assert run.clean and not refused(run, gate), run.log
        return True
    assert not any(printed) and refused(run, gate), run.log
    return False


# ----------------------------------------------------------------------------
# Figures against hand calculation
# ----------------------------------------------------------------------------

# the corner's temperature is reached from 27 C in both directions
@pytest.mark.parametrize("temp", [27, -20, 80])
def test_dc_figures_match_hand_calculation(tmp_path, temp):
    run = core_run(tmp_path, DC, temp=temp, n_tc=2e-3, p_tc=-1e-3)
    assert run.clean, run.log
    figures = run.figures
    n = 104.0 * (1 + 2e-3 * (temp - 27))
    p = 97.0 * (1 - 1e-3 * (temp - 27))
    assert figures["iout_n_na"] == pytest.approx(n, rel=1e-4)
    assert figures["iout_p_na"] == pytest.approx(p, rel=1e-4)
    # VDD feeds sup_i, IREFP and both pull-ups, IREFN does not reach it
    assert figures["isupply_ua"] == pytest.approx((300.0 + p + 2.0 + 3.0) * 1e-3, rel=1e-4)
    assert figures["startup_a_na"] == pytest.approx(2.0, rel=1e-4)
    assert figures["startup_b_na"] == pytest.approx(3.0, rel=1e-4)
    assert figures["startup_na"] == pytest.approx(5.0, rel=1e-4)


@pytest.mark.parametrize("tc_n, tc_p", [(2e-3, -1e-3), (-1e-3, 2e-3)])
def test_temp_figures_match_hand_calculation(tmp_path, tc_n, tc_p):
    # linear in T: the box TC is the slope itself, signed by it
    run = core_run(tmp_path, TEMP, n_tc=tc_n, p_tc=tc_p)
    assert run.clean, run.log
    assert run.figures["tc_n_ppm"] == pytest.approx(tc_n * 1e6, rel=1e-3)
    assert run.figures["tc_p_ppm"] == pytest.approx(tc_p * 1e6, rel=1e-3)


@pytest.mark.parametrize("line_n, line_p", [(0.004, -0.002), (-0.002, 0.004)])
def test_line_figures_match_hand_calculation(tmp_path, line_n, line_p):
    # linear in VDD: (max - min) / (I at 3.3 V x 0.6 V) is the slope's size
    run = core_run(tmp_path, LINE, n_line=line_n, p_line=line_p)
    assert run.clean, run.log
    assert run.figures["line_n_pct_v"] == pytest.approx(abs(line_n) * 100, rel=1e-3)
    assert run.figures["line_p_pct_v"] == pytest.approx(abs(line_p) * 100, rel=1e-3)


@pytest.mark.parametrize("noise_n, noise_p", [(3e-12, 2e-12), (2e-12, 3e-12)])
def test_noise_figures_match_hand_calculation(tmp_path, noise_n, noise_p):
    # white noise: density x sqrt(100 kHz - 10 Hz)
    run = core_run(tmp_path, NOISE, n_noise=noise_n, p_noise=noise_p)
    assert run.clean, run.log
    band = math.sqrt(100e3 - 10)
    assert run.figures["inoise_n_na"] == pytest.approx(noise_n * band * 1e9, rel=1e-3)
    assert run.figures["inoise_p_na"] == pytest.approx(noise_p * band * 1e9, rel=1e-3)


# the transient steps at most 1 us, and meas interpolates between steps
@pytest.mark.parametrize("start_n, start_p", [(100e-6, 300e-6), (300e-6, 100e-6)])
def test_startup_figures_match_hand_calculation(tmp_path, start_n, start_p):
    run = core_run(tmp_path, STARTUP, n_start=start_n, p_start=start_p)
    assert run.clean, run.log
    assert run.figures["tsettle_n_us"] == pytest.approx(start_n * 1e6, abs=1.5)
    assert run.figures["tsettle_p_us"] == pytest.approx(start_p * 1e6, abs=1.5)


def test_startup_late_start(tmp_path):
    run = core_run(tmp_path, STARTUP, n_start=900e-6, p_start=1.2e-3)
    assert run.clean, run.log
    assert run.figures["tsettle_n_us"] == pytest.approx(900.0, abs=1.5)
    assert run.figures["tsettle_p_us"] == pytest.approx(1200.0, abs=1.5)


# two excursions of 5 %, the later one sets the time whichever is longer
@pytest.mark.parametrize("first_w, second_w", [(50e-6, 10e-6), (10e-6, 50e-6)])
def test_startup_takes_the_last_excursion(tmp_path, first_w, second_w):
    run = core_run(tmp_path, STARTUP, ex1_t=400e-6, ex1_w=first_w, ex1_h=0.05,
                   ex2_t=700e-6, ex2_w=second_w, ex2_h=-0.05)
    assert run.clean, run.log
    for output in ("n", "p"):
        assert run.figures[f"tsettle_{output}_us"] == pytest.approx(700.0 + second_w * 1e6, abs=1.5)


# an excursion that ends 10 us before the last 50 us leaves the final value
# alone, so it sets the time and the operating point still agrees
def test_startup_final_value_is_the_mean_of_the_last_50_us(tmp_path):
    run = core_run(tmp_path, STARTUP, ex1_t=1.2e-3, ex1_w=0.24e-3, ex1_h=0.05)
    assert run.clean, run.log
    assert run.figures["tsettle_n_us"] == pytest.approx(1440.0, abs=1.5)
    assert run.figures["tsettle_p_us"] == pytest.approx(1440.0, abs=1.5)


# an excursion just inside the 1 % band is not counted, one just past it is
@pytest.mark.parametrize("height, expected_us", [(0.0099, 20.0), (0.0101, 510.0),
                                                 (-0.0099, 20.0), (-0.0101, 510.0)])
def test_startup_band_edge(tmp_path, height, expected_us):
    run = core_run(tmp_path, STARTUP, ex1_t=500e-6, ex1_w=10e-6, ex1_h=height)
    assert run.clean, run.log
    assert run.figures["tsettle_n_us"] == pytest.approx(expected_us, abs=1.5)
    assert run.figures["tsettle_p_us"] == pytest.approx(expected_us, abs=1.5)


# ----------------------------------------------------------------------------
# Working window of each loop, a case on each side of every limit
# ----------------------------------------------------------------------------

WINDOW_N = [(0.99, False), (1.01, True), (1.99, True), (2.01, False)]


# dc, noise and startup judge the loops at the corner's own temperature
@pytest.mark.parametrize("bench, temp", [(DC, 27), (DC, -20), (TEMP, 27), (LINE, 27), (NOISE, 27),
                                         (NOISE, -20), (STARTUP, 27), (STARTUP, 80)])
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("n, expected", WINDOW_N)
def test_vds5_window(tmp_path, bench, temp, loop, n, expected):
    run = core_run(tmp_path, bench, temp=temp, **{f"{loop}_n": n, f"{loop}_n_end": n})
    assert holds(run, bench, loop) == expected


# the temperature sweep must hold the window at both of its ends
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("end", [-20.0, 80.0])
@pytest.mark.parametrize("n, expected", WINDOW_N)
def test_temp_window_at_each_end(tmp_path, loop, end, n, expected):
    slope = 0.005 if (n > 1.5) == (end > 27) else -0.005
    run = core_run(tmp_path, TEMP, **{f"{loop}_n": n - slope * (end - 27), f"{loop}_n_tc": slope})
    assert holds(run, TEMP, loop) == expected


# temp, dc, noise and startup hold VDD at 3.3 V, line's lowest supply is 3.0 V
@pytest.mark.parametrize("bench, vdd", [(DC, 3.3), (TEMP, 3.3), (LINE, 3.0), (NOISE, 3.3), (STARTUP, 3.3)])
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("headroom, expected", [(0.99, False), (1.01, True)])
def test_m6_headroom(tmp_path, bench, vdd, loop, headroom, expected):
    run = core_run(tmp_path, bench, **{f"{loop}_g5": vdd - headroom, f"{loop}_g5_end": vdd - headroom})
    assert holds(run, bench, loop) == expected


# the temperature sweep must hold the headroom at both of its ends
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("end", [-20.0, 80.0])
@pytest.mark.parametrize("headroom, expected", [(0.99, False), (1.01, True)])
def test_temp_headroom_at_each_end(tmp_path, loop, end, headroom, expected):
    slope = 0.005 if end > 27 else -0.005
    g5 = 3.3 - headroom - slope * (end - 27)
    run = core_run(tmp_path, TEMP, **{f"{loop}_g5": g5, f"{loop}_g5_tc": slope})
    assert holds(run, TEMP, loop) == expected


# ----------------------------------------------------------------------------
# Start-up: the operating point and the end of the transient
# ----------------------------------------------------------------------------

# the window at the end of the transient alone, the operating point holds
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("n, expected", WINDOW_N)
def test_startup_window_at_the_end(tmp_path, loop, n, expected):
    run = core_run(tmp_path, STARTUP, **{f"{loop}_n_end": n})
    assert holds(run, STARTUP, loop) == expected


@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("headroom, expected", [(0.99, False), (1.01, True)])
def test_startup_headroom_at_the_end(tmp_path, loop, headroom, expected):
    run = core_run(tmp_path, STARTUP, **{f"{loop}_g5_end": 3.3 - headroom})
    assert holds(run, STARTUP, loop) == expected


# the window at the operating point alone, the transient ends in it
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("n, expected", WINDOW_N)
def test_startup_window_at_the_operating_point(tmp_path, loop, n, expected):
    run = core_run(tmp_path, STARTUP, **{f"{loop}_n": n})
    assert holds(run, STARTUP, loop) == expected


# a loop that never starts while the other runs, with the outputs settled
# cleanly at about four times their operating value or at it
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("dev", [3.1, 0.0])
def test_startup_refuses_a_dead_loop(tmp_path, loop, dev):
    run = core_run(tmp_path, STARTUP, tran_dev=dev, **{f"{loop}_n_end": 0.0, f"{loop}_g5_end": 0.0})
    assert not holds(run, STARTUP, loop)


@pytest.mark.parametrize("dev, expected", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_startup_final_against_operating_point(tmp_path, dev, expected):
    run = core_run(tmp_path, STARTUP, tran_dev=dev)
    for output in ("n", "p"):
        assert (f"tsettle_{output}_us" in run.figures) == expected, run.log
        assert bool(refused(run, f"gate_{output}")) != expected, run.log


# one output below 50 nA voids its own figure alone, in both orders
@pytest.mark.parametrize("low", ["n", "p"])
@pytest.mark.parametrize("current, expected", [(49.9e-9, False), (50.1e-9, True)])
def test_startup_final_floor(tmp_path, low, current, expected):
    run = core_run(tmp_path, STARTUP, **{f"{low}_i0": current})
    other = "p" if low == "n" else "n"
    assert (f"tsettle_{low}_us" in run.figures) == expected, run.log
    assert bool(refused(run, f"gate_{low}")) != expected, run.log
    assert f"tsettle_{other}_us" in run.figures, run.log


# ----------------------------------------------------------------------------
# Each output at half its nominal current or more
# ----------------------------------------------------------------------------

# with the nominal slopes IREFN is lowest at -20 C and IREFP at 80 C
LOWEST = {"n": 1 - 47 * CORE["n_tc"], "p": 1 + 53 * CORE["p_tc"]}
OUTPUT_GATES = {DC: "gate_out", TEMP: "gate_out", LINE: "gate_out_v"}


@pytest.mark.parametrize("bench", [DC, TEMP, LINE])
@pytest.mark.parametrize("low", ["n", "p"])
@pytest.mark.parametrize("floor, expected", [(49.9e-9, False), (50.1e-9, True)])
def test_output_floor(tmp_path, bench, low, floor, expected):
    current = floor / LOWEST[low] if bench == TEMP else floor
    run = core_run(tmp_path, bench, **{f"{low}_i0": current})
    assert [name in run.figures for name in FIGURES[bench]] == [expected] * len(FIGURES[bench]), run.log
    assert bool(refused(run, OUTPUT_GATES[bench])) != expected, run.log


@pytest.mark.parametrize("low", ["n", "p"])
@pytest.mark.parametrize("current, expected", [(49.9e-9, False), (50.1e-9, True)])
def test_noise_branch_floor(tmp_path, low, current, expected):
    run = core_run(tmp_path, NOISE, **{f"{low}_i0": current})
    assert [name in run.figures for name in FIGURES[NOISE]] == [expected, expected], run.log
    assert bool(refused(run, "gate_out")) != expected, run.log


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
def test_missing_cell_fails(tmp_path, bench):
    run = core_run(tmp_path, bench, cells=())
    assert run.status != 0 and not run.figures
    assert "unknown subckt: xdut" in run.log


@pytest.mark.parametrize("bench", BENCHES)
def test_garbled_cell_fails(tmp_path, bench):
    run = core_run(tmp_path, bench, cells=("standin_iref_core_garbled",))
    assert run.status != 0 and not run.figures
    assert "syntax error, in expression" in run.log


# dc, noise and startup read the corner's temperature, which signoff's .temp sets
@pytest.mark.parametrize("bench", [DC, NOISE, STARTUP])
def test_missing_temperature_fails(tmp_path, bench):
    run = core_run(tmp_path, bench, temp=None)
    assert not run.figures
    assert not run.clean


# ----------------------------------------------------------------------------
# Bench constants against the design file
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
def test_bench_ratios_follow_design(bench):
    design = tomllib.loads((ROOT / "design" / "nanobias.toml").read_text())
    ratios = bench_ratios(bench)
    assert set(ratios) == {"a", "b"}
    for letter in ("a", "b"):
        devices = design["cell"][f"bmult_{letter}"]["device"]
        assert ratios[letter] == devices["m2"]["m"] / devices["m1"]["m"]
