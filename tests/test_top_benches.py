# ============================================================================
# test_top_benches.py   iref_top bench figures and checks on a stand-in
# ============================================================================

import math
import re
import tomllib

import pytest

from conftest import ROOT, bench_ratios, printed, run_bench

DC = "dc.sp"
TEMP = "temp.sp"
LINE = "line.sp"
NOISE = "noise.sp"
STARTUP = "startup.sp"
BENCHES = [DC, TEMP, LINE, NOISE, STARTUP]

# stand-in parameter prefixes in port order, ISRC1..4 then ISNK1..4
OUTPUTS = ["src1", "src2", "src3", "src4", "snk1", "snk2", "snk3", "snk4"]
FIRST, LAST = OUTPUTS[0], OUTPUTS[-1]

# the startup bench's ramp, hold at VDD, fall and time at 0 V, us
RAMP_US, HOLD_US, FALL_US, OFF_US = 10, 1000, 10, 20


def supply_times(ramp_us=RAMP_US, off_us=OFF_US):
    """The stand-in's down_t, halfway down the bench's fall, and back_t,
    where the supply starts to return, s."""
    down = ramp_us + HOLD_US
    return {"down_t": (down + FALL_US / 2) * 1e-6, "back_t": (down + FALL_US + off_us) * 1e-6}


# nominal stand-in, with unequal outputs so that a swap or a repeated value
# shows, and small slopes of both signs
CURRENTS = [101e-9, 97e-9, 104e-9, 99e-9, 103e-9, 96e-9, 100e-9, 98e-9]
SLOPES = [1e-4, -2e-4, 3e-4, -4e-4, 5e-4, -6e-4, 7e-4, -8e-4]
TOP = {
    "sup_i": 300e-9, "x_gain": 0.0,
    "ex1_t": 0.0, "ex1_w": 0.0, "ex1_h": 0.0, "ex2_t": 0.0, "ex2_w": 0.0, "ex2_h": 0.0,
    "a_n": 1.4, "a_n_tc": 0.0, "a_n_end": 1.4, "a_g5": 1.0, "a_g5_tc": 0.0, "a_g5_end": 1.0, "a_ratio": 5.0,
    "b_n": 1.4, "b_n_tc": 0.0, "b_n_end": 1.4, "b_g5": 1.0, "b_g5_tc": 0.0, "b_g5_end": 1.0, "b_ratio": 8.0,
    "a_n_restart": 1.4, "a_g5_restart": 1.0, "b_n_restart": 1.4, "b_g5_restart": 1.0,
    **supply_times(),
}
for index, output in enumerate(OUTPUTS):
    TOP |= {f"{output}_i0": CURRENTS[index], f"{output}_tc": SLOPES[index], f"{output}_line": 0.0,
            f"{output}_noise": (2 + index) * 1e-13, f"{output}_start": (20 + index) * 1e-6, f"{output}_dev": 0.0,
            f"{output}_restart": (40 + index) * 1e-6, f"{output}_restart_dev": 0.0}

# the start-up bench prints each figure for the start from 0 V, then for the
# restart, and the stand-in's outputs return this long after back_t
COLD, RESTART = slice(0, 8), slice(8, 16)
RESTARTS_US = [40.0 + index for index in range(8)]

# the figures of each bench, each printed once for every output except the
# supply current and the largest deviation
FIGURES = {
    DC: ["iout_na", "isupply_ua", "branch_dev_pct", "under_floor"] + [f"dev_i{output}_pct" for output in OUTPUTS],
    TEMP: ["tc_ppm"],
    LINE: ["line_pct_v"],
    NOISE: ["inoise_na"],
    STARTUP: ["tsettle_us", "tsettle_ramp_us", "restart_ramp_us"],
}
LOOP_GATES = {DC: ("gate_a", "gate_b"), TEMP: ("gate_a", "gate_b"), LINE: ("gate_a_v", "gate_b_v"),
              NOISE: ("gate_a", "gate_b"), STARTUP: ("gate_a", "gate_b")}
OUTPUT_GATES = {DC: "gate_out", TEMP: "gate_out", LINE: "gate_out_v", NOISE: "gate_out"}


def top_run(tmp_path, bench, temp=27, vdd=3.3, cells=("standin_iref_top",), text=None, **overrides):
    """Run a top bench, or the text given, on the stand-in at temp, as signoff's .temp sets it."""
    lines = (text or (ROOT / "benches" / bench).read_text()).splitlines()
    if temp is not None:
        lines.insert(1, f".temp {temp}")
    return run_bench(tmp_path, bench, vdd=vdd, cells=cells, deck_text="\n".join(lines), **dict(TOP, **overrides))


def refused(run, measure):
    return run.status == 0 and re.search(rf"^\s*meas (dc|tran) {measure} .* failed!$", run.log, re.M)


def complete(run, bench):
    """True when every figure of the bench printed a value, False when none did."""
    values = [value for name in FIGURES[bench] for value in printed(run, name)]
    assert values, run.log
    if all(value is not None for value in values):
        return True
    assert all(value is None for value in values), run.log
    return False


def holds(run, bench, loop):
    """True when the loop's gate passed and every figure printed, False when
    the gate refused the loop and voided every figure."""
    gate = LOOP_GATES[bench][loop == "b"]
    if complete(run, bench):
        assert run.clean and not refused(run, gate), run.log
        return True
    assert refused(run, gate), run.log
    return False


def deviations(currents):
    """Each output against the mean of its kind, in percent."""
    sources, sinks = currents[:4], currents[4:]
    return ([(value / (sum(sources) / 4) - 1) * 100 for value in sources]
            + [(value / (sum(sinks) / 4) - 1) * 100 for value in sinks])


# ----------------------------------------------------------------------------
# Figures against hand calculation
# ----------------------------------------------------------------------------

# the corner's temperature is reached from 27 C in both directions
@pytest.mark.parametrize("temp", [27, -20, 80])
def test_dc_figures_match_hand_calculation(tmp_path, temp):
    run = top_run(tmp_path, DC, temp=temp)
    assert run.clean, run.log
    currents = [current * (1 + slope * (temp - 27)) for current, slope in zip(CURRENTS, SLOPES)]
    assert printed(run, "iout_na") == pytest.approx([current * 1e9 for current in currents], rel=1e-4)

    # VDD feeds sup_i and the four sources, the sinks draw from their loads
    assert printed(run, "isupply_ua") == pytest.approx([(300e-9 + sum(currents[:4])) * 1e6], rel=1e-4)

    expected = deviations(currents)
    for output, deviation in zip(OUTPUTS, expected):
        assert printed(run, f"dev_i{output}_pct") == pytest.approx([deviation], rel=1e-3)
    assert printed(run, "branch_dev_pct") == pytest.approx([max(expected, key=abs)], rel=1e-3)
    assert printed(run, "under_floor") == [0.0]


# the isupply row is held at 3.0 V and 3.6 V as well, through {vdd}
@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_dc_follows_the_supply(tmp_path, vdd):
    lines = {f"{output}_line": 0.01 * (index + 1) for index, output in enumerate(OUTPUTS)}
    run = top_run(tmp_path, DC, vdd=vdd, **lines)
    assert run.clean, run.log
    currents = [current * (1 + 0.01 * (index + 1) * (vdd - 3.3)) for index, current in enumerate(CURRENTS)]
    assert printed(run, "iout_na") == pytest.approx([current * 1e9 for current in currents], rel=1e-4)
    assert printed(run, "isupply_ua") == pytest.approx([(300e-9 + sum(currents[:4])) * 1e6], rel=1e-4)


# the largest deviation at the first and at the last output, of either
# sign, with a smaller one of the other sign at the other end; every other
# output at 100 nA
@pytest.mark.parametrize("first, last, where, sign", [
    (104e-9, 97e-9, 0, 1), (97e-9, 104e-9, 7, 1),
    (96e-9, 103e-9, 0, -1), (103e-9, 96e-9, 7, -1),
])
def test_branch_deviation_takes_the_largest_magnitude(tmp_path, first, last, where, sign):
    currents = [100e-9] * 8
    currents[0], currents[-1] = first, last
    run = top_run(tmp_path, DC, **{f"{output}_i0": current for output, current in zip(OUTPUTS, currents)},
                  **{f"{output}_tc": 0.0 for output in OUTPUTS})
    assert run.clean, run.log
    expected = deviations(currents)
    assert max(expected, key=abs) == expected[where] and math.copysign(1, expected[where]) == sign
    assert abs(expected[where]) > abs(expected[7 - where]) > 2
    assert printed(run, "branch_dev_pct") == pytest.approx([expected[where]], rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_temp_figures_match_hand_calculation(tmp_path, order):
    # linear in T: the box TC is the slope's size, never signed
    slopes = SLOPES[::order]
    run = top_run(tmp_path, TEMP, **{f"{output}_tc": slope for output, slope in zip(OUTPUTS, slopes)})
    assert run.clean, run.log
    assert printed(run, "tc_ppm") == pytest.approx([abs(slope) * 1e6 for slope in slopes], rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_line_figures_match_hand_calculation(tmp_path, order):
    # linear in VDD: (max - min)/(I at 3.3 V x 0.6 V) is the slope's size
    slopes = [10 * slope for slope in SLOPES[::order]]
    run = top_run(tmp_path, LINE, **{f"{output}_line": slope for output, slope in zip(OUTPUTS, slopes)})
    assert run.clean, run.log
    assert printed(run, "line_pct_v") == pytest.approx([abs(slope) * 100 for slope in slopes], rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_noise_figures_match_hand_calculation(tmp_path, order):
    # white noise: density x sqrt(100 kHz - 10 Hz)
    densities = [(2 + index) * 1e-13 for index in range(8)][::order]
    run = top_run(tmp_path, NOISE, **{f"{output}_noise": density for output, density in zip(OUTPUTS, densities)})
    assert run.clean, run.log
    band = math.sqrt(100e3 - 10)
    assert printed(run, "inoise_na") == pytest.approx([density * band * 1e9 for density in densities], rel=1e-3)


# the transient steps at most 1 us, and meas interpolates between steps; the
# restart is counted from the start of the return ramp
@pytest.mark.parametrize("first, last", [(600e-6, 400e-6), (400e-6, 600e-6)])
def test_startup_figures_match_hand_calculation(tmp_path, first, last):
    starts = [(20 + index) * 1e-6 for index in range(8)]
    starts[0], starts[-1] = first, last
    restarts = [(40 + index) * 1e-6 for index in range(8)]
    restarts[0], restarts[-1] = last, first
    run = top_run(tmp_path, STARTUP, **{f"{output}_start": start for output, start in zip(OUTPUTS, starts)},
                  **{f"{output}_restart": start for output, start in zip(OUTPUTS, restarts)})
    assert run.clean, run.log
    expected = [start * 1e6 for start in starts + restarts]
    assert printed(run, "tsettle_us") == pytest.approx(expected, abs=1.5)
    assert printed(run, "tsettle_ramp_us") == pytest.approx([time - 10 for time in expected], abs=1.5)
    assert printed(run, "restart_ramp_us") == pytest.approx([time - 10 for time in expected[RESTART]], abs=1.5)


# signoff's own ramp parameter follows the deck's and so replaces it, and
# the return ramp takes the same time
def test_startup_ramp_parameter(tmp_path):
    text = (ROOT / "benches" / STARTUP).read_text().replace("\n.end\n", "\n.param ramp=100u\n.end\n")
    run = top_run(tmp_path, STARTUP, text=text, src1_start=300e-6, src1_restart=250e-6,
                  **supply_times(ramp_us=100))
    assert run.clean, run.log
    assert printed(run, "tsettle_us")[0] == pytest.approx(300.0, abs=1.5)
    assert printed(run, "tsettle_ramp_us")[0] == pytest.approx(200.0, abs=1.5)
    assert printed(run, "tsettle_us")[8] == pytest.approx(250.0, abs=1.5)
    assert printed(run, "restart_ramp_us")[0] == pytest.approx(150.0, abs=1.5)


# signoff's off parameter moves the return, which the restart is counted from
@pytest.mark.parametrize("off_us", [100, 1000])
def test_startup_off_parameter(tmp_path, off_us):
    text = (ROOT / "benches" / STARTUP).read_text().replace("\n.end\n", f"\n.param off={off_us}u\n.end\n")
    run = top_run(tmp_path, STARTUP, text=text, **supply_times(off_us=off_us))
    assert run.clean, run.log
    assert printed(run, "tsettle_us")[RESTART] == pytest.approx(RESTARTS_US, abs=1.5)


# two excursions of 5 %, the later one sets the time whichever is longer
@pytest.mark.parametrize("first_w, second_w", [(50e-6, 10e-6), (10e-6, 50e-6)])
def test_startup_takes_the_last_excursion(tmp_path, first_w, second_w):
    run = top_run(tmp_path, STARTUP, ex1_t=400e-6, ex1_w=first_w, ex1_h=0.05,
                  ex2_t=700e-6, ex2_w=second_w, ex2_h=-0.05)
    assert run.clean, run.log
    assert printed(run, "tsettle_us")[COLD] == pytest.approx([700.0 + second_w * 1e6] * 8, abs=1.5)
    assert printed(run, "tsettle_us")[RESTART] == pytest.approx(RESTARTS_US, abs=1.5)


# an excursion that ends 10 us before the last 50 us ahead of the fall at
# 1010 us leaves the final value alone, so it sets the time and the
# operating point still agrees
def test_startup_final_value_is_the_mean_of_the_last_50_us(tmp_path):
    run = top_run(tmp_path, STARTUP, ex1_t=0.71e-3, ex1_w=0.24e-3, ex1_h=0.05)
    assert run.clean, run.log
    assert printed(run, "tsettle_us")[COLD] == pytest.approx([950.0] * 8, abs=1.5)


# an excursion just inside the 1 % band is not counted, so each output
# settles at its own start, and one just past it is
@pytest.mark.parametrize("height, counted", [(0.0099, False), (0.0101, True), (-0.0099, False), (-0.0101, True)])
def test_startup_band_edge(tmp_path, height, counted):
    run = top_run(tmp_path, STARTUP, ex1_t=500e-6, ex1_w=10e-6, ex1_h=height)
    assert run.clean, run.log
    expected = [510.0 if counted else 20.0 + index for index in range(8)]
    assert printed(run, "tsettle_us")[COLD] == pytest.approx(expected, abs=1.5)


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
    run = top_run(tmp_path, bench, temp=temp, **{f"{loop}_n": n, f"{loop}_n_end": n})
    assert holds(run, bench, loop) == expected


# the temperature sweep must hold the window at both of its ends
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("end", [-20.0, 80.0])
@pytest.mark.parametrize("n, expected", WINDOW_N)
def test_temp_window_at_each_end(tmp_path, loop, end, n, expected):
    slope = 0.005 if (n > 1.5) == (end > 27) else -0.005
    run = top_run(tmp_path, TEMP, **{f"{loop}_n": n - slope * (end - 27), f"{loop}_n_tc": slope})
    assert holds(run, TEMP, loop) == expected


# temp, dc, noise and startup hold VDD at 3.3 V, line's lowest supply is 3.0 V
@pytest.mark.parametrize("bench, vdd", [(DC, 3.3), (TEMP, 3.3), (LINE, 3.0), (NOISE, 3.3), (STARTUP, 3.3)])
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("headroom, expected", [(0.99, False), (1.01, True)])
def test_m6_headroom(tmp_path, bench, vdd, loop, headroom, expected):
    run = top_run(tmp_path, bench, **{f"{loop}_g5": vdd - headroom, f"{loop}_g5_end": vdd - headroom})
    assert holds(run, bench, loop) == expected


# the temperature sweep must hold the headroom at both of its ends
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("end", [-20.0, 80.0])
@pytest.mark.parametrize("headroom, expected", [(0.99, False), (1.01, True)])
def test_temp_headroom_at_each_end(tmp_path, loop, end, headroom, expected):
    slope = 0.005 if end > 27 else -0.005
    g5 = 3.3 - headroom - slope * (end - 27)
    run = top_run(tmp_path, TEMP, **{f"{loop}_g5": g5, f"{loop}_g5_tc": slope})
    assert holds(run, TEMP, loop) == expected


# ----------------------------------------------------------------------------
# Each output at half its nominal current or more
# ----------------------------------------------------------------------------

# the low output has no slope, so its floor holds over every sweep
@pytest.mark.parametrize("bench", [TEMP, LINE, NOISE])
@pytest.mark.parametrize("low", [FIRST, LAST])
@pytest.mark.parametrize("current, expected", [(49.9e-9, False), (50.1e-9, True)])
def test_output_floor(tmp_path, bench, low, current, expected):
    run = top_run(tmp_path, bench, **{f"{low}_i0": current, f"{low}_tc": 0.0})
    assert complete(run, bench) == expected
    assert bool(refused(run, OUTPUT_GATES[bench])) != expected, run.log


# dc keeps the deviations of a die under the floor and leaves out only its
# output and supply figures
@pytest.mark.parametrize("low", [FIRST, LAST])
@pytest.mark.parametrize("current, expected", [(49.9e-9, False), (50.1e-9, True)])
def test_dc_output_floor(tmp_path, low, current, expected):
    run = top_run(tmp_path, DC, **{f"{low}_i0": current, f"{low}_tc": 0.0})
    assert run.status == 0, run.log
    currents = [current if output == low else value for output, value in zip(OUTPUTS, CURRENTS)]
    expected_deviations = deviations(currents)
    for output, deviation in zip(OUTPUTS, expected_deviations):
        assert printed(run, f"dev_i{output}_pct") == pytest.approx([deviation], rel=1e-3)
    assert printed(run, "branch_dev_pct") == pytest.approx([max(expected_deviations, key=abs)], rel=1e-3)
    assert printed(run, "under_floor") == [0.0 if expected else 1.0]
    assert len(printed(run, "iout_na")) == (8 if expected else 0)
    assert len(printed(run, "isupply_ua")) == (1 if expected else 0)
    assert bool(refused(run, "gate_out")) != expected, run.log
    assert not refused(run, "gate_live"), run.log


# a die with an output at zero does not run, so every figure is void
@pytest.mark.parametrize("low", [FIRST, LAST])
@pytest.mark.parametrize("current, expected", [(0.9e-9, False), (1.1e-9, True)])
def test_dc_live_floor(tmp_path, low, current, expected):
    run = top_run(tmp_path, DC, **{f"{low}_i0": current, f"{low}_tc": 0.0})
    assert run.status == 0, run.log
    assert bool(refused(run, "gate_live")) != expected, run.log
    assert printed(run, "iout_na") == []
    if expected:
        assert printed(run, "under_floor") == [1.0]
        assert len(printed(run, "branch_dev_pct")) == 1
    else:
        assert all(value is None for name in FIGURES[DC] for value in printed(run, name)), run.log


# the temperature and supply sweeps judge the floor at their far ends: a
# rising output is lowest at -20 C or 3.0 V, a falling one at 80 C or 3.6 V
LOWEST = {(TEMP, 2e-3): 1 - 47 * 2e-3, (TEMP, -2e-3): 1 - 53 * 2e-3,
          (LINE, 0.1): 1 - 0.3 * 0.1, (LINE, -0.1): 1 - 0.3 * 0.1}


@pytest.mark.parametrize("bench, slope", LOWEST)
@pytest.mark.parametrize("floor, expected", [(49.9e-9, False), (50.1e-9, True)])
def test_output_floor_over_the_sweep(tmp_path, bench, slope, floor, expected):
    setting = "tc" if bench == TEMP else "line"
    run = top_run(tmp_path, bench, **{f"{LAST}_i0": floor / LOWEST[bench, slope], f"{LAST}_tc": 0.0,
                                      f"{LAST}_{setting}": slope})
    assert complete(run, bench) == expected
    assert bool(refused(run, OUTPUT_GATES[bench])) != expected, run.log


def test_noise_refuses_a_dead_branch(tmp_path):
    run = top_run(tmp_path, NOISE, snk2_i0=0.0)
    assert printed(run, "inoise_na") == [None] * 8, run.log
    assert refused(run, "gate_out"), run.log


# ----------------------------------------------------------------------------
# Start-up: the operating point and the end of the transient
# ----------------------------------------------------------------------------

# the window at the end of either start alone, the operating point holds
@pytest.mark.parametrize("start", ["end", "restart"])
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("n, expected", WINDOW_N)
def test_startup_window_at_the_end(tmp_path, start, loop, n, expected):
    run = top_run(tmp_path, STARTUP, **{f"{loop}_n_{start}": n})
    assert holds(run, STARTUP, loop) == expected


@pytest.mark.parametrize("start", ["end", "restart"])
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("headroom, expected", [(0.99, False), (1.01, True)])
def test_startup_headroom_at_the_end(tmp_path, start, loop, headroom, expected):
    run = top_run(tmp_path, STARTUP, **{f"{loop}_g5_{start}": 3.3 - headroom})
    assert holds(run, STARTUP, loop) == expected


# the window at the operating point alone, the transient ends in it
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("n, expected", WINDOW_N)
def test_startup_window_at_the_operating_point(tmp_path, loop, n, expected):
    run = top_run(tmp_path, STARTUP, **{f"{loop}_n": n})
    assert holds(run, STARTUP, loop) == expected


# x carries a nodeset of 1.654 V and decays through 100 us: had it reached
# the transient, every output would stay 1 % off until about 510 us
def test_startup_starts_from_zero(tmp_path):
    run = top_run(tmp_path, STARTUP, x_gain=1.0)
    assert run.clean, run.log
    assert printed(run, "tsettle_us")[COLD] == pytest.approx([20.0 + index for index in range(8)], abs=1.5)


# every nodeset is scaled by guess, which is 0 from the transient on
def test_startup_clears_every_nodeset():
    text = (ROOT / "benches" / STARTUP).read_text()
    values = re.findall(r"v\(\S+?\)=(\S+)", "\n".join(re.findall(r"(?m)^\.nodeset (.*)$", text)))
    assert values and all(value == "0" or value.startswith("{guess*") for value in values)
    assert re.search(r"(?m)^alterparam guess = 0\nreset\n(alter .*\n)*tran ", text)


# a design that never starts settles at once to zero
def test_startup_refuses_a_design_at_zero(tmp_path):
    run = top_run(tmp_path, STARTUP, **{f"{output}_start": 2e-3 for output in OUTPUTS},
                  a_n_end=0.0, a_g5_end=0.0, b_n_end=0.0, b_g5_end=0.0)
    assert not complete(run, STARTUP)
    for output in OUTPUTS:
        assert refused(run, f"gate_i{output}"), run.log


# a loop that never starts while the other runs, with the outputs settled
# cleanly at about four times their operating value or at it
@pytest.mark.parametrize("loop", ["a", "b"])
@pytest.mark.parametrize("dev", [3.1, 0.0])
def test_startup_refuses_a_dead_loop(tmp_path, loop, dev):
    run = top_run(tmp_path, STARTUP, **{f"{output}_dev": dev for output in OUTPUTS},
                  **{f"{loop}_n_end": 0.0, f"{loop}_g5_end": 0.0})
    assert not holds(run, STARTUP, loop)


def voids_one_output(run, output, expected):
    """True when the output's figures of both starts printed and no other
    output's were voided; expected False wants the output's own voided."""
    index = OUTPUTS.index(output)
    for name in FIGURES[STARTUP]:
        values = printed(run, name)
        own = [index, index + 8] if len(values) == 16 else [index]
        assert all((values[position] is not None) == expected for position in own), run.log
        assert all(value is not None for position, value in enumerate(values) if position not in own), run.log
    assert bool(refused(run, f"gate_i{output}")) != expected, run.log


# one output off its operating point at the end of either start voids its
# own figures alone
@pytest.mark.parametrize("setting", ["dev", "restart_dev"])
@pytest.mark.parametrize("output", [FIRST, LAST])
@pytest.mark.parametrize("dev, expected", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_startup_final_against_operating_point(tmp_path, setting, output, dev, expected):
    run = top_run(tmp_path, STARTUP, **{f"{output}_{setting}": dev})
    voids_one_output(run, output, expected)


# one output below 50 nA voids its own figures alone
@pytest.mark.parametrize("output", [FIRST, LAST])
@pytest.mark.parametrize("current, expected", [(49.9e-9, False), (50.1e-9, True)])
def test_startup_final_floor(tmp_path, output, current, expected):
    run = top_run(tmp_path, STARTUP, **{f"{output}_i0": current})
    voids_one_output(run, output, expected)


# the floor at the end of the restart alone, 0.5 % under an operating point
# just over 50 nA
@pytest.mark.parametrize("output", [FIRST, LAST])
@pytest.mark.parametrize("current, expected", [(50.2e-9, False), (50.3e-9, True)])
def test_startup_restart_floor(tmp_path, output, current, expected):
    run = top_run(tmp_path, STARTUP, **{f"{output}_i0": current, f"{output}_restart_dev": -0.005})
    voids_one_output(run, output, expected)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", BENCHES)
def test_missing_cell_fails(tmp_path, bench):
    run = top_run(tmp_path, bench, cells=())
    assert run.status != 0 and not run.figures
    assert "unknown subckt: xdut" in run.log


@pytest.mark.parametrize("bench", BENCHES)
def test_garbled_cell_fails(tmp_path, bench):
    run = top_run(tmp_path, bench, cells=("standin_iref_top_garbled",))
    assert run.status != 0 and not run.figures
    assert "syntax error, in expression" in run.log


# dc, noise and startup read the corner's temperature, which signoff's .temp sets
@pytest.mark.parametrize("bench", [DC, NOISE, STARTUP])
def test_missing_temperature_fails(tmp_path, bench):
    run = top_run(tmp_path, bench, temp=None)
    assert not run.clean
    assert not any(value is not None for name in FIGURES[bench] for value in printed(run, name)), run.log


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
