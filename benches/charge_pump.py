#!/usr/bin/env python3
# ------------------------------------------------------------------
# charge_pump.py  Pump currents, trim law and PFD timing
# ------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import crossing_times, read_wrdata  # noqa: E402

STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

NOMINAL_CODE = 16
OUT_NOMINAL = 0.6
OUT_SWEEP = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)
BLEED_CODES = (0, NOMINAL_CODE, 31)
REF_PERIOD = 1.0 / 150e6
PHASE_STEP = 100e-12
CYCLES = 6

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
osdi {osdi}/mosvar.osdi
"""


# ------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------

def trim_law(code):
    """Icp in units of Iu for a 5-bit trim code."""
    return (16 + (code & 15)) * (1 + (code >> 4))


def _has_subckt(text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def _includes(header, netlist):
    text = Path(netlist).read_text()
    for block in ("pfd", "cp"):
        if not _has_subckt(text, block):
            raise RuntimeError(f"subcircuit {block} is missing from {netlist}")
    lines = [f".include {header}"]
    if not _has_subckt(text, "sg13g2_dfrbp_1"):
        lines.append(f".include {STDCELLS}")
    lines.append(f".include {netlist}")
    return "\n".join(lines), _has_subckt(text, "bias")


def _supply(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if match:
        return float(match.group(1))
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    raise RuntimeError(f"no supply voltage in {header} or SIGNOFF_VDD")


def _unit_current(with_bias):
    """icp_u from the bias block when it is in the netlist, else an ideal 5 uA source."""
    if not with_bias:
        return "Iunit vdd icp_u 5u\n"
    return """Xbias vdd 0 vdd 0 icp_bias ivco idiv iobuf vmid vvar bias
Vsense icp_bias icp_u 0
XDvco ivco ivco 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=4
XDdiv idiv idiv 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=2
XDobuf iobuf iobuf 0 0 sg13_lv_nmos w=10u l=1u ng=2 m=2
Cvmid vmid 0 1p
Cvvar vvar 0 1p
"""


def _run(workdir, name, deck):
    workdir.mkdir(parents=True, exist_ok=True)
    init = workdir / ".spiceinit"
    if not init.exists():
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        init.write_text(SPICEINIT.format(osdi=osdi))
    (workdir / f"{name}.cir").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=workdir,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (workdir / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lower().startswith("error")]
    if run.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {name}.cir, see {name}.log")
    return log


# ------------------------------------------------------------------
# Static pump figures
# ------------------------------------------------------------------

def _dc_deck(includes, unit_source, points, supply):
    """One .op per point; each point is (label, code, up, dn, bleed, en, vout)."""
    lines = [f"""* charge pump static currents
{includes}

* switch and trim controls
Vup   up    0 0
Vupb  upb   0 {{vdd}}
Vdn   dn    0 0
Vdnb  dnb   0 {{vdd}}
Vt0   t0    0 0
Vt1   t1    0 0
Vt2   t2    0 0
Vt3   t3    0 0
Vt4   t4    0 0
Ven   en    0 {{vdd}}
Vbl   bleed 0 0
Vdd   vdd   0 {{vdd}}
Vout  out   0 {OUT_NOMINAL}
{unit_source}
X1 vdd 0 up upb dn dnb t0 t1 t2 t3 t4 icp_u en bleed out cp

.control
"""]
    for label, code, up, dn, bleed, en, vout in points:
        lines.append(f"* {label}")
        for bit in range(5):
            lines.append(f"alter vt{bit} dc = {((code >> bit) & 1) * supply}")
        lines.append(f"alter vup dc = {up * supply}")
        lines.append(f"alter vupb dc = {(1 - up) * supply}")
        lines.append(f"alter vdn dc = {dn * supply}")
        lines.append(f"alter vdnb dc = {(1 - dn) * supply}")
        lines.append(f"alter vbl dc = {bleed * supply}")
        lines.append(f"alter ven dc = {en * supply}")
        lines.append(f"alter vout dc = {vout}")
        lines.append("op")
        lines.append("let iout = i(vout)")
        lines.append(f'echo "RESULT {label} $&iout"')
        lines.append("let vdump = v(x1.dump) - v(out)")
        lines.append(f'echo "DUMP {label} $&vdump"')
        if "vsense" in unit_source.lower():
            lines.append("let iunit = i(vsense)")
            lines.append(f'echo "UNIT {label} $&iunit"')
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def _parse(log, tag):
    values = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[0] == tag:
            values[parts[1]] = float(parts[2])
    return values


def static_figures(header, netlist, workdir, codes=range(32), sweep=True, name="charge_pump_dc"):
    """Pump currents at the corner of the header.

    Returns a dict with icp_ua (code -> mean of up and down, uA), up_ua, dn_ua,
    mismatch_pct (out voltage -> (up - down) / mean, %), bleed_ua (code -> current
    into out with bleed on, uA; negative means the bleed sinks), leak_na (out
    voltage -> current into out with both switches off, nA), off_na (current into
    out with en low and up on, nA), dump_mv (out voltage -> dump node less out with
    both switches off, mV) and unit_ua (the unit current fed to the pump).
    The current into out is positive for up. With sweep false the output
    sweep and the off point are left out, and so are mismatch_pct, leak_na,
    dump_mv and off_na.
    """
    includes, with_bias = _includes(header, netlist)
    points = []
    for code in codes:
        points.append((f"up_{code}", code, 1, 0, 0, 1, OUT_NOMINAL))
        points.append((f"dn_{code}", code, 0, 1, 0, 1, OUT_NOMINAL))
    for vout in OUT_SWEEP if sweep else ():
        tag = f"{vout:.1f}"
        points.append((f"mup_{tag}", NOMINAL_CODE, 1, 0, 0, 1, vout))
        points.append((f"mdn_{tag}", NOMINAL_CODE, 0, 1, 0, 1, vout))
        points.append((f"leak_{tag}", NOMINAL_CODE, 0, 0, 0, 1, vout))
    for code in BLEED_CODES:
        points.append((f"bleed_{code}", code, 0, 0, 1, 1, OUT_NOMINAL))
    if sweep:
        points.append(("off", NOMINAL_CODE, 1, 0, 1, 0, OUT_NOMINAL))

    deck = _dc_deck(includes, _unit_current(with_bias), points, _supply(header))
    log = _run(Path(workdir), name, deck)
    results = _parse(log, "RESULT")
    missing = [label for label, *_ in points if label not in results]
    if missing:
        raise RuntimeError(f"no result for {missing[:4]} (see {name}.log)")
    garbled = [label for label, *_ in points if not np.isfinite(results[label])]
    if garbled:
        raise RuntimeError(f"no finite result for {garbled[:4]} (see {name}.log)")

    up = {code: results[f"up_{code}"] * 1e6 for code in codes}
    dn = {code: -results[f"dn_{code}"] * 1e6 for code in codes}
    # Every point reads the same unit source, so any measured point gives it.
    units = _parse(log, "UNIT")
    if not units:
        raise RuntimeError(f"no unit current in the DC run (see {name}.log)")
    figures = {
        "icp_ua": {code: 0.5 * (up[code] + dn[code]) for code in codes},
        "up_ua": up,
        "dn_ua": dn,
        "bleed_ua": {code: results[f"bleed_{code}"] * 1e6 for code in BLEED_CODES},
        "unit_ua": float(np.median(list(units.values()))) * 1e6,
    }
    if sweep:
        mismatch = {}
        for vout in OUT_SWEEP:
            tag = f"{vout:.1f}"
            i_up = results[f"mup_{tag}"]
            i_dn = -results[f"mdn_{tag}"]
            mismatch[vout] = (i_up - i_dn) / (0.5 * (i_up + i_dn)) * 100.0
        figures["mismatch_pct"] = mismatch
        figures["leak_na"] = {vout: results[f"leak_{vout:.1f}"] * 1e9 for vout in OUT_SWEEP}
        dump = _parse(log, "DUMP")
        lacking = [vout for vout in OUT_SWEEP if not np.isfinite(dump.get(f"leak_{vout:.1f}", np.nan))]
        if lacking:
            raise RuntimeError(f"no dump node reading at out = {lacking} (see {name}.log)")
        figures["dump_mv"] = {vout: dump[f"leak_{vout:.1f}"] * 1e3 for vout in OUT_SWEEP}
        figures["off_na"] = results["off"] * 1e9
    return figures


def icp_model(header, netlist, workdir):
    """Icp(trim) in amperes and the worst up/down mismatch (fraction) for the loop model."""
    figures = static_figures(header, netlist, workdir)
    icp = {code: value * 1e-6 for code, value in figures["icp_ua"].items()}
    worst = max(figures["mismatch_pct"].values(), key=abs) / 100.0
    return icp, worst


def trim_steps(icp_ua):
    """Relative steps between neighbouring codes in % and whether the law is monotonic."""
    codes = sorted(icp_ua)
    if len(codes) < 2:
        raise ValueError("at least two codes are needed for a step")
    ordered = sorted(codes, key=trim_law)
    steps = []
    for low, high in zip(ordered, ordered[1:]):
        if icp_ua[low] <= 0.0:
            raise ValueError(f"code {low}: Icp {icp_ua[low]} uA is not positive")
        steps.append((icp_ua[high] - icp_ua[low]) / icp_ua[low] * 100.0)
    return steps, all(step > 0.0 for step in steps)


# ------------------------------------------------------------------
# PFD timing and sign
# ------------------------------------------------------------------

def _pfd_deck(includes, unit_source, fb_shift, stop):
    """REF and FB through kit buffers; FB moved by fb_shift (negative leads)."""
    start = 2e-9
    return f"""* phase detector timing with the pump as its load
{includes}

Vdd    vdd  0 {{vdd}}
Vrstn  rstn_s 0 pwl(0 0 1n 0 1.05n {{vdd}})
Xbr    rstn rstn_s vdd 0 sg13g2_buf_1
Vref   ref_s 0 pulse(0 {{vdd}} {start} 60p 60p {REF_PERIOD / 2} {REF_PERIOD})
Vfb    fb_s  0 pulse(0 {{vdd}} {start + fb_shift} 60p 60p {REF_PERIOD / 2} {REF_PERIOD})
Rref   ref_s ref_r 200
Rfb    fb_s  fb_r  200
Xref   ref ref_r vdd 0 sg13g2_buf_2
Xfb    fb  fb_r  vdd 0 sg13g2_buf_2
Ccw_ref ref 0 10f
Ccw_fb  fb  0 10f

X1 vdd 0 ref fb rstn up upb dn dnb sign pfd
Xsign  sign_i sign vdd 0 sg13g2_buf_1
Ccw_up   up   0 10f
Ccw_upb  upb  0 10f
Ccw_dn   dn   0 10f
Ccw_dnb  dnb  0 10f
Ccw_sign sign 0 10f

* pump load at code 16, out held at mid range
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 {{vdd}}
Ven en 0 {{vdd}}
Vbl bleed 0 0
Vout out 0 {OUT_NOMINAL}
{unit_source}
X2 vdd 0 up upb dn dnb t0 t1 t2 t3 t4 icp_u en bleed out cp

.option method=trap
.tran 2p {stop} 0 5p
.control
set wr_vecnames
set wr_singlescale
run
wrdata charge_pump_pfd.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) v(sign)
.endc
.end
"""


def pfd_figures(header, netlist, workdir):
    """Minimum pulse widths at zero phase error and the sign for FB leading and lagging."""
    includes, with_bias = _includes(header, netlist)
    workdir = Path(workdir)
    stop = 2e-9 + CYCLES * REF_PERIOD
    figures = {}
    for case, shift in (("zero", 0.0), ("lead", -PHASE_STEP), ("lag", PHASE_STEP)):
        _run(workdir, f"charge_pump_pfd_{case}",
             _pfd_deck(includes, _unit_current(with_bias), shift, stop))
        time, waves = read_wrdata(workdir / "charge_pump_pfd.txt")
        waves = {name.lower(): wave for name, wave in waves.items()}
        supply = float(np.max(waves["v(ref)"]))
        half = 0.5 * supply
        ref_edges = crossing_times(time, waves["v(ref)"], half, "rise")
        if ref_edges.size < CYCLES - 1:
            raise RuntimeError(f"{case}: {ref_edges.size} REF edges, expected {CYCLES}")
        settled = ref_edges[2:]
        if case == "zero":
            for name in ("up", "dn"):
                rises = crossing_times(time, waves[f"v({name})"], half, "rise")
                falls = crossing_times(time, waves[f"v({name})"], half, "fall")
                widths = [falls[falls > rise][0] - rise for rise in rises
                          if rise > settled[0] and np.any(falls > rise)]
                if not widths:
                    raise RuntimeError(f"no {name} pulse at zero phase error")
                figures[f"{name}_width_ps"] = float(np.mean(widths)) * 1e12
            upb_falls = crossing_times(time, waves["v(upb)"], half, "fall")
            up_rises = crossing_times(time, waves["v(up)"], half, "rise")
            skews = [upb_falls[np.argmin(abs(upb_falls - rise))] - rise
                     for rise in up_rises if rise > settled[0]]
            figures["up_upb_skew_ps"] = float(np.mean(skews)) * 1e12
        else:
            # the logic samples sign at the next REF rising edge
            samples = [float(np.interp(edge - 5e-12, time, waves["v(sign)"])) for edge in settled]
            levels = [1 if value > half else 0 for value in samples]
            steady = all(level == levels[0] for level in levels)
            figures[f"sign_{case}"] = levels[0] if steady else -1
            sign_edges = crossing_times(time, waves["v(sign)"], half, "both")
            if sign_edges.size:
                before = ref_edges[ref_edges < sign_edges[0]]
                if before.size:
                    figures["sign_delay_ps"] = float(sign_edges[0] - before[-1]) * 1e12
    return figures


# ------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------

def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    if not header or not netlist:
        print("charge_pump: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    header = Path(header).resolve()
    netlist = Path(netlist).resolve()

    try:
        static = static_figures(header, netlist, workdir)
        timing = pfd_figures(header, netlist, workdir)
    except (RuntimeError, ValueError) as exc:
        print(f"charge_pump: {exc}", file=sys.stderr)
        return 1

    icp = static["icp_ua"]
    steps, monotonic = trim_steps(icp)
    mismatch = max(static["mismatch_pct"].values(), key=abs)
    leak = max(static["leak_na"].values(), key=abs)
    bleed = static["bleed_ua"][NOMINAL_CODE]

    print(f"unit_ua = {static['unit_ua']:.4f}")
    for code in (0, 15, 16, 31):
        print(f"icp_code{code}_ua = {icp[code]:.3f}")
    print(f"trim_ratio = {icp[31] / icp[0]:.4f}")
    print(f"max_step_pct = {max(steps):.3f}")
    print(f"min_step_pct = {min(steps):.3f}")
    print(f"monotonic = {int(monotonic)}")
    print(f"mismatch_pct = {mismatch:.3f}")
    print(f"bleed_ua = {bleed:.3f}")
    print(f"bleed_pct = {abs(bleed) / icp[NOMINAL_CODE] * 100.0:.3f}")
    print(f"bleed_code0_ua = {static['bleed_ua'][0]:.3f}")
    print(f"bleed_code31_ua = {static['bleed_ua'][31]:.3f}")
    print(f"leak_na = {leak:.4f}")
    print(f"dump_mv = {max(static['dump_mv'].values(), key=abs):.3f}")
    print(f"off_na = {static['off_na']:.4f}")
    print(f"reset_delay_ps = {min(timing['up_width_ps'], timing['dn_width_ps']):.1f}")
    print(f"up_width_ps = {timing['up_width_ps']:.1f}")
    print(f"dn_width_ps = {timing['dn_width_ps']:.1f}")
    print(f"up_upb_skew_ps = {timing['up_upb_skew_ps']:.1f}")
    print(f"sign_lead = {timing['sign_lead']}")
    print(f"sign_lag = {timing['sign_lag']}")
    if "sign_delay_ps" in timing:
        print(f"sign_delay_ps = {timing['sign_delay_ps']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
