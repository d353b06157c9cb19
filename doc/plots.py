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
    except PlotError as e:
        print(f"plots.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
