"""Tests of tools/model_bench.py's readers and measurements."""
import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import model_bench as mb  # noqa: E402

CASES = os.path.join(HERE, "cases")


# readers

def test_figures_reads_named_numbers():
    f = mb.figures("Circuit: model: error amplifier\nvos = -1.2E-05\na0_db               =  1.06e+02\n")
    assert f == {"vos": -1.2e-05, "a0_db": 106.0}


def test_figures_garbled_value_fails():
    with pytest.raises(mb.BenchError):
        mb.figures("vos = nan\n")
    with pytest.raises(mb.BenchError):
        mb.figures("ugf = failed\n")


def test_need_missing_fails():
    with pytest.raises(mb.BenchError):
        mb.need({"vos": 0.0}, "ugf")


def test_table_known_and_bad():
    x, y = mb.table(os.path.join(CASES, "model_pass_pg.dat"))
    assert x == [3.0, 2.0, 1.0, 0.0] and y[2] == 0.015
    with pytest.raises(mb.BenchError):
        mb.table(os.path.join(CASES, "model_pass_garbled.dat"))
    with pytest.raises(mb.BenchError):
        mb.table(os.path.join(CASES, "no_such_file.dat"))


# measurements

def test_crossing_and_slope_on_a_known_curve():
    x, y = mb.table(os.path.join(CASES, "model_pass_pg.dat"))
    # 10 mA lies halfway between 2 V (5 mA) and 1 V (15 mA)
    assert mb.crossing(x, y, 10e-3) == pytest.approx(1.5)
    assert mb.slope_at(x, y, 1.5) == pytest.approx(-10e-3)
    assert mb.slope_at(x, y, 2.5) == pytest.approx(-5e-3)


def test_crossing_rising_and_falling_and_none():
    assert mb.crossing([0, 1, 2], [0, 2, 4], 1.0) == pytest.approx(0.5)
    assert mb.crossing([0, 1, 2], [4, 2, 0], 1.0) == pytest.approx(1.5)
    with pytest.raises(mb.BenchError):
        mb.crossing([0, 1, 2], [0, 1, 2], 5.0)
    with pytest.raises(mb.BenchError):
        mb.slope_at([0, 1, 2], [0, 1, 2], 3.0)


def test_unit_current_known_and_scaled():
    iu = 2.5e-6
    assert mb.unit_current([(n + 1) * iu for n in range(16)]) == pytest.approx(iu)
    # one unit short at every code reads low, not by a factor of two
    short = [n * iu for n in range(16)]
    assert 0.85 * iu < mb.unit_current(short) < 0.95 * iu
    with pytest.raises(mb.BenchError):
        mb.unit_current([iu] * 15)
    with pytest.raises(mb.BenchError):
        mb.unit_current([-(n + 1) * iu for n in range(16)])


def test_worst_error_picks_largest_either_order_and_keeps_sign():
    t = [10e-3, 10e-3, 10e-3]
    assert mb.worst_error_pct([10.1e-3, 9.8e-3, 10e-3], t) == pytest.approx(-2.0)
    assert mb.worst_error_pct([9.8e-3, 10.1e-3, 10e-3], t) == pytest.approx(-2.0)
    assert mb.worst_error_pct([10.3e-3, 9.9e-3, 10e-3], t) == pytest.approx(3.0)
    assert mb.worst_error_pct([9.9e-3, 10.3e-3, 10e-3], t) == pytest.approx(3.0)


def test_worst_error_bad_input_fails():
    with pytest.raises(mb.BenchError):
        mb.worst_error_pct([], [])
    with pytest.raises(mb.BenchError):
        mb.worst_error_pct([1e-3, 1e-3], [1e-3])
    with pytest.raises(mb.BenchError):
        mb.worst_error_pct([1e-3], [0.0])


def test_boost_current_and_release_level():
    idet = [k * 1e-8 for k in range(50)]
    # 100 uA pulled from the gate below 0.2 uA, none above 0.3 uA, linear between
    pull = [100e-6 if x <= 0.2e-6 else 0.0 if x >= 0.3e-6 else 100e-6 * (0.3e-6 - x) / 0.1e-6
            for x in idet]
    ibst, irel = mb.boost(idet, [-p for p in pull])
    assert ibst == pytest.approx(100e-6)
    assert irel == pytest.approx(0.25e-6)
    # the amplifier's own output current drops out
    ibst, irel = mb.boost(idet, [-p + 2e-6 for p in pull])
    assert ibst == pytest.approx(100e-6) and irel == pytest.approx(0.25e-6)
    # a boost that starts slowly is read from its peak
    slow = [p * min(1.0, x / 0.05e-6) for p, x in zip(pull, idet)]
    ibst, irel = mb.boost(idet, [-p for p in slow])
    assert ibst == pytest.approx(100e-6) and irel == pytest.approx(0.25e-6)
    # a boost that pushes the wrong way, or never releases, fails
    with pytest.raises(mb.BenchError):
        mb.boost(idet, pull)
    with pytest.raises(mb.BenchError):
        mb.boost(idet, [-50e-6] * len(idet))
    with pytest.raises(mb.BenchError):
        mb.boost([0.0], [0.0])


def test_settle_error_sign_and_bad_input():
    assert mb.settle_error_pct(13e-6, 10e-6) == pytest.approx(30.0)
    assert mb.settle_error_pct(10e-6, 13e-6) == pytest.approx(-23.0769, rel=1e-4)
    with pytest.raises(mb.BenchError):
        mb.settle_error_pct(10e-6, 0.0)


def test_settle_of_a_known_record_and_a_short_one(tmp_path):
    # enable at 10 us; the current rises linearly to 1 mA at 20 us and holds to 80 us
    rows = []
    for k in range(801):
        t = k * 0.1e-6
        i = 0.0 if t < 10e-6 else min(1.0, (t - 10e-6) / 10e-6) * 1e-3
        rows.append(f"{t:.6e} {i:.6e} {t:.6e} {1.8 if t >= 10e-6 else 0.0}")
    full = tmp_path / "full.dat"
    full.write_text("\n".join(rows) + "\n")
    # within 1 % from 99 % of the ramp: 9.9 us after the edge, to the record's step
    assert mb.settle_of(str(full), 80e-6) == pytest.approx(9.9e-6, abs=0.15e-6)
    short = tmp_path / "short.dat"
    short.write_text("\n".join(rows[:300]) + "\n")
    with pytest.raises(mb.BenchError):
        mb.settle_of(str(short), 80e-6)
    with pytest.raises(mb.BenchError):
        mb.settle_of(str(tmp_path / "none.dat"), 80e-6)


def test_main_without_corner_environment_fails(monkeypatch):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD18",
              "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(k, raising=False)
    with pytest.raises(SystemExit) as e:
        mb.main()
    assert e.value.code != 0


# the model

DESIGN = dict(VDD=3.3, VDD18=1.8, IU=2.5e-6, RSET=6250.0, RSENSE=25.0, A0=1e4, VOS=0.0,
              UGF=100e3, ISLEW=40e-6, IBST=100e-6, IREL=0.1e-6, VREL=1.0, IQ=10e-3, GMP=25e-3,
              IQ0=0.625e-3, GMP0=6.25e-3,
              CPG=100e-12, VHEAD=0.5, NREP=1000.0, NDET=1000.0, VDD_ON=2.46, VDD_OFF=2.19,
              VDD18_OK=1.35, LOWCODES=0, UGF0=100e3, ISLEW0=40e-6, IBST0=100e-6, IREL0=0.1e-6,
              VREL0=1.0, ESW=20e-3, ESW0=20e-3, TSTART=0.0, TRD=0.0, TSTART0=0.0,
              TRD0=0.0)


def model_run(tmp_path, top, plusargs=("+curve=charge.dat",), **over):
    p = dict(DESIGN, **over)
    (tmp_path / "params.svh").write_text("".join(
        f"localparam {'integer' if isinstance(v, int) else 'real'} P_{k} = {v!r};\n"
        for k, v in p.items()))
    return mb.icarus(top, str(tmp_path), list(plusargs))


def test_model_full_scale_and_offset_sign(tmp_path):
    f = model_run(tmp_path, "tb_fullscale")
    assert f["model_ichg_ma_0v0"] == pytest.approx(10.0, rel=1e-3)
    # a positive input error of 2.5 mV takes 1 % off the 250 mV set drop
    f = model_run(tmp_path, "tb_fullscale", VOS=2.5e-3)
    assert f["model_ichg_ma_1v2"] == pytest.approx(9.9, rel=1e-3)


def loop_current_ma(vset, vos=0.0, a0=1e4, gmp=25e-3, iq=10e-3, rsense=25.0):
    """The model's regulated current: the set drop, short by the finite loop gain about IQ."""
    t = a0 * gmp * rsense / (1 + gmp * rsense)
    return 1e3 * (iq + t * (vset - vos) / rsense) / (1 + t)


def test_model_code0_and_offset_on_its_small_drop(tmp_path):
    f = model_run(tmp_path, "tb_fullscale")
    assert f["model_ichg_ma_code0"] == pytest.approx(loop_current_ma(15.625e-3), rel=1e-4)
    assert 0.625 < f["model_ichg_ma_code0"] < 0.63
    # 1.5625 mV of input error is a tenth of code 0's 15.6 mV set drop
    f = model_run(tmp_path, "tb_fullscale", VOS=1.5625e-3)
    assert f["model_ichg_ma_code0"] == pytest.approx(loop_current_ma(15.625e-3, 1.5625e-3), rel=1e-4)
    assert 0.56 < f["model_ichg_ma_code0"] < 0.57


def model_settle(tmp_path, code, **over):
    model_run(tmp_path, "tb_enable", (f"+code={code}", "+curve=en.dat"), **over)
    return mb.settle_of(str(tmp_path / "en.dat"), mb.ENABLE_STOP)


def test_model_enable_dead_time_and_loop(tmp_path):
    # 100 pF slewed 1 V by 100 uA: 1 us before the boost releases at 0.1 mA. With a pass of
    # very high gm the loop's gain k is 1 and code 0 settles from 0.1 mA at 1 / (2 pi UGF).
    final = loop_current_ma(15.625e-3, gmp=1000.0)
    tau = 1 / (2 * math.pi * 100e3)
    want = 1e-6 + tau * math.log((final - 0.1) / (0.01 * final))
    # (a fold that never collapses: no slew limit, and the amplifier adds only its linear
    # 2 pi UGF CPG x 15.6 mV, about 1 uA, to the boost)
    free = dict(GMP=1000.0, GMP0=1000.0, ISLEW=1.0, ISLEW0=1.0, ESW=1e9, ESW0=1e9)
    assert model_settle(tmp_path, 0, **free) == pytest.approx(want, rel=0.02)
    # half the boost current doubles the dead time
    assert model_settle(tmp_path, 0, IBST=50e-6, **free) == pytest.approx(want + 1e-6, rel=0.02)
    # a set voltage past the fold's collapse adds the slew current: 100 + 100 uA halves it
    assert model_settle(tmp_path, 0, GMP=1000.0, GMP0=1000.0, ISLEW=100e-6,
                        ESW=15.625e-3) == pytest.approx(want - 0.5e-6, rel=0.02)
    # the real pass's lower gm at low current slows code 0
    assert model_settle(tmp_path, 0) > 3 * want


def test_model_low_codes_take_their_own_bias(tmp_path):
    # code 0 with its own amplifier figures: twice the UGF settles the loop part twice as fast
    free = dict(GMP=1000.0, GMP0=1000.0, ISLEW=1.0, ISLEW0=1.0, ESW=1e9, ESW0=1e9)
    base = model_settle(tmp_path, 0, **free)
    fast = model_settle(tmp_path, 0, LOWCODES=1, UGF0=200e3, **free)
    assert fast - 1e-6 == pytest.approx((base - 1e-6) / 2, rel=0.03)
    # code 15 is not among them
    assert model_settle(tmp_path, 15, LOWCODES=1, UGF0=200e3) == pytest.approx(
        model_settle(tmp_path, 15), rel=1e-6)


def test_low_codes_counted_from_code_0():
    assert mb.low_codes([20e-6, 20.5e-6] + [10e-6] * 14) == 2
    assert mb.low_codes([10e-6] * 16) == 16
    assert mb.low_codes([10e-6] + [20e-6] * 15) == 1
    with pytest.raises(mb.BenchError):
        mb.low_codes([10e-6] * 15)
    with pytest.raises(mb.BenchError):
        mb.low_codes([0.0] * 16)


def test_model_enable_slews_at_full_scale(tmp_path):
    fast = model_settle(tmp_path, 15, UGF=1e6)
    slow = model_settle(tmp_path, 15, UGF=1e6, ISLEW=10e-6)
    # a quarter of the slew current takes several times longer to reach full scale
    assert slow > 2.5 * fast


def test_model_slews_while_the_fold_is_collapsed(tmp_path):
    # k = 1: the boost and the slew current (140 uA) take 100 pF 1 V in 0.714 us; from 0.1 mA
    # the current then slews at ISLEW / (CPG Rs) = 16 mA/us until the error falls below
    # ESW / Rs = 2 mA, and settles from there at 1 / (2 pi UGF)
    final = loop_current_ma(0.25, gmp=1000.0)
    tau = 1 / (2 * math.pi * 100e3)
    want = (100e-12 / 140e-6 + (final - 2.0 - 0.1) / 16.0 * 1e-6
            + tau * math.log(2.0 / (0.01 * final)))
    hard = dict(GMP=1000.0, GMP0=1000.0, ESW=50e-3)
    assert model_settle(tmp_path, 15, **hard) == pytest.approx(want, rel=0.02)
    # a fold that collapses only at 0.2 V leaves most of the way to the slower linear loop
    assert model_settle(tmp_path, 15, **dict(hard, ESW=0.2)) > 1.2 * want


def test_model_pass_gm_follows_its_power_law(tmp_path):
    # more pass transconductance at code 0's current settles code 0 sooner, code 15 barely moves
    strong = model_settle(tmp_path, 0, GMP0=12.5e-3)
    assert strong < 0.9 * model_settle(tmp_path, 0)
    assert model_settle(tmp_path, 15, GMP0=12.5e-3) == pytest.approx(model_settle(tmp_path, 15),
                                                                     rel=0.1)


def test_fold_collapse_known_and_bad():
    # before 60 us: anything; then the error falls from 0.25 V to 0 and the pull is 64 uA down to
    # 40 mV, linear to zero below: half of it at 20 mV
    t = [k * 1e-6 for k in range(111)]
    err = [0.25 if tk < 60e-6 else 0.25 * (110e-6 - tk) / 50e-6 for tk in t]
    pull = [5e-3 if tk < 60e-6 else 64e-6 * min(1.0, e / 0.04) for tk, e in zip(t, err)]
    iout = [-p for p in pull]
    assert mb.fold_collapse(t, iout, err, 60e-6, 64e-6) == pytest.approx(0.02)
    # the pull's sign flipped, a pull that never falls, a rising error, no slew current: fail
    with pytest.raises(mb.BenchError):
        mb.fold_collapse(t, pull, err, 60e-6, 64e-6)
    with pytest.raises(mb.BenchError):
        mb.fold_collapse(t, [-64e-6] * len(t), err, 60e-6, 64e-6)
    with pytest.raises(mb.BenchError):
        mb.fold_collapse(t, iout, err[::-1], 60e-6, 64e-6)
    with pytest.raises(mb.BenchError):
        mb.fold_collapse(t, iout, err, 60e-6, 0.0)


def test_model_amplifier_start_up_and_release_delay(tmp_path):
    # a pass of constant gm 40 mS: k = 1/2, code 0 settles at 1 / (pi UGF) from its release.
    # 100 pF go 1 V under 100 uA of boost and 2 pi UGF CPG x 15.6 mV (0.98 uA) of amplifier.
    const = dict(GMP=0.04, GMP0=0.04, ESW=1e9, ESW0=1e9)
    final = loop_current_ma(15.625e-3, gmp=0.04)
    tau = 1 / (math.pi * 100e3)
    pull = 100e-6 + 2 * math.pi * 100e3 * 100e-12 * 15.625e-3
    dead = 100e-12 / pull
    want = dead + tau * math.log((final - 0.1) / (0.01 * final))
    assert model_settle(tmp_path, 0, **const) == pytest.approx(want, rel=0.02)
    # the amplifier's start-up adds to the dead time
    assert model_settle(tmp_path, 0, TSTART=0.5e-6, **const) == pytest.approx(want + 0.5e-6,
                                                                              rel=0.02)
    # a release one 10 ns step late: the boost and the amplifier keep pulling, and the current
    # rises by gm / (1 + gm Rs) x pull / CPG x 10 ns (0.2 mA) before regulation starts
    rise = 0.02 * pull / 100e-12 * 10e-9 * 1e3
    late = dead + 10e-9 + tau * math.log((final - 0.1 - rise) / (0.01 * final))
    assert model_settle(tmp_path, 0, TRD=15e-9, **const) == pytest.approx(late, rel=0.02)


def test_startup_time_known_and_bad():
    # enabled at 1 us: an edge's spike, 20 uA, then a rise from 20 to 90 uA over 2-2.5 us
    t = [k * 10e-9 for k in range(1001)]
    def pull_at(tk):
        if tk < 1e-6:
            return 0.0
        if tk < 1.02e-6:
            return 60e-6
        if tk < 2e-6:
            return 20e-6
        return min(90e-6, 20e-6 + 70e-6 * (tk - 2e-6) / 0.5e-6)
    pull = [pull_at(tk) for tk in t]
    # half of 90 uA at 2 + 0.5 x 25 / 70 us
    assert mb.startup_time(t, pull, 1e-6, 8e-6) == pytest.approx(1.0e-6 + 0.5e-6 * 25 / 70,
                                                                 abs=1e-10)
    with pytest.raises(mb.BenchError):
        mb.startup_time(t, [-p for p in pull], 1e-6, 8e-6)
    with pytest.raises(mb.BenchError):
        mb.startup_time(t, pull, 20e-6, 30e-6)


def test_release_delay_known_and_bad():
    # the detector rises at 1 uA/us from 9 us, past 0.1 uA at 9.1 us; the pull falls from 100
    # to 40 uA over 9.3-9.4 us, through 70 uA at 9.35 us
    t = [9e-6 + k * 5e-9 for k in range(401)]
    idet = [(tk - 9e-6) * 1.0 for tk in t]
    pull = [100e-6 if tk < 9.3e-6 else max(40e-6, 100e-6 - 60e-6 * (tk - 9.3e-6) / 0.1e-6)
            for tk in t]
    assert mb.release_delay(t, pull, idet, 0.1e-6) == pytest.approx(0.25e-6, abs=1e-10)
    with pytest.raises(mb.BenchError):
        mb.release_delay(t, [100e-6] * len(t), idet, 0.1e-6)
    with pytest.raises(mb.BenchError):
        mb.release_delay(t, pull, idet, 5e-6)
    with pytest.raises(mb.BenchError):
        mb.release_delay(t, pull[:-1], idet, 0.1e-6)


def test_model_detector_and_replica_ratios(tmp_path):
    f = model_run(tmp_path, "tb_fullscale", NREP=500.0)
    assert f["model_ichg_ma_0v0"] == pytest.approx(10.0, rel=1e-3)


def test_model_dropout_near_the_supply(tmp_path):
    # a supply of 1.5 V is below the lockout: no current
    f = model_run(tmp_path, "tb_fullscale", VDD=1.5)
    assert f["model_ichg_ma_0v0"] == 0.0
    f = model_run(tmp_path, "tb_fullscale", VHEAD=2.5)
    # with 2.5 V of headroom needed, a cell at 1.2 V leaves the pass ~2.1 V: below 9 mA
    assert f["model_ichg_ma_1v2"] < 9.0 < f["model_ichg_ma_0v0"]


def test_model_charge_time(tmp_path):
    # 30 F to 1.2 V at 10 mA is 60 minutes; at 5 mA, 120
    assert model_run(tmp_path, "tb_charge")["charge_min"] == pytest.approx(60.0, abs=0.2)
    assert model_run(tmp_path, "tb_charge", IU=1.25e-6)["charge_min"] == pytest.approx(120.0, abs=0.3)


# the charge curve's reader

def test_charge_curve_reader(tmp_path):
    sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
    import plot_charge as pc
    good = tmp_path / "charge.dat"
    good.write_text("# time_s vcell_v ichg_ma\n" + "".join(
        f"{10 * k:.1f} {k * 0.0033:.6f} 10.0\n" for k in range(20)))
    t, v, i = pc.read_curve(str(good))
    assert t[3] == 30.0 and v[10] == pytest.approx(0.033) and i[0] == 10.0
    bad = tmp_path / "bad.dat"
    bad.write_text("0 0 10\n10 x 10\n")
    with pytest.raises(ValueError):
        pc.read_curve(str(bad))
    with pytest.raises(ValueError):
        pc.read_curve(str(tmp_path / "none.dat"))
