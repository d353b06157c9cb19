# SABIT datasheet plots

import csv
import io
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

USAGE = "usage: plots.py RUNS IMGDIR TOT_CSV DARK_CSV SUPPLY_CSV TIMING_CSV FLOOR_CSV"
VIEWS = (("schematic", "sch", "tab:blue", "--"), ("extracted", "ext", "tab:red", "-"))
DPI = 100
SIZE = (5.6, 3.3)
MAX_BYTES = 150_000
SUPPLY_MAX_BYTES = 45_000
TIMING_MAX_BYTES = 45_000


class PlotError(Exception):
    pass


# run folders: RUNS/BENCH.VIEW/spec/BENCH/typ (signoff sim --out RUNS/BENCH.VIEW)
def run_dir(runs, bench, view):
    d = os.path.join(runs, f"{bench}.{view}", "spec", bench, "typ")
    if not os.path.isdir(d):
        raise PlotError(f"{d}: no run folder (signoff sim {bench} --corner typ)")
    return d


# wrdata file: rows of (scale, value) pairs, one pair per vector
def read_wrdata(path, nvec):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            try:
                v = [float(x) for x in line.split()]
            except ValueError:
                raise PlotError(f"{path}:{n}: not a number: {line.strip()}")
            if len(v) != 2 * nvec or not all(math.isfinite(x) for x in v):
                raise PlotError(f"{path}:{n}: expected {2 * nvec} finite columns")
            rows.append(v)
    if len(rows) < 10:
        raise PlotError(f"{path}: {len(rows)} rows, too few")
    return [[r[0] for r in rows]] + [[r[2 * k + 1] for r in rows] for k in range(nvec)]


# figures that ngspice printed in run.log: "name = value" (print, let) or "name = value at= ..." (meas)
def read_figures(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    figs = {}
    pat = re.compile(r"^([A-Za-z_][A-Za-z_0-9]*)\s*=\s*([-+0-9.eE]+)")
    with open(path) as f:
        for line in f:
            m = pat.match(line.strip())
            if m:
                try:
                    figs[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
    return figs


def figure(d, name):
    figs = read_figures(os.path.join(d, "run.log"))
    if name not in figs:
        raise PlotError(f"{d}/run.log: no figure {name}")
    return figs[name]


# colours: a palette of that many colours in place of full RGB (Pillow, which matplotlib needs), for a
# smaller file
def save(fig, imgdir, name, max_bytes=MAX_BYTES, colours=None):
    path = os.path.join(imgdir, name)
    fig.tight_layout()
    if colours:
        from PIL import Image

        buf = io.BytesIO()
        fig.savefig(buf, dpi=DPI)
        buf.seek(0)
        Image.open(buf).convert("RGB").quantize(colors=colours).save(path, format="PNG", optimize=True)
    else:
        fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size = os.path.getsize(path)
    if size > max_bytes:
        raise PlotError(f"{path}: {size} bytes, over {max_bytes}")
    print(f"{path}: {size} bytes")


def plot_tia(runs, imgdir):
    fig, ax = plt.subplots(figsize=SIZE)
    for view, short, colour, style in VIEWS:
        d = run_dir(runs, "tia", short)
        f, zt = read_wrdata(os.path.join(d, "tia_curve.txt"), 1)
        bw = figure(d, "bw_mhz")
        ax.semilogx([x / 1e6 for x in f], [z / 1e3 for z in zt], style, color=colour,
                    label=f"{view}: -3 dB at {bw:.1f} MHz")
    ax.axvline(100, color="grey", lw=0.8, ls=":")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("|v(pout) / i(SiPM)| (kOhm)")
    ax.set_title("Transimpedance, typ, with the SiPM and bond wires", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    save(fig, imgdir, "sabit_tia.png")


def plot_zin(runs, imgdir):
    fig, ax = plt.subplots(figsize=SIZE)
    for view, short, colour, style in VIEWS:
        d = run_dir(runs, "zin", short)
        f, z = read_wrdata(os.path.join(d, "zin_curve.txt"), 1)
        zmax = figure(d, "zin_max_ohm")
        ax.semilogx([x / 1e6 for x in f], z, style, color=colour,
                    label=f"{view}: largest {zmax:.1f} ohm")
    ax.axhline(25, color="grey", lw=0.8, ls=":", label="limit 25 ohm")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("|Zin| (ohm)")
    ax.set_ylim(bottom=0)
    ax.set_title("Input impedance at the pin in, typ, no SiPM", fontsize=10)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    save(fig, imgdir, "sabit_zin.png")


def plot_pe1(runs, imgdir):
    fig, ax = plt.subplots(figsize=SIZE)
    for view, short, colour, style in VIEWS:
        d = run_dir(runs, "pe1", short)
        t, cin, _base = read_wrdata(os.path.join(d, "pe1_curve.txt"), 2)
        # the working threshold, as the train bench sets it: V(base) - (V(cin) at rest - min V(cin)) / 2
        rest, low, base = (figure(d, k) for k in ("cin_rest", "cin_min", "base_rest"))
        vth = base - (rest - low) / 2
        ax.plot([x * 1e9 for x in t], [v * 1e3 for v in cin], style, color=colour,
                label=f"{view}: peak {1e3 * (rest - low):.1f} mV")
        ax.axhline(vth * 1e3, color=colour, lw=0.8, ls=":",
                   label=f"{view}: threshold {vth * 1e3:.1f} mV")
    ax.set_xlim(15, 100)
    ax.set_xlabel("time (ns); the photoelectron starts at 20 ns")
    ax.set_ylabel("v(cin) (mV)")
    ax.set_title("One photoelectron at the comparator input, typ", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="lower right")
    save(fig, imgdir, "sabit_pe1.png")


# a CSV record: '#' lines are comments; a first row with a non-number is the header
def read_csv(path, ncols_min):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    header, rows = None, []
    with open(path, newline="") as f:
        lines = [ln for ln in f if ln.strip() and not ln.lstrip().startswith("#")]
    for n, row in enumerate(csv.reader(lines), 1):
        row = [c.strip() for c in row]
        if len(row) < ncols_min:
            raise PlotError(f"{path}: row {n} has {len(row)} columns, fewer than {ncols_min}")
        if n == 1 and not _number(row[0]):
            header = [c.lower() for c in row]
            continue
        rows.append(row)
    if not rows:
        raise PlotError(f"{path}: no data rows")
    return header, rows


def _number(s):
    try:
        return math.isfinite(float(s))
    except ValueError:
        return False


def _num(path, s, what):
    if not _number(s):
        raise PlotError(f"{path}: {what} is not a number: '{s}'")
    return float(s)


def _column(header, words, default):
    if header:
        for i, h in enumerate(header):
            if any(w in h for w in words):
                return i
    return default


# tot_curve.csv: npe, model ToT, transistor ToT where run (empty elsewhere), error
def read_tot(path):
    header, rows = read_csv(path, 3)
    i_npe = _column(header, ("npe",), 0)
    i_mod = _column(header, ("model",), 1)
    i_tr = _column(header, ("trans", "spice", "tr_"), 2)
    npe, model, tr = [], [], []
    for row in rows:
        n = _num(path, row[i_npe], "npe")
        npe.append(n)
        model.append(_num(path, row[i_mod], f"model ToT at {n:g} pe"))
        if row[i_tr] != "":
            tt = _num(path, row[i_tr], f"transistor ToT at {n:g} pe")
            tr.append((n, tt, 100 * (model[-1] - tt) / tt))
    if any(b <= a for a, b in zip(npe, npe[1:])):
        raise PlotError(f"{path}: npe does not rise row to row")
    if not tr:
        raise PlotError(f"{path}: no transistor ToT")
    return npe, model, tr


def plot_tot(tot_csv, imgdir):
    npe, model, tr = read_tot(tot_csv)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(npe, model, "-", color="tab:green", marker=".", label="model")
    ax.plot([p[0] for p in tr], [p[1] for p in tr], "o", mfc="none", color="tab:red",
            label="transistors (model error beside)")
    for n, tt, err in tr:
        ax.annotate(f"{err:+.1f} %", (n, tt), textcoords="offset points", xytext=(4, -12), fontsize=7,
                    color="tab:red")
    ax.set_xlabel("photoelectrons")
    ax.set_ylabel("time over threshold (ns)")
    ax.set_xlim(0, max(npe) + 2)
    ax.set_ylim(bottom=0)
    ax.set_title("Time over threshold against charge, typ", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="lower right")
    save(fig, imgdir, "sabit_tot_curve.png")


# dark_hist.csv: bin centre (ns), count
def plot_dark(dark_csv, tot_csv, imgdir):
    header, rows = read_csv(dark_csv, 2)
    centre = [_num(dark_csv, r[0], "bin centre") for r in rows]
    count = [_num(dark_csv, r[1], "count") for r in rows]
    if len(centre) < 2 or any(b <= a for a, b in zip(centre, centre[1:])):
        raise PlotError(f"{dark_csv}: bin centres do not rise row to row")
    if any(c < 0 or c != int(c) for c in count):
        raise PlotError(f"{dark_csv}: a count is negative or not whole")
    if sum(count) == 0:
        raise PlotError(f"{dark_csv}: empty histogram")
    _npe, _model, tr = read_tot(tot_csv)
    tot1 = [t for n, t, _err in tr if n == 1]
    if not tot1:
        raise PlotError(f"{tot_csv}: no transistor ToT at 1 pe")
    width = min(b - a for a, b in zip(centre, centre[1:]))
    fig, ax = plt.subplots(figsize=SIZE)
    ax.bar(centre, count, width=width, color="tab:green", label=f"model, {int(sum(count))} pulses")
    ax.axvline(tot1[0], color="tab:red", ls="--", lw=1.2,
               label=f"transistors' 1-pe ToT {tot1[0]:.2f} ns")
    ax.set_xlabel("time over threshold (ns)")
    ax.set_ylabel("pulses per bin")
    ax.set_title("Dark counts, 200 kcounts/s, typ (model)", fontsize=10)
    ax.grid(True, axis="y", lw=0.3)
    ax.legend(fontsize=8)
    save(fig, imgdir, "sabit_dark_hist.png")


# supply_transfer.csv: freq_mhz, then h_<corner>_vv and ripple_half_pe_<corner>_mv for each corner
def read_supply(path):
    header, rows = read_csv(path, 3)
    if not header or header[0] != "freq_mhz":
        raise PlotError(f"{path}: no header starting with freq_mhz")
    corners = []
    for i in range(1, len(header), 2):
        m = re.fullmatch(r"h_(\w+)_vv", header[i])
        if not m or i + 1 >= len(header) or header[i + 1] != f"ripple_half_pe_{m.group(1)}_mv":
            raise PlotError(f"{path}: columns {header[i:i + 2]} are not h_C_vv, ripple_half_pe_C_mv")
        corners.append((m.group(1), i))
    if not corners:
        raise PlotError(f"{path}: no corner")
    freq = [_num(path, r[0], "frequency") for r in rows]
    if len(freq) < 10 or any(b <= a for a, b in zip(freq, freq[1:])):
        raise PlotError(f"{path}: fewer than 10 frequencies, or not rising")
    curves = []
    for name, i in corners:
        h = [_num(path, r[i], f"|H| at {name}") for r in rows if len(r) > i + 1]
        rip = [_num(path, r[i + 1], f"ripple at {name}") for r in rows if len(r) > i + 1]
        if len(h) != len(freq) or min(h) <= 0 or min(rip) <= 0:
            raise PlotError(f"{path}: {name}: a short row, or a value that is not positive")
        curves.append((name, h, rip))
    return freq, curves


def plot_supply(supply_csv, imgdir):
    freq, curves = read_supply(supply_csv)
    colours = ("tab:blue", "tab:red", "tab:green", "tab:purple")
    fig, (ax1, ax2) = plt.subplots(2, 1, sharex=True, figsize=(5.6, 4.6))
    for (name, h, rip), colour in zip(curves, colours):
        k = max(range(len(h)), key=h.__getitem__)
        ax1.loglog(freq, h, "-", color=colour, label=f"{name}: largest {h[k]:.1f} V/V at {freq[k]:.0f} MHz")
        ax2.loglog(freq, rip, "-", color=colour, label=f"{name}: least {rip[k]:.2f} mV")
    for ax in (ax1, ax2):
        ax.axvspan(20, 400, color="0.92", lw=0)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=7)
    ax2.axhline(5, color="grey", lw=0.8, ls=":")
    ax2.annotate("5 mV, the supply bench", (1.2, 5), textcoords="offset points", xytext=(0, 3), fontsize=7,
                 color="grey")
    ax1.set_ylabel("|H|: cin - vth over avdd (V/V)")
    ax2.set_ylabel("ripple at half a pe (mV)")
    ax2.set_xlabel("ripple frequency on the board's avdd (MHz); shaded: 20-400 MHz")
    ax1.set_title("Supply ripple to the comparator input, extracted core", fontsize=10)
    save(fig, imgdir, "sabit_supply.png", SUPPLY_MAX_BYTES, colours=128)


# timing_curve.csv: npe, then sigma_<corner>_ps for each corner (slopes after them)
def read_timing(path):
    header, rows = read_csv(path, 2)
    if not header or header[0] != "npe":
        raise PlotError(f"{path}: no header beginning with npe")
    cols = [(i, h[len("sigma_"):-len("_ps")]) for i, h in enumerate(header)
            if h.startswith("sigma_") and h.endswith("_ps")]
    if not cols:
        raise PlotError(f"{path}: no sigma_<corner>_ps column")
    npe = [_num(path, r[0], "npe") for r in rows]
    if any(b <= a for a, b in zip(npe, npe[1:])) or npe[0] != 1:
        raise PlotError(f"{path}: npe does not start at 1 and rise row to row")
    curves = {}
    for i, corner in cols:
        ys = [_num(path, r[i], f"sigma at {corner}") for r in rows]
        if any(y <= 0 for y in ys):
            raise PlotError(f"{path}: a sigma at {corner} is not positive")
        curves[corner] = ys
    return npe, curves


# jitter_floor.csv: case (a, b), e_n, i_n, floor_ps, the poles, evals
def read_floor(path):
    header, rows = read_csv(path, 4)
    if not header or header[0] != "case" or "floor_ps" not in header:
        raise PlotError(f"{path}: no header 'case,...,floor_ps,...'")
    i_en, i_in, i_fl = header.index("en_nv_rthz"), header.index("in_pa_rthz"), header.index("floor_ps")
    floors = {}
    for r in rows:
        floors[r[0]] = tuple(_num(path, r[i], f"case {r[0]} {header[i]}") for i in (i_en, i_in, i_fl))
    if set(floors) != {"a", "b"}:
        raise PlotError(f"{path}: cases {sorted(floors)}, want a and b")
    return floors


def plot_timing(timing_csv, floor_csv, imgdir):
    npe, curves = read_timing(timing_csv)
    floors = read_floor(floor_csv)
    styles = {"typ": ("tab:blue", "o"), "slow_hot": ("tab:red", "s")}
    fig, ax = plt.subplots(figsize=SIZE)
    for corner, ys in curves.items():
        colour, marker = styles.get(corner, ("tab:green", "^"))
        ax.semilogx(npe, ys, "-", color=colour, marker=marker, ms=4,
                    label=f"{corner}: {ys[0]:.0f} ps at 1 pe")
    _en, _in, fa = floors["a"]
    ax.axhline(fa, color="black", ls="--", lw=1,
               label=f"floor (a), ideal 6.5 mW, 1 pe: {fa:.0f} ps")
    _en, _in, fb = floors["b"]
    ax.axhline(fb, color="tab:red", ls=":", lw=1.2,
               label=f"floor (b), own e_n, i_n at slow_hot, 1 pe: {fb:.0f} ps")
    ax.set_xticks(npe)
    ax.set_xticklabels([f"{n:g}" for n in npe])
    ax.minorticks_off()
    ax.set_xlabel("photoelectrons (threshold at half of one)")
    ax.set_ylabel("rms jitter (ps)")
    ax.set_ylim(0, 1.1 * max(max(max(ys) for ys in curves.values()), fa, fb))
    ax.set_title("Jitter against charge, extracted core (estimate)", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    save(fig, imgdir, "sabit_timing.png", TIMING_MAX_BYTES)


# wrdata file with wr_singlescale and wr_vecnames: a header of names, then one row a time point
def read_named(path, names):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    with open(path) as f:
        lines = [ln.split() for ln in f if ln.strip()]
    if not lines:
        raise PlotError(f"{path}: empty")
    header = lines[0]
    for nm in names:
        if nm not in header:
            raise PlotError(f"{path}: no vector {nm}")
    cols = [header.index(nm) for nm in ["time"] + list(names)]
    out = [[] for _ in cols]
    for n, row in enumerate(lines[1:], 2):
        if len(row) != len(header):
            raise PlotError(f"{path}:{n}: {len(row)} columns, header has {len(header)}")
        try:
            v = [float(row[c]) for c in cols]
        except ValueError:
            raise PlotError(f"{path}:{n}: not a number")
        if not all(math.isfinite(x) for x in v):
            raise PlotError(f"{path}:{n}: not finite")
        for k, x in enumerate(v):
            out[k].append(x)
    if len(out[0]) < 10:
        raise PlotError(f"{path}: {len(out[0])} rows, too few")
    return out


# the spans where out is at or above half its swing
def high_spans(t, out):
    half = 0.5 * max(out)
    spans, start = [], None
    for x, y in zip(t, out):
        if y >= half and start is None:
            start = x
        elif y < half and start is not None:
            spans.append((start, x))
            start = None
    if start is not None:
        spans.append((start, t[-1]))
    return spans


# RECOVERY: (large event, spacing) pairs of the recovery bench's runs drawn, the 1-pe event at the large
# event's start + spacing (20 ns + spacing)
RECOVERY = ((20, 30), (200, 50))
# the recovery bench's runs read for the printed table (benches/recovery.sp)
RECOVERY_RUNS = ((20, (30, 35, 40, 45, 50, 55, 60, 70, 80, 200)), (200, (50, 60, 70, 80, 90, 100, 120, 200)))
T_EVENT_NS = 20


# crossings of out through half its swing: (time, rising)
def out_edges(t, out, half):
    edges = []
    for k in range(1, len(t)):
        if (out[k - 1] < half) != (out[k] < half):
            x = t[k - 1] + (half - out[k - 1]) * (t[k] - t[k - 1]) / (out[k] - out[k - 1])
            edges.append((x, out[k] >= half))
    return edges


def value_at(t, y, x):
    for k in range(1, len(t)):
        if t[k] >= x:
            return y[k - 1] + (y[k] - y[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])
    raise PlotError(f"value_at: {x} beyond the run")


# the 1-pe event after a large one, against the lone 1-pe event: the baseline (cin - vth against its rest)
# when the 1-pe event starts, the delay of its rising edge beyond the lone event's, and its ToT
def recovery_table(d, names):
    tl, outl, cinl, vthl = read_named(os.path.join(d, "rec_lone.txt"), names)
    half = 0.5 * max(outl)
    el = out_edges(tl, outl, half)
    if len(el) != 2 or not el[0][1] or el[1][1]:
        raise PlotError(f"{d}/rec_lone.txt: not one pulse")
    t1 = T_EVENT_NS * 1e-9
    rest = value_at(tl, [c - v for c, v in zip(cinl, vthl)], t1 - 1e-9)
    delay_lone = el[0][0] - t1
    tot_lone = el[1][0] - el[0][0]
    print(f"recovery: lone 1 pe: cin - vth at rest {1e3 * rest:.2f} mV, edge {1e9 * delay_lone:.3f} ns "
          f"after the event, ToT {1e9 * tot_lone:.2f} ns")
    for npe, spacings in RECOVERY_RUNS:
        for sp in spacings:
            t, out, cin, vth = read_named(os.path.join(d, f"rec_{npe}_{sp}"), names)
            x = [c - v for c, v in zip(cin, vth)]
            ts = (T_EVENT_NS + sp) * 1e-9
            base = value_at(t, x, ts) - rest
            edges = out_edges(t, out, half)
            rise = [e for e, r in edges if r and ts < e < ts + 25e-9]
            fall = [e for e, r in edges if not r and rise and e > rise[0]]
            if rise and fall:
                print(f"recovery: {npe} pe, 1 pe {sp} ns after: baseline {1e3 * base:+.2f} mV, edge "
                      f"{1e9 * (rise[0] - ts - delay_lone):+.3f} ns against the lone event's, ToT "
                      f"{1e9 * (fall[0] - rise[0]):.2f} ns ({100 * ((fall[0] - rise[0]) / tot_lone - 1):+.1f} %)")
            else:
                print(f"recovery: {npe} pe, 1 pe {sp} ns after: baseline {1e3 * base:+.2f} mV, no pulse of its own")


def plot_recovery(runs, imgdir):
    d = run_dir(runs, "recovery", "ext")
    names = ("v(out)", "v(xdut.xch.cin)", "v(xdut.xch.vthc)")
    recovery_table(d, names)
    fig, axes = plt.subplots(len(RECOVERY), 1, figsize=(5.6, 4.6), sharex=True)
    for ax, (npe, sp) in zip(axes, RECOVERY):
        t, out, cin, vth = read_named(os.path.join(d, f"rec_{npe}_{sp}"), names)
        tl, _outl, cinl, vthl = read_named(os.path.join(d, "rec_lone.txt"), names)
        ts = [x * 1e9 for x in t]
        ax.plot(ts, [1e3 * (c - v) for c, v in zip(cin, vth)], color="tab:blue",
                label=f"{npe} pe at 20 ns, 1 pe at {20 + sp} ns")
        # the lone 1-pe event (at 20 ns in its run) moved to the 1-pe event's time
        ax.plot([x * 1e9 + sp for x in tl], [1e3 * (c - v) for c, v in zip(cinl, vthl)], ":",
                color="black", lw=1, label="the same 1 pe alone")
        for a, b in high_spans(t, out):
            ax.axvspan(a * 1e9, b * 1e9, color="tab:orange", alpha=0.25, lw=0)
        ax.axhline(0, color="tab:red", lw=0.8, ls="--")
        ax.set_ylim(-12, 14)
        ax.set_ylabel("cin - vthc (mV)")
        ax.set_title(f"after {npe} pe{' (clipped)' if npe >= 200 else ''}: out high shaded, "
                     "threshold dashed", fontsize=9)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, loc="upper right")
    axes[-1].set_xlim(10, 20 + max(sp for _n, sp in RECOVERY) + 60)
    axes[-1].set_xlabel("time (ns)")
    save(fig, imgdir, "sabit_recovery.png", TIMING_MAX_BYTES, colours=16)


# the threshold DAC's transfer (benches/thr.sp at typ, its thr_transfer.txt: a header of vector names, then
# rows of code, V(vthc), V(rep), V(base)): the threshold below base against the code, and each step's DNL
def read_thr(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: missing")
    rows = []
    with open(path) as f:
        head = f.readline().split()
        want = ["v(vthc)", "v(rep)", "v(base)"]
        if head[1:] != want:
            raise PlotError(f"{path}: header {head}, want a sweep then {want}")
        for n, line in enumerate(f, 2):
            if not line.strip():
                continue
            v = [_num(path, x, f"line {n}") for x in line.split()]
            if len(v) != 4:
                raise PlotError(f"{path}:{n}: expected 4 columns")
            rows.append(v)
    if len(rows) != 64:
        raise PlotError(f"{path}: {len(rows)} codes, want 64")
    return rows


def plot_thr(runs, imgdir):
    d = run_dir(runs, "thr", "ext")
    rows = read_thr(os.path.join(d, "thr_transfer.txt"))
    code = [round(r[0]) for r in rows]
    if code != list(range(64)):
        raise PlotError(f"{d}/thr_transfer.txt: the codes are not 0 to 63 in order")
    below = [1e3 * (r[3] - r[1]) for r in rows]
    lsb = (below[63] - below[0]) / 63
    dnl = [(below[k + 1] - below[k]) / lsb - 1 for k in range(63)]
    rep = [1e3 * (r[2] - r[3]) for r in rows]
    print(f"thr: LSB {lsb:.4f} mV, range {below[63] - below[0]:.2f} mV, base - vthc at code 0 {below[0]:.3f} mV, "
          f"largest |DNL| {max(abs(x) for x in dnl):.3f} LSB, rep - base {min(rep):.3f} to {max(rep):.3f} mV")
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.6, 4.2), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    a1.plot(code, below, ".-", color="tab:blue", ms=3, lw=0.8)
    a1.set_ylabel("base - vthc (mV)")
    a1.set_title(f"threshold DAC at typ: LSB {lsb:.3f} mV", fontsize=9)
    a1.grid(True, lw=0.3)
    a2.bar([k + 1 for k in range(63)], dnl, color="tab:red", width=0.7)
    a2.axhline(0.5, color="black", lw=0.8, ls="--")
    a2.axhline(-0.5, color="black", lw=0.8, ls="--")
    a2.set_ylim(-0.6, 0.6)
    a2.set_ylabel("DNL (LSB)")
    a2.set_xlabel("code")
    a2.grid(True, lw=0.3)
    save(fig, imgdir, "sabit_thr.png", TIMING_MAX_BYTES, colours=16)


def main(argv):
    if len(argv) != 8:
        print(USAGE, file=sys.stderr)
        return 2
    runs, imgdir, tot_csv, dark_csv, supply_csv, timing_csv, floor_csv = argv[1:]
    os.makedirs(imgdir, exist_ok=True)
    try:
        plot_tia(runs, imgdir)
        plot_zin(runs, imgdir)
        plot_pe1(runs, imgdir)
        plot_tot(tot_csv, imgdir)
        plot_dark(dark_csv, tot_csv, imgdir)
        plot_supply(supply_csv, imgdir)
        plot_timing(timing_csv, floor_csv, imgdir)
        plot_recovery(runs, imgdir)
        plot_thr(runs, imgdir)
    except PlotError as e:
        print(f"plots.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
