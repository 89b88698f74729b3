#!/usr/bin/env python3
"""Model bench: block simulations, model parameters, the model against the transistors."""
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
NCODES = 16
VBATS = ("0v0", "0v6", "1v2")
ENABLE_CODES = (0, 15)
ENABLE_STOP = 80e-6
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


class BenchError(Exception):
    """A simulation or a reading that the bench cannot use."""


# readers

def figures(text):
    """The "name = number" lines of a log; a named line that is not a number is an error."""
    out = {}
    for line in text.splitlines():
        if " = " not in line or line.startswith(("*", "#")):
            continue
        name, value = (s.strip() for s in line.split(" = ", 1))
        if not name or " " in name:
            continue
        try:
            out[name] = float(value.split()[0])
        except (ValueError, IndexError):
            raise BenchError(f"figure {name} is not a number: {value!r}")
        if not math.isfinite(out[name]):
            raise BenchError(f"figure {name} is not finite: {value!r}")
    return out


def need(figs, name):
    if name not in figs:
        raise BenchError(f"figure {name} is missing")
    return figs[name]


def table(path, vectors=1):
    """x and each vector's y of an ngspice wrdata file."""
    try:
        return measure.read_columns(path, vectors)
    except measure.MeasureError as e:
        raise BenchError(str(e))


# measurements

def crossing(xs, ys, level):
    """x at the first crossing of level by y, linearly interpolated."""
    for i in range(1, len(xs)):
        a, b = ys[i - 1] - level, ys[i] - level
        if a == 0:
            return xs[i - 1]
        if a * b < 0 or b == 0:
            return xs[i - 1] + (xs[i] - xs[i - 1]) * a / (a - b)
    raise BenchError(f"the curve never crosses {level:g}")


def slope_at(xs, ys, x0):
    """dy/dx at x0 from the two points that bracket it."""
    for i in range(1, len(xs)):
        lo, hi = sorted((xs[i - 1], xs[i]))
        if lo <= x0 <= hi and xs[i] != xs[i - 1]:
            return (ys[i] - ys[i - 1]) / (xs[i] - xs[i - 1])
    raise BenchError(f"{x0:g} lies outside the curve")


def low_codes(bias):
    """How many codes from code 0 up share code 0's amplifier bias (within 10 %)."""
    if len(bias) != NCODES or not all(b > 0 for b in bias):
        raise BenchError(f"the amplifier's bias is not positive at every code: {bias}")
    n = 0
    while n < NCODES and abs(bias[n] - bias[0]) <= 0.1 * bias[0]:
        n += 1
    return n


def unit_current(currents):
    """DAC unit by least squares through zero: I(n) = (n + 1) x Iu."""
    if len(currents) != NCODES:
        raise BenchError(f"{len(currents)} codes instead of {NCODES}")
    num = sum((n + 1) * i for n, i in enumerate(currents))
    den = sum((n + 1) ** 2 for n in range(NCODES))
    iu = num / den
    if iu <= 0:
        raise BenchError(f"the DAC unit is not positive: {iu:g}")
    return iu


def boost(idet, iout):
    """Boost current (A, pulling the gate down) and the detector current that releases it (A,
    where the boost has fallen to half of its largest value), from the output current against
    the detector current. The boost may take a little while to start."""
    if len(idet) < 3 or len(idet) != len(iout):
        raise BenchError("the boost sweep is empty or uneven")
    pull = [-i for i in iout]
    peak = max(range(len(pull)), key=lambda k: pull[k])
    on, off = pull[peak], pull[-1]
    if not on - off > 0 or peak == len(pull) - 1:
        raise BenchError(f"the detector current never releases the boost: {on:g} A to {off:g} A")
    return on - off, crossing(idet[peak:], pull[peak:], (on + off) / 2.0)


def ramp(path):
    """Detector current and output current over the detector ramp of the boost record: from
    the first sample with a detector current on to the ramp's top, where the record goes on with
    the slew measurement."""
    _, iout, idet = table(path, 2)
    top = max(idet) if idet else 0.0
    on = [k for k, i in enumerate(idet) if 0 < i < 0.999 * top]
    if not on:
        raise BenchError(f"{path}: the detector current never rises")
    return [idet[k] for k in on], [iout[k] for k in on]


def fold_collapse(t, iout, err, t0, islew):
    """Input error (V) at which the amplifier's pull on the gate (-iout) falls through half its
    slew current islew (A) while the error is swept down from t0 (s): there its fold node leaves
    collapse, and below it the amplifier is linear."""
    pts = [(e, -i) for tk, i, e in zip(t, iout, err) if tk >= t0]
    if len(pts) < 3 or not islew > 0:
        raise BenchError("the error sweep is empty or the slew current is not positive")
    es, pull = [e for e, _ in pts], [p for _, p in pts]
    if any(b > a + 1e-6 for a, b in zip(es, es[1:])) or not es[0] > es[-1]:
        raise BenchError("the input error does not fall over the sweep")
    if not pull[0] > 0.5 * islew > pull[-1]:
        raise BenchError(f"the pull never falls through half the slew current: {pull[0]:g} A to "
                         f"{pull[-1]:g} A")
    return crossing(es, pull, 0.5 * islew)


def startup_time(t, pull, t_on, t_set):
    """Time (s) from t_on after which the pull stays above half its value at t_set (s)."""
    pts = [(tk, p) for tk, p in zip(t, pull) if t_on <= tk <= t_set]
    if len(pts) < 3:
        raise BenchError("the start-up record is empty")
    level = pts[-1][1]
    if not level > 0:
        raise BenchError(f"the amplifier never pulls on its output: {level:g} A")
    low = [k for k, (_, p) in enumerate(pts) if p < 0.5 * level]
    if not low:
        return 0.0
    k = low[-1]
    if k + 1 >= len(pts):
        raise BenchError("the pull is still below half at the end of the start-up record")
    (ta, pa), (tb, pb) = pts[k], pts[k + 1]
    return ta + (tb - ta) * (0.5 * level - pa) / (pb - pa) - t_on


def release_delay(t, pull, idet, irel):
    """Time (s) from the detector current's passing irel (A) to the boost's release, where the
    pull falls halfway from its value there to its value at the record's end."""
    if not len(t) == len(pull) == len(idet) or len(t) < 3:
        raise BenchError("the release record is empty or uneven")
    t0 = crossing(t, [i - irel for i in idet], 0.0)
    k0 = next(k for k, tk in enumerate(t) if tk >= t0)
    on, off = pull[k0], pull[-1]
    if not on > off:
        raise BenchError(f"the boost is not released: pull {on:g} A to {off:g} A")
    return crossing(t[k0:], pull[k0:], 0.5 * (on + off)) - t0


def settle_error_pct(model, transistors):
    """Signed error of the model's settle time against the transistors', in %."""
    if not transistors > 0 or not model > 0:
        raise BenchError(f"settle times must be positive: model {model:g}, transistors {transistors:g}")
    return 100.0 * (model - transistors) / transistors


def settle_of(path, stop):
    """Settle time (s) of an enable record that must reach the stop time (s)."""
    t, i, en = table(path, 2)
    try:
        measure.check_reaches(t, stop)
        return measure.settle_and_overshoot(t, i, measure.enable_edge(t, en))[0]
    except measure.MeasureError as e:
        raise BenchError(f"{path}: {e}")


def worst_error_pct(model, transistors):
    """Signed error of the model in %, the largest in size over the paired points."""
    if not model or len(model) != len(transistors):
        raise BenchError("model and transistor points do not pair up")
    errs = []
    for m, t in zip(model, transistors):
        if t <= 0:
            raise BenchError(f"transistor current not positive: {t:g}")
        errs.append(100.0 * (m - t) / t)
    return max(errs, key=abs)


# runs

def spice(name, params, workdir, header, netlist, init=None):
    """Run model/decks/NAME.sp with the corner's header, the netlist and parameters, under the
    start-up file in init (default: the bench's own)."""
    with open(os.path.join(DECKS, name + ".sp")) as f:
        title, body = f.read().split("\n", 1)
    deck = [title, f".include {header}", f".include {netlist}"]
    deck += [f".param {k}={v:.10g}" for k, v in params.items()]
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(deck) + "\n" + body)
    env = dict(os.environ, SPICE_USERINIT_DIR=init or workdir)
    log = os.path.join(workdir, name + ".log")
    with open(log, "w") as f:
        rc = subprocess.run(["ngspice", "-b", path], cwd=workdir, env=env, stdout=f,
                            stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    if rc != 0 or re.search(r"^\s*(error|fatal)\b", text, re.I | re.M):
        raise BenchError(f"ngspice failed on {name} (see {log})")
    return figures(text)


def icarus(top, workdir, plusargs=(), log_name=None):
    src = [os.path.join(ROOT, "model", "charger.sv"), os.path.join(ROOT, "model", top + ".sv")]
    exe = os.path.join(workdir, top + ".vvp")
    log = os.path.join(workdir, (log_name or top) + ".log")
    with open(log, "w") as f:
        rc = subprocess.run(["iverilog", "-g2012", "-I", workdir, "-I", os.path.join(ROOT, "model"),
                             "-o", exe] + src,
                            stdout=f, stderr=subprocess.STDOUT).returncode
        if rc == 0:
            rc = subprocess.run(["vvp", "-n", exe] + list(plusargs), cwd=workdir, stdout=f,
                                stderr=subprocess.STDOUT).returncode
    if rc != 0:
        raise BenchError(f"the model run {top} failed (see {log})")
    return figures(open(log).read())


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vdd18 = float(os.environ["SIGNOFF_VDD18"])
        startup = os.environ["SPICE_USERINIT_DIR"]
    except (KeyError, ValueError) as e:
        sys.exit(f"model_bench.py: the corner's environment is incomplete: {e}")
    if not os.path.isfile(os.path.join(startup, ".spiceinit")):
        sys.exit(f"model_bench.py: no start-up file in {startup}")
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT.format(root=ROOT))
    # Block decks run under the bench's own start-up file: their DC forcing loops need a plain
    # operating point. The whole charger runs under the configuration's, as every bench does.
    sim = lambda name, **p: spice(name, p, workdir, header, netlist)  # noqa: E731
    whole = lambda name, **p: spice(name, p, workdir, header, netlist, init=startup)  # noqa: E731
    try:
        # DAC
        dac = sim("idac")
        iu = unit_current([need(dac, f"iset_c{n}") for n in range(NCODES)])
        bias = [need(dac, f"ibota_c{n}") for n in range(NCODES)]
        ibota, lowcodes = bias[-1], low_codes(bias)
        # resistors
        res = sim("rnet")
        rsense, rset, rrep = need(res, "rsense"), need(res, "rset"), need(res, "rrep")
        vset = NCODES * iu * rset
        ifs = vset / rsense
        # pass: gate voltage and transconductance at full scale, headroom, gate capacitance,
        # replica and detector ratios
        sim("pass_dc", rsense=rsense, rrep=rrep)
        pg, ipg = table(os.path.join(workdir, "pass_pg.dat"))
        pgq = crossing(pg, ipg, ifs)
        gm_eff = -slope_at(pg, ipg, pgq)
        if not 0 < gm_eff * rsense < 1:
            raise BenchError(f"pass transconductance out of range: {gm_eff:g} S")
        gmp = gm_eff / (1.0 - gm_eff * rsense)
        # the same at code 0's current, for the transconductance's power law
        i0 = ifs / NCODES
        gm_eff0 = -slope_at(pg, ipg, crossing(pg, ipg, i0))
        if not 0 < gm_eff0 * rsense < 1 or not gm_eff0 < gm_eff:
            raise BenchError(f"pass transconductance at code 0 out of range: {gm_eff0:g} S")
        gmp0 = gm_eff0 / (1.0 - gm_eff0 * rsense)
        vb, ivb = table(os.path.join(workdir, "pass_head.dat"))
        vhead = vdd - crossing(vb, ivb, ifs)
        pas = sim("pass_ac", rsense=rsense, rrep=rrep, pgq=pgq)
        cpg, nrep, ndet = need(pas, "cpg"), need(pas, "nrep"), need(pas, "ndet")
        # amplifier: small signal at full scale, then its drive of the gate at turn-on
        ota = sim("ota", vset=vset, ibota=ibota, idet=ifs / 1000.0, vq=pgq, cpg=cpg)
        vos, a0, ugf = need(ota, "vos"), 10 ** (need(ota, "a0_db") / 20.0), need(ota, "ugf")
        ugf0 = need(sim("ota", vset=vset, ibota=bias[0], idet=ifs / 1000.0, vq=pgq, cpg=cpg), "ugf")
        pgd, idt = table(os.path.join(workdir, "pass_det.dat"))
        drive = {}
        for name, ib, ugf_b in (("fs", ibota, ugf), ("low", bias[0], ugf0)):
            islew_b = -need(sim("ota_drive", vset=vset / NCODES, ibota=ib, eslew=vset, vq=pgq),
                            "islew")
            ibst_b, irel_b = boost(*ramp(os.path.join(workdir, "ota_boost.dat")))
            sweep = table(os.path.join(workdir, "ota_sweep.dat"), 2)
            esw_b = fold_collapse(*sweep, 60e-6, islew_b)
            vrel_b = vdd - crossing(pgd, idt, irel_b)
            # start-up and release at the turn-on error of the codes it serves; the detector
            # rises as the pass's current does under the boost's and the amplifier's pull
            von = vset if name == "fs" else vset / NCODES
            pull = ibst_b + (islew_b if von >= esw_b else 2 * math.pi * ugf_b * cpg * von)
            gm_rel = -slope_at(pg, ipg, crossing(pg, ipg, ndet * irel_b))
            rdet = gm_rel * pull / cpg / ndet
            sim("ota_turnon", vset=von, ibota=ib, vrel=vrel_b, irel=irel_b, rdet=rdet)
            t, iout, idt_on = table(os.path.join(workdir, "ota_turnon.dat"), 2)
            pull_t = [-i for i in iout]
            tstart_b = startup_time(t, pull_t, 1e-6, 8e-6)
            k9 = next((k for k, tk in enumerate(t) if tk >= 9e-6), len(t))
            trd_b = release_delay(t[k9:], pull_t[k9:], idt_on[k9:], irel_b)
            drive[name] = (islew_b, esw_b, ibst_b, irel_b, vrel_b, tstart_b, trd_b)
        islew, esw, ibst, irel, vrel, tstart, trd = drive["fs"]
        islew0, esw0, ibst0, irel0, vrel0, tstart0, trd0 = drive["low"]
        # guard levels, on the guard bench's ramps
        guard = sim("guard")
        vdd_on, vdd_off = need(guard, "uvlo_release_v"), need(guard, "uvlo_trip_v")
        vdd18_ok = need(guard, "vdd18_trip_v")
        params = dict(VDD=vdd, VDD18=vdd18, IU=iu, RSET=rset, RSENSE=rsense, A0=a0, VOS=vos,
                      UGF=ugf, ISLEW=islew, IBST=ibst, IREL=irel, VREL=vrel, IQ=ifs, GMP=gmp,
                      IQ0=i0, GMP0=gmp0, CPG=cpg, VHEAD=vhead, NREP=nrep, NDET=ndet, VDD_ON=vdd_on,
                      VDD_OFF=vdd_off, VDD18_OK=vdd18_ok, LOWCODES=lowcodes, UGF0=ugf0,
                      ISLEW0=islew0, IBST0=ibst0, IREL0=irel0, VREL0=vrel0, ESW=esw,
                      ESW0=esw0, TSTART=tstart, TSTART0=tstart0, TRD=trd, TRD0=trd0)
        with open(os.path.join(workdir, "params.svh"), "w") as f:
            f.write("// Model parameters, written by tools/model_bench.py from block simulations\n")
            for k, v in params.items():
                kind = "integer" if isinstance(v, int) else "real"
                f.write(f"localparam {kind} P_{k} = {v:.10g};\n")
        # the model, then the transistors at the same corner
        mod = icarus("tb_fullscale", workdir)
        model = [need(mod, f"model_ichg_ma_{v}") * 1e-3 for v in VBATS]
        model0 = need(mod, "model_ichg_ma_code0") * 1e-3
        charge = need(icarus("tb_charge", workdir, ["+curve=charge.dat"]), "charge_min")
        fs = whole("fullscale")
        tran = [need(fs, f"ichg_{v}") for v in VBATS]
        err = worst_error_pct(model, tran)
        err0 = worst_error_pct([model0], [need(fs, "ichg_code0")])
        # enable settling, model and transistors, at codes 0 and 15
        settle = {}
        for code in ENABLE_CODES:
            icarus("tb_enable", workdir, [f"+code={code}", f"+curve=model_enable_c{code}.dat"],
                   log_name=f"tb_enable_c{code}")
            whole("enable", code=code)
            os.replace(os.path.join(workdir, "enable.dat"),
                       os.path.join(workdir, f"enable_c{code}.dat"))
            settle[code] = (settle_of(os.path.join(workdir, f"model_enable_c{code}.dat"), ENABLE_STOP),
                            settle_of(os.path.join(workdir, f"enable_c{code}.dat"), ENABLE_STOP))
    except BenchError as e:
        sys.exit(f"model_bench.py: {e}")
    print(f"iu_ua = {iu * 1e6:.6f}")
    print(f"rset_ratio = {rset / rsense:.6f}")
    print(f"a0_db = {20 * math.log10(a0):.3f}")
    print(f"vos_mv = {vos * 1e3:.6f}")
    print(f"ugf_khz = {ugf * 1e-3:.3f}")
    print(f"low_codes = {lowcodes}")
    print(f"ugf0_khz = {ugf0 * 1e-3:.3f}")
    print(f"ibst0_ua = {ibst0 * 1e6:.3f}")
    print(f"irel0_ua = {irel0 * 1e6:.4f}")
    print(f"islew0_ua = {islew0 * 1e6:.3f}")
    print(f"esw0_mv = {esw0 * 1e3:.3f}")
    print(f"islew_ua = {islew * 1e6:.3f}")
    print(f"esw_mv = {esw * 1e3:.3f}")
    print(f"tstart_us = {tstart * 1e6:.4f}")
    print(f"trd_us = {trd * 1e6:.4f}")
    print(f"tstart0_us = {tstart0 * 1e6:.4f}")
    print(f"trd0_us = {trd0 * 1e6:.4f}")
    print(f"ibst_ua = {ibst * 1e6:.3f}")
    print(f"irel_ua = {irel * 1e6:.4f}")
    print(f"vrel_v = {vrel:.4f}")
    print(f"gmp_ms = {gmp * 1e3:.4f}")
    print(f"gmp0_ms = {gmp0 * 1e3:.4f}")
    print(f"cpg_pf = {cpg * 1e12:.2f}")
    print(f"vhead_v = {vhead:.4f}")
    print(f"nrep = {nrep:.3f}")
    print(f"ndet = {ndet:.3f}")
    print(f"vdd_on_v = {vdd_on:.4f}")
    print(f"vdd_off_v = {vdd_off:.4f}")
    print(f"vdd18_ok_v = {vdd18_ok:.4f}")
    print(f"model_fs_ma = {model[0] * 1e3:.5f}")
    for v, t in zip(VBATS, tran):
        print(f"fs_ma_{v} = {t * 1e3:.5f}")
    print(f"fs_err_pct = {err:.4f}")
    print(f"code0_err_pct = {err0:.4f}")
    for code, (m, t) in settle.items():
        print(f"settle_model_us_c{code} = {m * 1e6:.4f}")
        print(f"settle_tran_us_c{code} = {t * 1e6:.4f}")
        print(f"settle_err_pct = {settle_error_pct(m, t):.4f}")
    print(f"charge_min = {charge:.3f}")


if __name__ == "__main__":
    main()
